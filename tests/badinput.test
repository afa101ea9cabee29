# ==========================================================================
# badinput.test  Bad input stops a job and keeps earlier outputs
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# Every case runs bin/imarga of its own copy of the project, so the build
# folder it writes and guards is the copy's, never the repository's.
set source_root [file dirname [file dirname [file normalize [info script]]]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set temporary_root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set cases [::tcltest::makeDirectory imarga_badinput_[pid] $temporary_root]

set kit sky130A
set corner tt_025C_1v80
set cell sky130_fd_sc_hd__dfrtp_4
set ports {CLK D RESET_B VGND VNB VPB VPWR Q}

# ==========================================================================
# Project copies
# ==========================================================================

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc project_copy {name} {
    set folder [file join $::cases $name]
    file delete -force $folder
    set project [file join $folder project]
    file mkdir $project
    foreach part {bin tcl kits cells decks} {
        file copy [file join $::source_root $part] $project
    }
    stand_in $project unreached
    return $project
}

proc results_path {project kit corner cell stage} {
    return [file join $project build run $kit $corner $cell $stage results.tcl]
}

proc liberty_path {project kit corner} {
    return [file join $project build liberty $kit $corner imarga_${kit}_$corner.lib]
}

proc write_netlist {project cell} {
    write_text [file join $project build extracted $cell.spice] \
        ".subckt $cell $::ports\n.ends\n"
}

# Rewrites one entry of the copy's kit file and fails if it is not there.
proc set_kit_entry {project kit key value} {
    set path [file join $project kits $kit.tcl]
    set text [::imarga::read_file $path]
    if {![regsub -line "^(\\s*$key\\s+)\\S+\\s*\$" $text "\\1$value" text]} {
        error "kits/$kit.tcl has no $key line"
    }
    write_text $path $text
}

# ==========================================================================
# Stand-ins for ngspice
# ==========================================================================

# Each copy gets an ngspice of its own first on PATH, so no real session
# can start from this file even when a job gets further than it should.
set stand_ins {
    unreached {#!/bin/sh
# Test stand-in for ngspice, for jobs that must stop before any session
echo "stand-in ngspice reached"
exit 3
}
    crash {#!/bin/sh
# Test stand-in for ngspice that prints a few lines and dies of SIGSEGV
echo "Circuit: * flop timing"
echo "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
echo "point 1e-11 5e-16"
ulimit -c 0
kill -s SEGV $$
}
    failed_measure {#!/bin/sh
# Test stand-in for ngspice whose session reports a failed measure
echo "point 1e-11 5e-16"
echo " meas tran cell_rise trig v(clk) val=0.9 td=3e-9 rise=1 targ v(q) val=0.9 rise=1 failed!"
echo "done = 1"
exit 0
}
    error_line {#!/bin/sh
# Test stand-in for ngspice whose session prints an error and exits 0
echo "Error: unknown subckt"
echo "done = 1"
exit 0
}
    interrupt {#!/bin/sh
# Test stand-in for ngspice that kills the job which started it, as an
# interrupt of make would, while the session is open
kill -9 $PPID
exit 0
}
}

proc stand_in {project kind} {
    set path [file join [file dirname $project] stand_in ngspice]
    write_text $path [dict get $::stand_ins $kind]
    file attributes $path -permissions 0755
}

# ==========================================================================
# Running a job
# ==========================================================================

# PATH and PDK_ROOT are set for the one exec and put back after it.
proc run_imarga {project args} {
    set saved [dict create]
    foreach name {PATH PDK_ROOT} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set errors [file join [file dirname $project] stderr.txt]
    try {
        set ::env(PATH) [file join [file dirname $project] stand_in]:$::env(PATH)
        set ::env(PDK_ROOT) $::pdk_root
        set status 0
        if {[catch {exec tclsh [file join $project bin imarga] {*}$args 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        }
    } finally {
        foreach name {PATH PDK_ROOT} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    return [dict create status $status message [string trim [::imarga::read_file $errors]]]
}

proc partial_files {folder} {
    set found [glob -nocomplain -types f -directory $folder *.partial]
    foreach inner [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[partial_files $inner]
    }
    return $found
}

# Exit status, the message, whether the earlier output is as it was, and
# any partial file left in the copy's build folder.
proc outcome {run project output earlier} {
    if {![file exists $output]} {
        set state missing
    } elseif {[::imarga::read_file $output] eq $earlier} {
        set state kept
    } else {
        set state changed
    }
    return [list exit [dict get $run status] message [dict get $run message] \
        output $state partial [partial_files [file join $project build]]]
}

# ==========================================================================
# Unknown names
# ==========================================================================

test badinput-1 {an unknown cell stops the job} -setup {
    set project [project_copy unknown_cell]
    set output [results_path $project $kit $corner sky130_fd_sc_hd__nocell_1 timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner sky130_fd_sc_hd__nocell_1]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__nocell_1 tt_025C_1v80 timing: *cell 'sky130_fd_sc_hd__nocell_1'*} output kept partial {}}

test badinput-2 {an unknown corner stops the job} -setup {
    set project [project_copy unknown_corner]
    set output [results_path $project $kit ff_n40C_1v95 $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit ff_n40C_1v95 $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 ff_n40C_1v95 timing: *unknown corner 'ff_n40C_1v95'*} output kept partial {}}

test badinput-3 {an unknown kit stops the job} -setup {
    set project [project_copy unknown_kit]
    set output [results_path $project nokit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing nokit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: *unknown kit 'nokit'*} output kept partial {}}

# ==========================================================================
# Missing files
# ==========================================================================

test badinput-4 {a missing netlist stops the job} -setup {
    set project [project_copy missing_netlist]
    set output [results_path $project $kit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: netlist */build/extracted/sky130_fd_sc_hd__dfrtp_4.spice is missing*} output kept partial {}}

test badinput-5 {a missing model library stops the job} -setup {
    set project [project_copy missing_models]
    write_netlist $project $cell
    set_kit_entry $project $kit model_library models/absent.lib.spice
    set output [results_path $project $kit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: kit sky130A: model library */models/absent.lib.spice is missing*} output kept partial {}}

# The header keeps the kit's own attribute lines but one, and ends on a
# cell group so the reader knows where the header stops.
test badinput-6 {a Liberty header without an input threshold stops the job} -setup {
    set project [project_copy no_threshold]
    set header [string map [list {$PDK_ROOT} $pdk_root] \
        [dict get [::imarga::kit::load $kit] header]]
    set channel [open $header r]
    set lines {}
    set dropped 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        if {[regexp {^\s*input_threshold_pct_rise\s*:} $line]} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    close $channel
    if {$dropped != 1} {
        error "$header holds $dropped input_threshold_pct_rise lines, not one"
    }
    lappend lines "cell (x) \{"
    write_text [file join $project headers no_threshold.lib] "[join $lines \n]\n"
    set_kit_entry $project $kit header headers/no_threshold.lib
    write_netlist $project $cell
    set output [results_path $project $kit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: *no_threshold.lib*input_threshold_pct_rise*} output kept partial {}}

# ==========================================================================
# ngspice sessions
# ==========================================================================

test badinput-7 {an ngspice crash stops the job} -setup {
    set project [project_copy crash]
    stand_in $project crash
    write_netlist $project $cell
    set output [results_path $project $kit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: ngspice stopped: *segmentation*} output kept partial {}}

test badinput-8 {a failed measure stops the job} -setup {
    set project [project_copy failed_measure]
    stand_in $project failed_measure
    write_netlist $project $cell
    set output [results_path $project $kit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: ngspice: *ngspice.log line 2: meas tran cell_rise * failed!} output kept partial {}}

test badinput-9 {an ngspice error line stops the job though ngspice exits 0} -setup {
    set project [project_copy error_line]
    stand_in $project error_line
    write_netlist $project $cell
    set output [results_path $project $kit $corner $cell timing]
    write_text $output "earlier good results"
} -body {
    set run [run_imarga $project stage timing $kit $corner $cell]
    outcome $run $project $output "earlier good results"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: ngspice: *ngspice.log line 1: Error: unknown subckt} output kept partial {}}

# ==========================================================================
# Library
# ==========================================================================

test badinput-10 {missing leakage results stop the library and keep the earlier one} -setup {
    set project [project_copy no_leakage]
    write_text [results_path $project $kit $corner $cell timing] "earlier good results"
    set output [liberty_path $project $kit $corner]
    write_text $output "earlier good library"
} -body {
    set run [run_imarga $project liberty $kit $corner $cell]
    outcome $run $project $output "earlier good library"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 leakage: no results at */leakage/results.tcl*} output kept partial {}}

test badinput-11 {missing timing results stop the library and keep the earlier one} -setup {
    set project [project_copy no_timing]
    write_text [results_path $project $kit $corner $cell leakage] "earlier good results"
    set output [liberty_path $project $kit $corner]
    write_text $output "earlier good library"
} -body {
    set run [run_imarga $project liberty $kit $corner $cell]
    outcome $run $project $output "earlier good library"
} -match glob -result {exit 1 message {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 timing: no results at */timing/results.tcl*} output kept partial {}}

# ==========================================================================
# ihp-sg13g2 model files
# ==========================================================================

# The kit's netlist is its own file under $PDK_ROOT, so a copy needs no
# extracted netlist. Every case stops before ngspice, so no results exist.
set ihp_kit    ihp-sg13g2
set ihp_corner typ_1p20V_25C
set ihp_cell   sg13g2_dfrbp_2

test badinput-12 {a missing ihp-sg13g2 model library stops the job} -setup {
    set project [project_copy ihp_missing_models]
    set_kit_entry $project $ihp_kit model_library models/absent.lib
    set output [results_path $project $ihp_kit $ihp_corner $ihp_cell leakage]
} -body {
    set run [run_imarga $project stage leakage $ihp_kit $ihp_corner $ihp_cell]
    outcome $run $project $output ""
} -match glob -result {exit 1 message {imarga: sg13g2_dfrbp_2 typ_1p20V_25C leakage: kit ihp-sg13g2: model library */models/absent.lib is missing} output missing partial {}}

# The copy's setup is the kit's own .spiceinit with one osdi line renamed.
test badinput-13 {a missing compiled device model of ihp-sg13g2 stops the job} -setup {
    set project [project_copy ihp_missing_osdi]
    set setup [string map [list {$PDK_ROOT} $pdk_root] \
        [dict get [::imarga::kit::load $ihp_kit] spiceinit_file]]
    set text [::imarga::read_file $setup]
    if {[regsub -all -line {^(\s*osdi\s+'?\S*/)r3_cmc\.osdi} $text {\1absent.osdi} text] != 1} {
        error "$setup holds no single r3_cmc.osdi line"
    }
    write_text [file join $project tests missing_osdi .spiceinit] $text
    set_kit_entry $project $ihp_kit spiceinit_file tests/missing_osdi/.spiceinit
    set output [results_path $project $ihp_kit $ihp_corner $ihp_cell leakage]
} -body {
    set run [run_imarga $project stage leakage $ihp_kit $ihp_corner $ihp_cell]
    outcome $run $project $output ""
} -match glob -result {exit 1 message {imarga: sg13g2_dfrbp_2 typ_1p20V_25C leakage: kit ihp-sg13g2: device model */ihp-sg13g2/libs.tech/ngspice/osdi/absent.osdi, named in */tests/missing_osdi/.spiceinit, is missing} output missing partial {}}

test badinput-14 {a missing ngspice setup of ihp-sg13g2 stops the job} -setup {
    set project [project_copy ihp_missing_setup]
    set_kit_entry $project $ihp_kit spiceinit_file tests/absent/.spiceinit
    set output [results_path $project $ihp_kit $ihp_corner $ihp_cell leakage]
} -body {
    set run [run_imarga $project stage leakage $ihp_kit $ihp_corner $ihp_cell]
    outcome $run $project $output ""
} -match glob -result {exit 1 message {imarga: sg13g2_dfrbp_2 typ_1p20V_25C leakage: kit ihp-sg13g2: ngspice setup */tests/absent/.spiceinit is missing} output missing partial {}}

# ==========================================================================
# A stage stopped part-way
# ==========================================================================

# make asked whether a target is up to date: 0 yes, 1 no, 2 an error.
proc make_question {project target} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $::pdk_root
    try {
        set status [catch {exec make -C $project -q $target SAMPLE=ci 2>@1} output options]
        if {$status} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    return $status
}

proc inside {project path} {
    return [string range $path [string length $project/] end]
}

proc stopped_copy {name} {
    set project [project_copy $name]
    file copy [file join $::source_root Makefile] $project
    stand_in $project interrupt
    return $project
}

test badinput-15 {a stage killed in its session leaves no output, and make redoes it} -setup {
    set project [stopped_copy stopped_stage]
    set output [results_path $project $ihp_kit slow_1p08V_125C $ihp_cell point_pulse_clear]
} -body {
    set run [run_imarga $project stage point_pulse_clear $ihp_kit slow_1p08V_125C $ihp_cell]
    list killed [expr {[dict get $run status] != 0}] \
         {*}[lrange [outcome $run $project $output ""] 4 end] \
         make [make_question $project [inside $project $output]]
} -result {killed 1 output missing partial {} make 1}

test badinput-16 {a half-written output under its temporary name is not taken as complete} -setup {
    set project [stopped_copy half_written]
    foreach stage {timing leakage power} {
        write_text [results_path $project $ihp_kit slow_1p08V_125C $ihp_cell $stage] "earlier good results"
    }
    set output [results_path $project $ihp_kit slow_1p08V_125C $ihp_cell pulse_clear]
    write_text $output.4242.partial "index_1 \{0.01\} tables \{fall_constraint \{value \{0."
} -body {
    set run [run_imarga $project liberty -arcs pulse_clear $ihp_kit slow_1p08V_125C $ihp_cell]
    list make [make_question $project [inside $project $output]] \
         liberty [dict get $run status] [string match "*no results at */pulse_clear/results.tcl*" [dict get $run message]]
} -result {make 1 liberty 1 1}

cleanupTests
