# ==========================================================================
# session.test  Open sessions against a stand-in ngspice
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# A stand-in for ngspice in pipe mode: it answers 'echo' as ngspice does,
# prints a value for 'tran', an error line for 'bad', a warning or an
# error on its error stream for 'warn' and 'worse', and ends at 'quit' or
# 'die'.
set bin [makeDirectory session_bin]
set stand_in [makeFile {#!/bin/sh
while read -r line; do
    case "$line" in
        quit) exit 0 ;;
        die)  exit 3 ;;
        "tran "*) echo "No. of Data Rows : 10"; echo "delay = 4.1e-10" ;;
        bad)  echo "Error: measure  delay  trig : out of interval" ;;
        warn) echo "Warning: Eta0 = -0.0286127 is negative." >&2; echo "q_end = 1.8" ;;
        worse) echo "Error: singular matrix" >&2; echo "q_end = 1.8" ;;
        "echo "*) echo "${line#echo }" ;;
    esac
done
} ngspice $bin]
file attributes $stand_in -permissions 0755
set ::env(PATH) "$bin:$::env(PATH)"
set folder [makeDirectory session_run]

test session-1 {values of a batch come back, and transients are counted} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    set values [::imarga::session::send $handle {"tran 1p 1n" "echo q_end = 1.8"}]
    set count [::imarga::session::transients $handle]
    ::imarga::session::close $handle
    list $values $count
} -result {{delay 4.1e-10 q_end 1.8} 1}

test session-2 {an error line in a batch stops the job} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    try {
        ::imarga::session::send $handle {bad}
    } finally {
        ::imarga::session::close $handle
    }
} -returnCodes error -match glob -result {*Error: measure*}

test session-3 {a garbled value stops the job} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    try {
        ::imarga::session::send $handle {"echo q_end = 1.8V"}
    } finally {
        ::imarga::session::close $handle
    }
} -returnCodes error -match glob -result {*q_end has no value*}

# The pipe is line-buffered, so the stand-in may end before the marker is
# written, which stops the job at the write instead of the read. Both stop
# it and name the session.
test session-4 {a session that ends before its marker stops the job} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    try {
        ::imarga::session::send $handle {die}
    } finally {
        ::imarga::session::close $handle
    }
} -returnCodes error -match regexp -result {ngspice session (ended in batch 1|closed: error writing .*broken pipe)}

test session-5 {the deck and the one-thread init are written to the run folder} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    ::imarga::session::close $handle
    list [::imarga::read_file [file join $folder deck.sp]] \
         [lindex [split [::imarga::read_file [file join $folder .spiceinit]] \n] 0]
} -result [list "* deck\n" "set num_threads=1"]

test session-6 {a warning on the error stream leaves the values alone} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    try {
        ::imarga::session::send $handle {warn}
    } finally {
        ::imarga::session::close $handle
    }
} -result {q_end 1.8}

test session-7 {an error on the error stream stops the job and names the file} -body {
    set handle [::imarga::session::open [test_context] $folder "* deck\n"]
    try {
        ::imarga::session::send $handle {worse}
    } finally {
        ::imarga::session::close $handle
    }
} -returnCodes error -match glob -result {*ngspice.err batch 1 line 1: Error: singular matrix*}

cleanupTests
