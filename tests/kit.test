# ==========================================================================
# kit.test  Kit ngspice setup lines
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set temporary_root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [::tcltest::makeDirectory imarga_kit_[pid] $temporary_root]
set pdk_root [file join $folder pdk]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A context as kit::context builds it, with only the entries that
# spiceinit reads.
proc setup_context {spiceinit_file} {
    return [dict create kit ihp-sg13g2 corner typ_1p20V_25C cell sg13g2_dfrbp_2 stage test \
        kit_data [dict create spiceinit_file $spiceinit_file pdk ihp-sg13g2 \
            spiceinit {{option klu} {set ngbehavior=hsa}}]]
}

# PDK_ROOT names the test's own folder for the one call.
proc spiceinit_lines {context} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]
    set ::env(PDK_ROOT) $::pdk_root
    try {
        return [::imarga::kit::spiceinit $context]
    } finally {
        if {[llength $saved]} {
            set ::env(PDK_ROOT) [lindex $saved 0]
        } else {
            unset ::env(PDK_ROOT)
        }
    }
}

# model files and setup
write_text [file join $pdk_root ihp-sg13g2 osdi psp103.osdi] ""
write_text [file join $folder good .spiceinit] [join {
    {* kit setup}
    {setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models )}
    {osdi '$PDK_ROOT/$PDK/osdi/psp103.osdi'}
} \n]
write_text [file join $folder missing_osdi .spiceinit] [join {
    {osdi '$PDK_ROOT/$PDK/osdi/psp103.osdi'}
    {osdi '$PDK_ROOT/$PDK/osdi/r3_cmc.osdi'}
} \n]

test kit-1 {the kit setup has PDK_ROOT and PDK replaced, then the extra lines} -body {
    spiceinit_lines [setup_context [file join $folder good .spiceinit]]
} -result [list {* kit setup} \
    "setcs sourcepath = ( \$sourcepath $pdk_root/ihp-sg13g2/models )" \
    "osdi '$pdk_root/ihp-sg13g2/osdi/psp103.osdi'" \
    {option klu} {set ngbehavior=hsa}]

test kit-2 {an osdi line naming a missing file fails} -body {
    spiceinit_lines [setup_context [file join $folder missing_osdi .spiceinit]]
} -returnCodes error -result "imarga: sg13g2_dfrbp_2 typ_1p20V_25C test: kit ihp-sg13g2:\
    device model $pdk_root/ihp-sg13g2/osdi/r3_cmc.osdi, named in\
    $folder/missing_osdi/.spiceinit, is missing"

test kit-3 {the reference corner is the first one so marked, and the hottest wins in either order} -body {
    set first {name made_up corners {a {role missing temp 150} b {role reference temp 25} c {role reference temp 125}}}
    set second {name made_up corners {c {role reference temp 125} b {role reference temp 25} a {role missing temp 150}}}
    list [::imarga::kit::reference_and_hottest $first] [::imarga::kit::reference_and_hottest $second] \
        [::imarga::kit::reference_and_hottest [::imarga::kit::load sky130A]] \
        [::imarga::kit::reference_and_hottest [::imarga::kit::load ihp-sg13g2]]
} -result {{b a} {c a} {tt_025C_1v80 ss_150C_1v40} {typ_1p20V_25C slow_1p08V_150C}}

test kit-4 {a kit without a reference corner stops} -body {
    ::imarga::kit::reference_and_hottest {name made_up corners {a {role missing temp 150}}}
} -returnCodes error -result {imarga: kit made_up has no reference corner}

cleanupTests
