# ==========================================================================
# kit.tcl  Kit, corner and cell descriptions
# ==========================================================================

namespace eval ::imarga::kit {}

# ==========================================================================
# Loading
# ==========================================================================

proc ::imarga::kit::load {name} {
    set path [file join $::imarga::root kits $name.tcl]
    if {![file exists $path]} {
        error "imarga: unknown kit '$name' (no kits/$name.tcl)"
    }
    return [::imarga::kit::source_variable $path kit]
}

proc ::imarga::kit::load_cell {name} {
    set path [file join $::imarga::root cells $name.tcl]
    if {![file exists $path]} {
        error "imarga: unknown cell '$name' (no cells/$name.tcl)"
    }
    return [::imarga::kit::source_variable $path cell]
}

# Description files run in a scratch interpreter, so they can set nothing
# but their own variable.
proc ::imarga::kit::source_variable {path variable} {
    set scratch [interp create]
    try {
        $scratch eval [list source $path]
        if {![$scratch eval [list info exists $variable]]} {
            error "imarga: $path sets no '$variable'"
        }
        return [$scratch eval [list set $variable]]
    } finally {
        interp delete $scratch
    }
}

# ==========================================================================
# Job context
# ==========================================================================

# A context is the dictionary that every stage receives: the kit, the
# corner's values and the cell, checked once here.
proc ::imarga::kit::context {kit_name corner_name cell_name stage} {
    set context [dict create kit $kit_name corner $corner_name cell $cell_name stage $stage]
    set kit [::imarga::within_job $context {::imarga::kit::load $kit_name}]
    if {![dict exists $kit corners $corner_name]} {
        ::imarga::fail $context "unknown corner '$corner_name' of kit $kit_name\
            (known: [dict keys [dict get $kit corners]])"
    }
    if {$cell_name ni [dict get $kit cells]} {
        ::imarga::fail $context "cell '$cell_name' is not a cell of kit $kit_name"
    }
    set cell [::imarga::within_job $context {::imarga::kit::load_cell $cell_name}]
    if {[dict get $cell kit] ne $kit_name} {
        ::imarga::fail $context "cells/$cell_name.tcl names kit [dict get $cell kit]"
    }
    set corner [dict get $kit corners $corner_name]
    set process [dict get $corner process]
    if {![dict exists $kit sections $process]} {
        ::imarga::fail $context "kit $kit_name has no model section for process $process"
    }
    dict set context kit_data $kit
    dict set context corner_data $corner
    dict set context cell_data $cell
    dict set context section [dict get $kit sections $process]
    dict set context vdd [dict get $corner vdd]
    dict set context temp [dict get $corner temp]
    dict set context extrapolated [expr {[dict get $corner temp] > [dict get $kit model_max_temp]}]
    return $context
}

# The kit's first reference corner and its hottest corner, where the
# hold-margin method is calibrated
proc ::imarga::kit::reference_and_hottest {kit_data} {
    set reference ""
    set hottest ""
    dict for {corner data} [dict get $kit_data corners] {
        if {$reference eq "" && [dict get $data role] eq "reference"} {
            set reference $corner
        }
        if {$hottest eq "" || [dict get $data temp] > [dict get $kit_data corners $hottest temp]} {
            set hottest $corner
        }
    }
    if {$reference eq ""} {
        error "imarga: kit [dict get $kit_data name] has no reference corner"
    }
    return [list $reference $hottest]
}

proc ::imarga::kit::model_library {context} {
    set path [::imarga::expand_path [dict get $context kit_data model_library]]
    if {![file exists $path]} {
        ::imarga::fail $context "kit [dict get $context kit]: model library $path is missing"
    }
    return $path
}

# Lines of the run folder's .spiceinit that the kit needs: its own
# .spiceinit, where it has one, with $PDK_ROOT and $PDK replaced, then its
# extra lines. Every compiled device model that an osdi line names must
# exist, because ngspice goes on after it fails to load one and then
# ignores every device that uses it.
proc ::imarga::kit::spiceinit {context} {
    set kit [dict get $context kit_data]
    set lines {}
    if {[dict exists $kit spiceinit_file] && [dict get $kit spiceinit_file] ne ""} {
        set path [::imarga::within_job $context {
            ::imarga::expand_path [dict get $kit spiceinit_file]
        }]
        if {![file exists $path]} {
            ::imarga::fail $context "kit [dict get $context kit]: ngspice setup $path is missing"
        }
        if {![info exists ::env(PDK_ROOT)]} {
            ::imarga::fail $context "kit [dict get $context kit]: PDK_ROOT is not set"
        }
        if {![dict exists $kit pdk]} {
            ::imarga::fail $context "kit [dict get $context kit] names an ngspice setup but no pdk"
        }
        set mapping [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} [dict get $kit pdk]]
        foreach line [split [::imarga::read_file $path] \n] {
            set line [string map $mapping $line]
            if {[regexp {^\s*osdi\s+'?([^'\s]+)'?\s*$} $line -> model]} {
                if {![file exists $model]} {
                    ::imarga::fail $context "kit [dict get $context kit]: device model $model,\
                        named in $path, is missing"
                }
            }
            lappend lines $line
        }
    }
    if {[dict exists $kit spiceinit]} {
        lappend lines {*}[dict get $kit spiceinit]
    }
    return $lines
}

proc ::imarga::kit::netlist {context} {
    set path [::imarga::expand_path [dict get $context kit_data netlist] \
        [dict create cell [dict get $context cell]]]
    if {![file exists $path]} {
        ::imarga::fail $context "netlist $path is missing (make netlists runs signoff extract)"
    }
    return $path
}

proc ::imarga::kit::slews {context} {
    return [dict get $context kit_data grid slews]
}

# The related-pin and constrained-pin slews of one constraint arc of the
# context's cell. A pulse width has no constrained axis.
proc ::imarga::kit::constraint_slews {context arc} {
    set cell [dict get $context cell]
    if {![dict exists $context kit_data grid constraint $cell $arc related]} {
        ::imarga::fail $context "kit [dict get $context kit] has no constraint grid for $arc of $cell"
    }
    set axes [list [dict get $context kit_data grid constraint $cell $arc related]]
    if {[dict exists $context kit_data grid constraint $cell $arc constrained]} {
        lappend axes [dict get $context kit_data grid constraint $cell $arc constrained]
    }
    return $axes
}

proc ::imarga::kit::loads {context} {
    set cell [dict get $context cell]
    if {![dict exists $context kit_data grid loads $cell]} {
        ::imarga::fail $context "kit [dict get $context kit] has no load grid for $cell"
    }
    return [dict get $context kit_data grid loads $cell]
}

# ==========================================================================
# Layout
# ==========================================================================

# The cell's area is its SIZE in the kit's LEF, in square microns.
proc ::imarga::kit::area {context} {
    set path [::imarga::expand_path [dict get $context kit_data lef]]
    if {![file exists $path]} {
        ::imarga::fail $context "LEF $path is missing"
    }
    set cell [dict get $context cell]
    set inside 0
    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
                set inside [expr {$name eq $cell}]
            } elseif {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
                return [expr {$width * $height}]
            }
        }
    } finally {
        close $channel
    }
    ::imarga::fail $context "LEF $path has no SIZE for $cell"
}
