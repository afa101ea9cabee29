# ==========================================================================
# fresh_clone.test  Jobs of earlier targets in a dry run
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set temporary_root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [::tcltest::makeDirectory imarga_fresh_clone_[pid] $temporary_root]
set script [file join $::imarga::root tests fresh_clone.sh]

# Runs the script's judgement of dry-run lines, giving its exit status and
# output
proc judge {target lines} {
    set path [file join $::folder dry_run.txt]
    ::imarga::write_atomic $path [join $lines \n]
    set status [catch {exec bash $::script judge $target $path 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string map [list $path FILE] $output]]
}

set timed {mkdir -p build/bench && /usr/bin/time -a -o build/bench/calibrate_jobs.txt -f "%e %U %S x"}

set calibrate_jobs [list \
    "bash tests/tools.sh" \
    "make montecarlo JOBS=build/bench/calibrate_jobs.txt" \
    "$timed signoff extract signoff/sky130.toml sky130_fd_sc_hd__dfrtp_4 -j 1 --out x" \
    "$timed bin/imarga stage montecarlo_D_rise sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4 200" \
    "$timed bin/imarga stage spread sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage calibration_rise sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage heldout_rise_1 sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga check spread sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4" \
    "bin/imarga report spreads sky130A tt_025C_1v80 && true" \
    "bin/imarga handoff stale sky130A && true" \
    "grep -E '^imarga:(stage:playback|check:path_closure) ' signoff/pending" \
    "false"]

set characterise_jobs [list \
    "$timed bin/imarga stage timing sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage leakage sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage unseen_last sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage unseen_hold sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage point_scan_setup sky130A tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1" \
    "$timed bin/imarga stage hold sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga stage pulse_clear ihp-sg13g2 typ_1p20V_25C sg13g2_dfrbp_2" \
    "$timed bin/imarga liberty -arcs \"hold\" sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4" \
    "$timed bin/imarga check unseen sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 -record" \
    "$timed bin/imarga check mapping sky130A tt_025C_1v80" \
    "$timed bin/imarga misses sky130A tt_025C_1v80 -cells \"x\" r.txt" \
    "$timed signoff run signoff/sky130.toml -j 2" \
    "$timed bin/imarga probe sky130A" \
    "bin/imarga pending sky130 build/reports/sky130A/tt_025C_1v80/misses.txt && true" \
    "mkdir -p liberty/sky130A/product && bin/imarga report governing sky130A tt_025C_1v80"]

test fresh_clone-1 {a dry run of calibrate's own jobs passes} -body {
    lindex [judge calibrate $calibrate_jobs] 0
} -result 0

test fresh_clone-2 {every job of make characterise in calibrate's dry run is named} -body {
    lassign [judge calibrate [concat $calibrate_jobs $characterise_jobs]] status output
    set named [lmap line [split $output \n] {
        regsub {^fresh_clone: FILE lists a job of make characterise: } $line {}
    }]
    list $status [expr {$named eq $characterise_jobs}]
} -result {1 1}

test fresh_clone-3 {calibrate's jobs are earlier jobs in verify's dry run} -body {
    lassign [judge verify $calibrate_jobs] status output
    list $status [regexp -all -line {lists a job of make calibrate: } $output]
} -result {1 6}

test fresh_clone-4 {names that only contain a stage name are no stage of characterise} -body {
    judge calibrate [list \
        "$timed bin/imarga stage bench_hold sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4" \
        "$timed bin/imarga stage holdover sky130A ss_150C_1v40 sky130_fd_sc_hd__dfrtp_4" \
        "echo timing leakage hold" \
        "bin/imarga report calibration sky130A"]
} -result {0 {fresh_clone: FILE: 4 lines, no job of an earlier target}}

test fresh_clone-5 {an empty dry run, a missing file and a wrong target fail} -body {
    list [judge calibrate {}] \
        [catch {exec bash $script judge calibrate [file join $folder absent.txt] 2>@1} message] \
        [string map [list $folder FOLDER] $message] \
        [catch {exec bash $script judge characterise [file join $folder dry_run.txt] 2>@1}]
} -result {{1 {fresh_clone: FILE listed nothing to judge}} 1 {realpath: FOLDER/absent.txt: No such file or directory
fresh_clone: FOLDER/absent.txt is missing
child process exited abnormally} 1}

cleanupTests
