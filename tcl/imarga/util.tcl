# ==========================================================================
# util.tcl  Errors, files and numbers shared by the stages
# ==========================================================================

namespace eval ::imarga {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# ==========================================================================
# Errors
# ==========================================================================

# Every stop names what the job was doing, so a failed make target can be
# read without its log.
proc ::imarga::fail {context message} {
    set where [join [lmap key {cell corner stage} {
        expr {[dict exists $context $key] ? [dict get $context $key] : "-"}
    }] " "]
    return -code error -errorcode {IMARGA} "imarga: $where: $message"
}

# Runs a script and names the job in any error it raises that does not
# name it already.
proc ::imarga::within_job {context script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[dict get $options -errorcode] eq "IMARGA"} {
            return -options $options $result
        }
        ::imarga::fail $context [regsub {^imarga: } $result ""]
    }
    return $result
}

# ==========================================================================
# Files
# ==========================================================================

proc ::imarga::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Outputs go to a temporary name first, so a failed job never leaves a
# half-written file or overwrites an earlier good one.
proc ::imarga::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].partial
    try {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        file delete $temporary
        return -options $options $message
    }
}

# A path inside the project as reports show it, relative to its root.
proc ::imarga::relative {path} {
    set path [file normalize $path]
    set prefix $::imarga::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc ::imarga::expand_path {path {values {}}} {
    global env
    if {[string first {$PDK_ROOT} $path] >= 0} {
        if {![info exists env(PDK_ROOT)]} {
            error "imarga: PDK_ROOT is not set"
        }
        set path [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $path]
    }
    set mapping {}
    dict for {key value} $values {
        lappend mapping "{$key}" $value
    }
    set path [string map $mapping $path]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $::imarga::root $path]
    }
    return $path
}

# ==========================================================================
# Numbers
# ==========================================================================

proc ::imarga::is_number {text} {
    return [string is double -strict $text]
}

proc ::imarga::format_number {value} {
    return [format %.6g $value]
}
