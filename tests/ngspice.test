# ==========================================================================
# ngspice.test  Parser of ngspice session output
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set good {
Circuit: * flop timing
point 1e-11 5e-16
cell_rise = 3.70901E-10
q_t1 = 1.2e-05
point 1e-11 1.474e-15
cell_rise = 3.8E-10
done = 1
}

test ngspice-1 {points and values are read} -body {
    set results [::imarga::ngspice::parse [test_context] $good]
    list [dict keys [dict get $results points]] \
        [::imarga::ngspice::value [test_context] $results "1e-11 5e-16" cell_rise]
} -result {{{1e-11 5e-16} {1e-11 1.474e-15}} 3.70901E-10}

test ngspice-2 {a value that echo left empty fails} -body {
    ::imarga::ngspice::parse [test_context] [string map {"cell_rise = 3.8E-10" "cell_rise = "} $good]
} -returnCodes error -match glob -result {*cell_rise has no value*}

test ngspice-3 {a failed measure fails} -body {
    ::imarga::ngspice::parse [test_context] [string map {"cell_rise = 3.8E-10" \
        " meas tran cell_rise trig v(clk) val=0.9 td=3e-9 rise=1 targ v(q) val=0.9 rise=1 failed!"} $good]
} -returnCodes error -match glob -result {*failed!*}

test ngspice-4 {an error line fails} -body {
    ::imarga::ngspice::parse [test_context] [string map {"q_t1 = 1.2e-05" \
        "Error: measure  cell_rise  trig(TRIG) : out of interval"} $good]
} -returnCodes error -match glob -result {*out of interval*}

test ngspice-5 {a session without its closing line fails} -body {
    ::imarga::ngspice::parse [test_context] [string map {"done = 1" ""} $good]
} -returnCodes error -match glob -result {*without 'done = 1'*}

test ngspice-6 {a point given twice fails} -body {
    ::imarga::ngspice::parse [test_context] [string map {"point 1e-11 1.474e-15" "point 1e-11 5e-16"} $good]
} -returnCodes error -match glob -result {*twice*}

test ngspice-7 {a garbled number fails} -body {
    ::imarga::ngspice::parse [test_context] [string map {"3.8E-10" "3.8E-1O"} $good]
} -returnCodes error -match glob -result {*has no value*}

test ngspice-8 {a value asked for but never printed fails} -body {
    set results [::imarga::ngspice::parse [test_context] $good]
    ::imarga::ngspice::value [test_context] $results "1e-11 1.474e-15" q_t1
} -returnCodes error -match glob -result {*no value of q_t1*}

test ngspice-9 {an operating point that fell back to a transient fails} -body {
    ::imarga::ngspice::parse [test_context] "Warning: source stepping failed\n$good"
} -returnCodes error -match glob -result {*source stepping failed*}

test ngspice-10 {the message names cell, corner and stage} -body {
    ::imarga::ngspice::parse [test_context] ""
} -returnCodes error -result {imarga: sky130_fd_sc_hd__dfrtp_4 tt_025C_1v80 test: ngspice: log ended without 'done = 1'}


test ngspice-11 {a device model that fails to load names the kit and the file} -body {
    set context [dict create kit ihp-sg13g2 corner typ_1p20V_25C cell sg13g2_dfrbp_2 stage test]
    ::imarga::ngspice::parse $context "Error: Library /pdk/osdi/psp103.osdi couldn't be loaded!\ndone = 1\n"
} -returnCodes error -match glob -result {*kit ihp-sg13g2: a device model failed to load*psp103.osdi*}

test ngspice-12 {a model type that ngspice does not know fails} -body {
    ::imarga::ngspice::parse [test_context] "Unknown model type psp103va - ignored\ndone = 1\n"
} -returnCodes error -match glob -result {*kit sky130A: a device model failed to load*psp103va*}

# A stand-in for a batch ngspice run that writes its values to standard
# output and the text given to its error stream.
proc batch_stand_in {error_text} {
    set bin [makeDirectory ngspice_bin_[incr ::batch_count]]
    set path [makeFile "#!/bin/sh
echo 'point 1'
echo 'q = 1.5'
echo '$error_text' >&2
echo 'done = 1'
" ngspice $bin]
    file attributes $path -permissions 0755
    return $bin
}
set batch_count 0

test ngspice-13 {a warning on the error stream leaves the values alone} -body {
    set saved $::env(PATH)
    set ::env(PATH) "[batch_stand_in {Warning: Eta0 = -0.0286127 is negative.}]:$saved"
    try {
        set results [::imarga::ngspice::run [test_context] [makeDirectory batch_run_1] "* deck\n"]
    } finally {
        set ::env(PATH) $saved
    }
    ::imarga::ngspice::value [test_context] $results 1 q
} -result 1.5

test ngspice-14 {an error on the error stream stops the job and names the file} -body {
    set saved $::env(PATH)
    set ::env(PATH) "[batch_stand_in {Error: no such vector q_w3}]:$saved"
    try {
        ::imarga::ngspice::run [test_context] [makeDirectory batch_run_2] "* deck\n"
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -match glob -result {*ngspice.err line 1: Error: no such vector q_w3*}

cleanupTests
