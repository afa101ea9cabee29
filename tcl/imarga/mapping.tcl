# ==========================================================================
# mapping.tcl  Flop and latch mapping with Yosys
# ==========================================================================

namespace eval ::imarga::mapping {
    variable design [file join $::imarga::root tests cases small_design.v]
    variable top    small_design

    # Yosys internal cells that hold state, by kind
    variable state_types {
        flop   {{$_DFF*} {$_SDFF*} {$_ALDFF*} {$_FF_} {$dff} {$dffe} {$adff} {$adffe}
                {$aldff} {$aldffe} {$sdff} {$sdffe} {$sdffce} {$dffsr} {$dffsre} {$ff}}
        latch  {{$_DLATCH*} {$_SR_*} {$dlatch} {$adlatch} {$dlatchsr} {$sr}}
        memory {{$mem*}}
    }

    # Liberty groups of a sequential cell, by kind
    variable state_groups {
        ff         flop
        ff_bank    flop
        latch      latch
        latch_bank latch
        statetable state
    }

    variable legalize_error {ERROR: FF .* \(type (\$[^)\s]+)\) cannot be legalized: ([^\n]*)}
}

# ==========================================================================
# Yosys sessions
# ==========================================================================

# One script and one log per session, both kept in the folder. The exit
# status and the log are returned unjudged, since a refused legalisation
# is an answer of the mapping session and not a fault.
proc ::imarga::mapping::yosys {folder name script} {
    if {[auto_execok yosys] eq ""} {
        error "imarga: yosys is not on PATH"
    }
    set script_path [file join $folder $name.ys]
    set log_path    [file join $folder $name.log]
    file delete -force $log_path
    ::imarga::write_atomic $script_path [join $script \n]\n

    set here [pwd]
    set start [clock milliseconds]
    cd $folder
    try {
        set status [catch {exec yosys -q -l $name.log -s $name.ys >& $name.out}]
    } finally {
        cd $here
    }
    set milliseconds [expr {[clock milliseconds] - $start}]

    if {![file exists $log_path]} {
        error "imarga: yosys wrote no log for $script_path (exit status $status)"
    }
    set log [::imarga::read_file $log_path]
    set first_error ""
    regexp -line {^(?:\S+: )?ERROR:.*$} $log first_error
    return [dict create status $status log $log error $first_error \
        log_path $log_path milliseconds $milliseconds]
}

proc ::imarga::mapping::stopped {session what} {
    set reason [dict get $session error]
    if {$reason eq ""} {
        set reason "exit status [dict get $session status] with no error line"
    }
    error "imarga: yosys $what failed: $reason (log [dict get $session log_path])"
}

# Yosys splits script lines at white space and has no quoting for paths.
proc ::imarga::mapping::script_path {path} {
    set path [file normalize $path]
    if {[regexp {[\s"'\\;#]} $path]} {
        error "imarga: path '$path' cannot be named in a yosys script"
    }
    return $path
}

# ==========================================================================
# Parsers
# ==========================================================================

# The dfflegalize call that dfflibmap -info prints, as its options and
# its selection.
proc ::imarga::mapping::legalize_command {text} {
    if {![regexp -line {^dfflegalize command line: dfflegalize(.*)$} $text -> arguments]} {
        error "imarga: dfflibmap -info printed no dfflegalize command line"
    }
    set arguments [regexp -all -inline {\S+} $arguments]
    set options {}
    set selection {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -glob -- $argument {
            -cell {
                lappend options {*}[lrange $arguments $index $index+2]
                incr index 2
            }
            -mince - -minsrst {
                lappend options {*}[lrange $arguments $index $index+1]
                incr index
            }
            -* {
                error "imarga: unknown dfflegalize option '$argument' from dfflibmap -info"
            }
            default {
                lappend selection $argument
            }
        }
    }
    if {$selection eq ""} {
        error "imarga: the dfflegalize command line from dfflibmap -info has no selection"
    }
    return [dict create options $options selection $selection]
}

# What dfflibmap -info said of the library, as the Yosys cell types it
# matched to each library cell, the debug message of each cell it skipped
# and the dfflegalize call. A line of any other form stops the read.
proc ::imarga::mapping::dfflibmap_info {text {source "dfflibmap -info"}} {
    set matches {}
    set skipped {}
    set headers 0
    set listing 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^[0-9.]+ Executing DFFLIBMAP pass } $line]} {
            incr headers
        } elseif {[regexp {^  cell (\S+) \((?:non)?inv, pins=\d+, area=\S+\) is a direct match for cell type (\S+)\.$} \
                $line -> cell type]} {
            dict lappend matches $cell $type
        } elseif {[regexp {^(\S.* (?:of|in) cell '([^']+)'(?: .*)? - skipping\.)$} $line -> message cell]} {
            dict set skipped $cell $message
        } elseif {[regexp {^  final \S+ cell mappings:$} $line]} {
            incr listing
        } elseif {$listing && [regexp {^    (?:unmapped \S+ cell: \S+|\\\S+ _\S+_ \(.*\);)$} $line]} {
            continue
        } elseif {[regexp {^dfflegalize command line: } $line]} {
            continue
        } else {
            error "imarga: $source: cannot read line '$line'"
        }
    }
    if {$headers != 1} {
        error "imarga: $source holds $headers dfflibmap headers, not 1"
    }
    if {$listing != 1} {
        error "imarga: $source has no list of final cell mappings"
    }
    return [dict create matches $matches skipped $skipped \
        legalize [::imarga::mapping::legalize_command $text]]
}

