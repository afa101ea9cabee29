# ==========================================================================
# deck.test  Template expansion
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test deck-1 {placeholders are replaced} -body {
    ::imarga::deck::expand "* {cell} at {corner}\n.temp {temp}" {cell inv corner tt temp 25}
} -result "* inv at tt\n.temp 25"

test deck-2 {a placeholder without a value fails} -body {
    ::imarga::deck::expand "* {cell} at {corner}" {cell inv}
} -returnCodes error -match glob -result {*needs a value for {corner}*}

test deck-3 {a value without a placeholder fails} -body {
    ::imarga::deck::expand "* {cell}" {cell inv corner tt}
} -returnCodes error -match glob -result {*no placeholder {corner}*}

test deck-4 {every template keeps its title line first} -body {
    set files [concat [glob -directory [file join $::imarga::root decks] *.sp] \
        [glob -directory [file join $::imarga::root tests cases] *.sp]]
    lsort -unique [lmap path $files {
        string match {\* * {cell} at {corner}} [lindex [split [::imarga::read_file $path] \n] 0]
    }]
} -result 1

test deck-5 {supplies tie to one source} -body {
    set context [dict create kit sky130A corner tt cell x stage test vdd 1.8 \
        kit_data {supplies {VPWR vdd VPB vdd VGND 0 VNB 0}}]
    ::imarga::deck::supply_sources $context
} -result "vsupply supply 0 1.8\nvtie_VPWR VPWR supply 0\nvtie_VPB VPB supply 0\nvtie_VGND VGND 0 0\nvtie_VNB VNB 0 0"

test deck-6 {a supply level other than vdd or 0 fails} -body {
    set context [dict create kit sky130A corner tt cell x stage test vdd 1.8 \
        kit_data {supplies {VPWR vdd VPB 3.3}}]
    ::imarga::deck::supply_sources $context
} -returnCodes error -match glob -result {*supply VPB has level '3.3'*}

# ==========================================================================
# Model libraries
# ==========================================================================

# A library written here: two sections, upper and lower case keywords, a
# relative and a quoted include, and a nested .lib of a second file.
close [file tempfile marker deck_lib]
set ::lib_folder [file join [file dirname $marker] deck_lib_[pid]]
file delete $marker
proc model_library_folder {} {
    set folder $::lib_folder
    file mkdir [file join $folder sub]
    ::imarga::write_atomic [file join $folder models.lib] [join {
        "* library"
        ".lib typ"
        ".param a=1"
        ".include sub/fet.spice"
        ".inc \"sub/diode.spice\""
        ".lib sub/more.lib extra"
        ".endl typ"
        ".LIB slow"
        ".param a=2"
        ".ENDL slow"
    } \n]
    ::imarga::write_atomic [file join $folder sub more.lib] [join {
        ".lib extra"
        ".include res.spice"
        ".endl extra"
    } \n]
    return $folder
}

test deck-7 {a .lib line becomes its section, include paths absolute, nested sections inlined} -setup {
    set folder [model_library_folder]
} -body {
    ::imarga::deck::expand "* {cell} at {corner}\n.lib [file join $folder models.lib] typ\nx1" {cell inv corner tt}
} -cleanup {
    file delete -force $folder
} -result [join [list "* inv at tt" "* section typ of [file join $::lib_folder models.lib], its lines inlined by imarga" \
    ".param a=1" ".include [file join $::lib_folder sub fet.spice]" \
    ".inc \"[file join $::lib_folder sub diode.spice]\"" \
    ".include [file join $::lib_folder sub res.spice]" "* end of section typ" "x1"] \n]

test deck-8 {an upper-case section is found by its name and no other section is taken} -setup {
    set folder [model_library_folder]
} -body {
    ::imarga::deck::inline_libraries ".LIB [file join $folder models.lib] slow"
} -cleanup {
    file delete -force $folder
} -result [join [list "* section slow of [file join $::lib_folder models.lib], its lines inlined by imarga" \
    ".param a=2" "* end of section slow"] \n]

test deck-9 {a missing library, section or .endl, or a relative library path fails} -setup {
    set folder [model_library_folder]
    ::imarga::write_atomic [file join $folder open.lib] ".lib typ\n.param a=1\n"
} -body {
    lmap line [list ".lib [file join $folder absent.lib] typ" ".lib [file join $folder models.lib] fast" \
                    ".lib [file join $folder open.lib] typ" ".lib models.lib typ"] {
        list [catch {::imarga::deck::inline_libraries $line} message] $message
    }
} -cleanup {
    file delete -force $folder
} -match glob -result {{1 {*model library */absent.lib is missing}} {1 {*models.lib has no section fast}} {1 {*section typ of model library */open.lib has no .endl}} {1 {*model library path models.lib is not absolute}}}

# One operating point of an IHP inverter near its switching point (output
# 0.41 V) in the kit's slow section, through ngspice's .lib and through
# the inlined section, equal to every digit that ngspice prints. IHP's
# .lib is fast; the sky130A stages gave the same results both ways.
test deck-10 {the inlined section and ngspice's .lib give the same operating point} -setup {
    close [file tempfile marker deck_op]
    set folder [file join [file dirname $marker] deck_op_[pid]]
    file delete $marker
    file mkdir $folder
} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set context [::imarga::kit::context ihp-sg13g2 slow_1p08V_125C sg13g2_dfrbp_2 test_deck]
    set library [::imarga::kit::model_library $context]
    set circuit [join {
        "vdd vdd 0 1.08"
        "vin a 0 0.55"
        "xn y a 0 0 sg13_lv_nmos w=0.74u l=0.13u"
        "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u"
        ".control"
        "op"
        "print v(y)"
        "echo done = 1"
        "quit"
        ".endc"
        ".end"
    } \n]
    set values {}
    foreach {name text} [list plain "* op\n.lib $library mos_ss\n$circuit" \
                              inlined "* op\n[::imarga::deck::inline_libraries ".lib $library mos_ss"]\n$circuit"] {
        ::imarga::ngspice::run $context [file join $folder $name] $text
        set output [::imarga::read_file [file join $folder $name ngspice.log]]
        if {![regexp -line {^v\(y\) = (\S+)$} $output -> value]} {
            error "no v(y) in the $name run:\n$output"
        }
        lappend values $value
    }
    list [expr {[lindex $values 0] == [lindex $values 1]}] [expr {[lindex $values 0] > 0.1 && [lindex $values 0] < 1.0}]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
