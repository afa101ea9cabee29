# ==========================================================================
# session.tcl  Interactive ngspice sessions driven by searches
# ==========================================================================

namespace eval ::imarga::session {
    variable sessions {}
    variable next 0
}

# A search needs the outcome of each transient before it can choose the
# next, so its session stays open: the models are parsed once, and every
# batch of commands ends with a marker line that closes its answer.

# ==========================================================================
# Opening and closing
# ==========================================================================

proc ::imarga::session::open {context folder deck {init {}}} {
    variable sessions
    variable next
    file mkdir $folder
    ::imarga::write_atomic [file join $folder deck.sp] $deck
    if {[dict exists $context kit_data]} {
        set init [concat [::imarga::kit::spiceinit $context] $init]
    }
    ::imarga::write_atomic [file join $folder .spiceinit] \
        [join [concat [list "set num_threads=1" "set noaskquit"] $init] \n]\n
    if {[auto_execok ngspice] eq ""} {
        ::imarga::fail $context "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set log_path [file join $folder ngspice.log]
    set log [::open $log_path w]

    # Warnings go to a file of their own, as in a batch run, and are
    # searched for errors after every batch.
    set error_path [file join $folder ngspice.err]
    set here [pwd]
    cd $folder
    try {
        set channel [::open "|ngspice -p deck.sp 2> ngspice.err" r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -translation lf
    set handle session[incr next]
    dict set sessions $handle [dict create channel $channel log $log log_path $log_path \
        error_path $error_path error_offset 0 context $context transients 0 batches 0]
    ::imarga::session::send $handle {}
    return $handle
}

proc ::imarga::session::close {handle} {
    variable sessions
    set session [dict get $sessions $handle]
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {read $channel}
    catch {::close $channel}
    ::close [dict get $session log]
    dict unset sessions $handle
}

proc ::imarga::session::transients {handle} {
    variable sessions
    return [dict get $sessions $handle transients]
}

# ==========================================================================
# Batches
# ==========================================================================

# Sends the commands and returns the 'name = value' lines of the answer as
# a dictionary. Any error line voids the job, as in a batch run, and so
# does a session that ends before its marker.
proc ::imarga::session::send {handle commands} {
    variable sessions
    set session [dict get $sessions $handle]
    set channel [dict get $session channel]
    set log [dict get $session log]
    set context [dict get $session context]
    set batch [dict get $session batches]
    set transients [dict get $session transients]
    foreach command $commands {
        if {[regexp {^\s*tran\s} $command]} {
            incr transients
        }
    }
    dict set sessions $handle batches [expr {$batch + 1}]
    dict set sessions $handle transients $transients
    set marker "imarga-batch-$batch-end"
    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        ::imarga::fail $context "ngspice session closed: $message\
            (log [dict get $session log_path])"
    }
    set text ""
    while {1} {
        if {[gets $channel line] < 0} {
            puts $log $text
            flush $log
            ::imarga::fail $context "ngspice session ended in batch $batch\
                (log [dict get $session log_path])"
        }
        if {$line eq $marker} {
            break
        }
        append text $line \n
    }
    puts $log "* batch $batch\n$text"
    flush $log
    ::imarga::session::errors $handle $batch
    return [::imarga::session::values $context $text \
        "[dict get $session log_path] batch $batch"]
}

# Searches what the session wrote to its error file since the last batch.
proc ::imarga::session::errors {handle batch} {
    variable sessions
    set session [dict get $sessions $handle]
    set path [dict get $session error_path]
    if {![file exists $path]} {
        return
    }
    set channel [::open $path r]
    try {
        seek $channel [dict get $session error_offset]
        set text [read $channel]
        dict set sessions $handle error_offset [tell $channel]
    } finally {
        ::close $channel
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        ::imarga::ngspice::fatal [dict get $session context] $line "$path batch $batch line $number"
    }
}

proc ::imarga::session::values {context text source} {
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set pair [::imarga::ngspice::line $context $line "$source line $number"]
        if {$pair ne ""} {
            dict set values {*}$pair
        }
    }
    return $values
}