# Cell counts of the design section of 'stat -json'. Every line of the
# count list must read as a name and a whole number, and the counts must
# add up to the section's cell total.
proc ::imarga::mapping::statistics {text {source statistics}} {
    set start [string first {"design":} $text]
    if {$start < 0} {
        error "imarga: $source has no design section"
    }
    set section [string range $text $start end]
    if {![regexp {"num_cells":\s*(\d+)\s*,} $section -> total]} {
        error "imarga: $source has no num_cells in its design section"
    }
    if {![regexp {"num_cells_by_type":\s*\{([^\}]*)\}} $section -> block]} {
        error "imarga: $source has no num_cells_by_type in its design section"
    }

    set counts {}
    set lines [lmap line [split $block \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    foreach line $lines {
        if {![regexp {^"((?:[^"\\]|\\.)+)":\s*(\d+),?$} $line -> name count]} {
            error "imarga: $source: cannot read cell count line '$line'"
        }
        set name [string map {\\\\ \\ \\\" \"} $name]
        if {[dict exists $counts $name]} {
            error "imarga: $source counts cell type $name twice"
        }
        dict set counts $name [scan $count %d]
    }

    set sum [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {$sum != $total} {
        error "imarga: $source: cell counts add up to $sum, not num_cells $total"
    }
    return $counts
}

# Name of the library and the state kind of each cell, flop, latch or
# state, left empty for a cell without state.
proc ::imarga::mapping::library_cells {liberty_path} {
    variable state_groups
    if {![file exists $liberty_path]} {
        error "imarga: Liberty $liberty_path is missing"
    }
    set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
    if {[dict get $library type] ne "library"} {
        error "imarga: $liberty_path does not hold a library group"
    }
    set cells {}
    foreach cell [::imarga::libread::children $library cell] {
        set kinds {}
        foreach child [dict get $cell groups] {
            set type [dict get $child type]
            if {[dict exists $state_groups $type]} {
                lappend kinds [dict get $state_groups $type]
            }
        }
        set kinds [lsort -unique $kinds]
        if {[llength $kinds] > 1} {
            error "imarga: $liberty_path: cell [dict get $cell name] is both [join $kinds " and "]"
        }
        dict set cells [dict get $cell name] [lindex $kinds 0]
    }
    if {$cells eq ""} {
        error "imarga: $liberty_path has no cell"
    }
    return [dict create name [dict get $library name] cells $cells]
}

# State kind of a Yosys cell type, or empty for a gate
proc ::imarga::mapping::state_kind {type} {
    variable state_types
    dict for {kind patterns} $state_types {
        foreach pattern $patterns {
            if {[string match $pattern $type]} {
                return $kind
            }
        }
    }
    return ""
}

# Library cells, state left in Yosys cells and Yosys gates, with the kind
# of each library and Yosys cell that holds state and the number of cells
# of each kind. A cell of any other type, such as an unflattened $paramod
# module, stops the check.
proc ::imarga::mapping::classify {counts cells} {
    set mapped {}
    set unmapped {}
    set gates {}
    set kinds {}
    set state [dict create flop 0 latch 0]
    set mapped_state [dict create flop 0 latch 0]
    dict for {type count} $counts {
        if {[dict exists $cells $type]} {
            dict set mapped $type $count
            set kind [dict get $cells $type]
            if {$kind ne ""} {
                dict set kinds $type $kind
                dict incr state $kind $count
                dict incr mapped_state $kind $count
            }
        } elseif {[set kind [::imarga::mapping::state_kind $type]] ne ""} {
            dict set unmapped $type $count
            dict set kinds $type $kind
            dict incr state $kind $count
        } elseif {[regexp {^\$(_[A-Z0-9_]+_|[a-z][a-z0-9_]*)$} $type]} {
            dict set gates $type $count
        } else {
            error "imarga: cell type $type is neither a library cell nor a Yosys cell"
        }
    }
    return [dict create mapped $mapped unmapped $unmapped gates $gates kinds $kinds \
        state $state mapped_state $mapped_state \
        unmapped_count [tcl::mathop::+ 0 {*}[dict values $unmapped]]]
}

# The sequential library cells that received no instance, each with its
# kind and the reason dfflibmap gives for it
proc ::imarga::mapping::unused {cells mapped unmapped info} {
    set unused {}
    dict for {cell kind} $cells {
        if {$kind eq "" || [dict exists $mapped $cell]} {
            continue
        }
        if {[dict exists $info skipped $cell]} {
            set reason "dfflibmap skipped it: \"[dict get $info skipped $cell]\""
        } elseif {[dict exists $info matches $cell]} {
            set types [dict get $info matches $cell]
            set left [lmap type $types {
                if {![dict exists $unmapped $type]} continue
                set type
            }]
            if {$left eq ""} {
                set reason "dfflibmap chose it for [join $types ", "], which no cell of the design became"
            } else {
                set reason "dfflibmap chose it for [join $types ", "] but left [join $left ", "] unmapped"
            }
        } else {
            set reason "dfflibmap chose it for no Yosys cell type and printed no reason"
        }
        dict set unused $cell [dict create kind $kind reason $reason]
    }
    return $unused
}

# ==========================================================================
# Mapping run
# ==========================================================================

# dfflibmap stops Yosys on the first flop or latch it cannot legalise, so
# the mapping runs as its two halves, dfflegalize and dfflibmap -map-only.
# Each type that dfflegalize refuses is taken out of its selection and the
# session repeated, and the cells of that type are left unmapped. The
# flops and latches of the synthesised design are counted before mapping.
#
# dfflibmap says why it skips a library cell only in a debug message, and
# only the first time in a Yosys process, so its -info call runs once and
# under debug in the synthesis session.
proc ::imarga::mapping::run {liberty_path verilog_path top folder} {
    variable legalize_error
    set library [::imarga::mapping::library_cells $liberty_path]
    if {![file exists $verilog_path]} {
        error "imarga: design $verilog_path is missing"
    }
    set liberty [::imarga::mapping::script_path $liberty_path]
    set verilog [::imarga::mapping::script_path $verilog_path]
    file mkdir $folder
    file delete -force {*}[glob -nocomplain -directory $folder map*.ys map*.log map*.out]
    set sessions {}

    # Synthesis
    set synthesis_path [file join $folder synthesis.json]
    set info_path [file join $folder dfflibmap.txt]
    file delete -force [file join $folder legalize.txt] $info_path $synthesis_path
    set session [::imarga::mapping::yosys $folder synth [list \
        "read_liberty -lib $liberty" \
        "read_verilog $verilog" \
        "synth -top $top" \
        "write_rtlil synth.il" \
        "tee -q -o synthesis.json stat -json -top $top" \
        "tee -q -o dfflibmap.txt debug dfflibmap -info -liberty $liberty"]]
    lappend sessions $session
    if {[dict get $session status] || [dict get $session error] ne ""} {
        ::imarga::mapping::stopped $session "synthesis of $verilog_path"
    }
    if {![file exists $synthesis_path]} {
        error "imarga: yosys wrote no statistics to $synthesis_path"
    }
    set synthesised [::imarga::mapping::classify \
        [::imarga::mapping::statistics [::imarga::read_file $synthesis_path] $synthesis_path] \
        [dict get $library cells]]
    if {![file exists $info_path]} {
        error "imarga: yosys wrote no dfflibmap output to $info_path"
    }
    set info [::imarga::mapping::dfflibmap_info [::imarga::read_file $info_path] $info_path]
    set legalize [dict get $info legalize]

    # Mapping
    set refused {}
    set statistics_path [file join $folder statistics.json]
    for {set attempt 1} {1} {incr attempt} {
        set script [list \
            "read_liberty -lib $liberty" \
            "read_rtlil synth.il" \
            "select -set legal [join [dict get $legalize selection]]"]
        foreach type [dict keys $refused] {
            lappend script "select -set legal @legal t:$type %d"
        }
        lappend script \
            "dfflegalize [join [dict get $legalize options]] @legal" \
            "dfflibmap -map-only -liberty $liberty" \
            "opt" \
            "tee -q -o statistics.json stat -json -top $top"
        file delete -force $statistics_path
        set session [::imarga::mapping::yosys $folder map$attempt $script]
        lappend sessions $session
        if {![dict get $session status] && [dict get $session error] eq ""} {
            break
        }
        if {![regexp $legalize_error [dict get $session error] -> type reason]
            || [dict exists $refused $type]} {
            ::imarga::mapping::stopped $session "mapping onto $liberty_path"
        }
        dict set refused $type $reason
    }

    # Counts
    if {![file exists $statistics_path]} {
        error "imarga: yosys wrote no statistics to $statistics_path"
    }
    set counts [::imarga::mapping::statistics [::imarga::read_file $statistics_path] $statistics_path]
    set result [::imarga::mapping::classify $counts [dict get $library cells]]
    dict set result unused [::imarga::mapping::unused [dict get $library cells] \
        [dict get $result mapped] [dict get $result unmapped] $info]
    set milliseconds [tcl::mathop::+ {*}[lmap session $sessions {dict get $session milliseconds}]]
    return [dict merge $result [dict create \
        library      [dict get $library name] \
        liberty      $liberty_path \
        design       $verilog_path \
        top          $top \
        design_state [dict get $synthesised state] \
        refused      $refused \
        sessions     [llength $sessions] \
        seconds      [expr {$milliseconds / 1000.0}]]]
}

# ==========================================================================
# Decision and report
# ==========================================================================

proc ::imarga::mapping::count_lines {label counts {kinds {}} {notes {}}} {
    if {$counts eq ""} {
        return [list [format "%-12s %s" $label none]]
    }
    set lines {}
    dict for {type count} $counts {
        set kind [expr {[dict exists $kinds $type] ? [dict get $kinds $type] : ""}]
        set line [string trimright [format "%-12s %-32s %-6s %6d" $label $type $kind $count]]
        if {[dict exists $notes $type]} {
            append line "  [dict get $notes $type]"
        }
        lappend lines $line
        set label ""
    }
    return $lines
}

proc ::imarga::mapping::quantity {count kind} {
    set plural [dict get {flop flops latch latches} $kind]
    return "$count [expr {$count == 1 ? $kind : $plural}]"
}

# The mapping passes when no flop or latch is left in a Yosys cell, at
# least one library flop or latch is mapped, and the mapped design has as
# many flops and as many latches as the synthesised one. A count that
# differs means that a flop or latch was dropped or emulated.
proc ::imarga::mapping::report {result} {
    set design_state [dict get $result design_state]
    set mapped_state [dict get $result mapped_state]
    set unmapped     [dict get $result unmapped_count]

    set reasons {}
    if {[dict get $mapped_state flop] + [dict get $mapped_state latch] == 0} {
        lappend reasons "no library flop or latch mapped"
    }
    if {$unmapped > 0} {
        lappend reasons "$unmapped sequential [expr {$unmapped == 1 ? "cell" : "cells"}] unmapped"
    }
    foreach kind {flop latch} {
        set expected [dict get $design_state $kind]
        set found [dict get $result state $kind]
        if {$found != $expected} {
            lappend reasons "[::imarga::mapping::quantity $found $kind] after mapping\
                for [::imarga::mapping::quantity $expected $kind] in the design"
        }
    }
    set pass [expr {$reasons eq ""}]

    set lines [list "mapping of [::imarga::relative [dict get $result design]]\
        (top [dict get $result top]) onto [dict get $result library]"]
    lappend lines [format "%-12s %s" liberty [::imarga::relative [dict get $result liberty]]]
    lappend lines [format "%-12s %s, %s" design \
        [::imarga::mapping::quantity [dict get $design_state flop] flop] \
        [::imarga::mapping::quantity [dict get $design_state latch] latch]]
    lappend lines {*}[::imarga::mapping::count_lines mapped [dict get $result mapped] \
        [dict get $result kinds]]
    set unused [dict get $result unused]
    lappend lines {*}[::imarga::mapping::count_lines unused \
        [dict map {cell entry} $unused {expr 0}] \
        [dict map {cell entry} $unused {dict get $entry kind}] \
        [dict map {cell entry} $unused {dict get $entry reason}]]
    lappend lines {*}[::imarga::mapping::count_lines unmapped [dict get $result unmapped] \
        [dict get $result kinds] [dict get $result refused]]
    lappend lines {*}[::imarga::mapping::count_lines "gates left" [dict get $result gates]]
    lappend lines [format "%-12s %d sessions, %.2f s" yosys \
        [dict get $result sessions] [dict get $result seconds]]

    if {$pass} {
        lappend lines "result: pass"
    } else {
        lappend lines "result: FAIL ([join $reasons " and "])"
    }
    return [dict create pass $pass text [join $lines \n]]
}

proc ::imarga::mapping::check {liberty_path} {
    variable design
    variable top
    set library [file rootname [file tail $liberty_path]]
    set folder [file join $::imarga::root build mapping $library]
    return [::imarga::mapping::report \
        [::imarga::mapping::run $liberty_path $design $top $folder]]
}
