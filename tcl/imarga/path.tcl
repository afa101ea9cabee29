# ==========================================================================
# path.tcl  Flop-to-flop path against static timing
# ==========================================================================

namespace eval ::imarga::path {
    # The specification's bound on the arrival at the second D pin.
    variable bound_pct 10.0

    # Clock slew in seconds. It lies between two slews of every grid so far,
    # so that the clock-to-Q lookup interpolates.
    variable slew_seconds 100e-12

    # STA prints six decimals of its time unit, so STA and the hand lookup
    # must agree to about one unit of the last.
    variable hand_tolerance 1e-6

    variable cell    sky130_fd_sc_hd__dfrtp_4
    variable verilog tests/paths/flop_to_flop.v
    variable script  tests/paths/flop_to_flop.tcl
    variable edges   {rise fall}
}

proc ::imarga::path::context {kit corner} {
    variable cell
    return [::imarga::kit::context $kit $corner $cell path]
}

# ==========================================================================
# ngspice
# ==========================================================================

# Nets of one instance: supplies by their port names, which the supply
# sources tie, and the signal pins by the nets given.
proc ::imarga::path::instance_ports {context ports nets} {
    set supplies [dict get $context kit_data supplies]
    set result {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend result $port
        } elseif {[dict exists $nets $port]} {
            lappend result [dict get $nets $port]
        } else {
            ::imarga::fail $context "port $port of the netlist has no net in the path deck"
        }
    }
    return [join $result]
}

# The path deck at one clock slew (library time unit).
proc ::imarga::path::deck {context header slew} {
    set cell [dict get $context cell_data]
    set units [::imarga::header::units $header]
    set values [::imarga::measure::deck_values $context $header]
    set ports [dict get $values ports]
    dict unset values ports

    set clock  [dict get $cell clock]
    set data   [dict get $cell data]
    set clear  [dict get $cell clear]
    set output [dict get $cell output]
    dict set values first_ports  [::imarga::path::instance_ports $context $ports \
        [dict create $clock clk $data d  $clear rst_n $output q1]]
    dict set values second_ports [::imarga::path::instance_ports $context $ports \
        [dict create $clock clk $data q1 $clear rst_n $output q]]

    dict set values input_threshold       [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    dict set values output_threshold_rise [expr {[dict get $header output_threshold_pct_rise] / 100.0}]
    dict set values output_threshold_fall [expr {[dict get $header output_threshold_pct_fall] / 100.0}]
    dict set values ramp_per_slew         [::imarga::header::ramp_per_slew $header]
    dict set values slew                  [::imarga::format_number [expr {$slew * [dict get $units time]}]]
    dict set values settle                [dict get $context corner_data settle]
    dict set values max_step              [dict get $context kit_data max_step]
    dict set values print_step            [dict get $context kit_data print_step]
    return [::imarga::deck::expand [::imarga::deck::template flop_path] $values]
}

# Both flops cleared, then q1 low before its rising edge and high before
# its falling edge. The second flop must take q1 one edge late, which
# shows that the load is a working D pin.
variable ::imarga::path::states {
    q1_t1 0  q1_t3 0  q1_t6 1  q1_t8 0
    q_t1  0  q_t3  0  q_t6  0  q_t8  1
}

# One ngspice session. Returns the arrivals at ff2/D in the library's
# time unit, keyed by edge.
proc ::imarga::path::simulate {context slew} {
    variable edges
    set header [::imarga::measure::header $context]
    set time [dict get [::imarga::header::units $header] time]
    set deck [::imarga::path::deck $context $header $slew]
    set results [::imarga::ngspice::run $context [::imarga::measure::run_folder $context] $deck]
    if {![dict exists $results points path]} {
        ::imarga::fail $context "the path run reported no point 'path'"
    }
    ::imarga::measure::check_states $context "the path run" [dict get $context vdd] \
        [dict get $results points path] $::imarga::path::states

    set arrivals {}
    foreach edge $edges {
        set seconds [::imarga::ngspice::value $context $results path arrival_$edge]
        if {$seconds <= 0} {
            ::imarga::fail $context "ngspice arrival of the $edge edge is $seconds s"
        }
        dict set arrivals $edge [expr {$seconds / $time}]
    }
    return $arrivals
}

# ==========================================================================
# Static timing
# ==========================================================================

# Any warning or error line voids the run, and every value must be given
# once as a number.
proc ::imarga::path::parse_sta {context text {source {sta output}}} {
    set wanted {clock_slew_rise arrival_rise arrival_fall}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            ::imarga::fail $context "sta: $source line $number: [string trim $line]"
        }
        if {![regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $values $name]} {
            ::imarga::fail $context "sta: $source line $number: $name twice"
        }
        if {![::imarga::is_number $value]} {
            ::imarga::fail $context "sta: $source line $number: $name has no value ('$value')"
        }
        dict set values $name $value
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            ::imarga::fail $context "sta: $source gives no $name"
        }
    }
    return [dict create clock_slew [dict get $values clock_slew_rise] \
        rise [dict get $values arrival_rise] fall [dict get $values arrival_fall]]
}

# OpenSTA on the written Liberty. Returns the arrivals at ff2/D in the
# library's time unit, keyed by edge, and the clock slew it used.
proc ::imarga::path::sta {kit corner slew} {
    variable verilog
    variable script
    variable hand_tolerance
    variable edges
    set context [::imarga::path::context $kit $corner]
    set liberty [::imarga::liberty::path $kit $corner]
    foreach path [list $liberty [file join $::imarga::root $verilog] [file join $::imarga::root $script]] {
        if {![file exists $path]} {
            ::imarga::fail $context "[::imarga::relative $path] is missing"
        }
    }
    if {[auto_execok sta] eq ""} {
        ::imarga::fail $context "sta is not on PATH"
    }

    # driver script
    set folder [::imarga::measure::run_folder $context]
    set driver [file join $folder sta.tcl]
    set log [file join $folder sta.log]
    ::imarga::write_atomic $driver [join [list \
        [list set liberty $liberty] \
        [list set verilog [file join $::imarga::root $verilog]] \
        [list set slew $slew] \
        [list source [file join $::imarga::root $script]]] \n]\n

    set status [catch {exec sta -no_init -exit $driver >& $log} message]
    if {![file exists $log]} {
        ::imarga::fail $context "sta left no log ($message)"
    }
    if {$status} {
        ::imarga::fail $context "sta stopped: [lindex [split $message \n] 0] (log $log)"
    }
    set timing [::imarga::path::parse_sta $context [::imarga::read_file $log] $log]

    if {abs([dict get $timing clock_slew] - $slew) > $hand_tolerance} {
        ::imarga::fail $context "sta timed the clock pins at slew\
            [dict get $timing clock_slew], not $slew"
    }
    foreach edge $edges {
        if {[dict get $timing $edge] <= 0} {
            ::imarga::fail $context "sta arrival of the $edge edge is [dict get $timing $edge]"
        }
    }
    return $timing
}

# ==========================================================================
# Hand lookup
# ==========================================================================

proc ::imarga::path::data_capacitance {library cell edge} {
    if {$edge ni {rise fall}} {
        error "imarga: edge '$edge' is neither rise nor fall"
    }
    set pins [::imarga::kit::load_cell $cell]
    set cell_group [::imarga::libread::child $library cell $cell]
    set pin [::imarga::libread::child $cell_group pin [dict get $pins data]]
    set capacitance [::imarga::libread::attribute $pin ${edge}_capacitance]
    if {![::imarga::is_number $capacitance]} {
        error "imarga: ${edge}_capacitance of $cell is '$capacitance'"
    }
    return $capacitance
}

# With an ideal clock at time 0, the arrival at the second D pin is the
# first flop's clock-to-Q delay at the clock slew and the D pin's load.
proc ::imarga::path::hand_arrival {library cell slew edge} {
    set pins [::imarga::kit::load_cell $cell]
    set capacitance [::imarga::path::data_capacitance $library $cell $edge]
    set table [::imarga::libread::arc_table $library $cell [dict get $pins output] \
        [dict get $pins clock] rising_edge cell_$edge]
    return [::imarga::table::lookup2 [dict get $table index_1] [dict get $table index_2] \
        [dict get $table rows] $slew $capacitance]
}

# ==========================================================================
# Comparison
# ==========================================================================

# Rows are corner, edge, STA arrival and ngspice arrival. Returns every
# row with its error in percent and its pass, the worst row by relative
# error and the overall pass.
proc ::imarga::path::compare {rows} {
    variable bound_pct
    variable cell
    if {[llength $rows] == 0} {
        error "imarga: $cell - path: no arrival to compare"
    }
    set result {}
    set worst {}
    set pass 1
    foreach row $rows {
        set context [dict create cell $cell corner [lindex $row 0] stage path]
        if {[llength $row] != 4} {
            ::imarga::fail $context "path row '$row' is not corner, edge, sta and ngspice"
        }
        lassign $row corner edge timed simulated
        if {![::imarga::is_number $simulated]} {
            ::imarga::fail $context "ngspice arrival of the $edge edge is not a number ('$simulated')"
        }
        if {$simulated == 0} {
            ::imarga::fail $context "ngspice arrival of the $edge edge is zero"
        }
        if {![::imarga::is_number $timed]} {
            ::imarga::fail $context "sta arrival of the $edge edge is not a number ('$timed')"
        }
        set percent [expr {100.0 * ($timed - $simulated) / abs($simulated)}]
        set ok [expr {abs($percent) <= $bound_pct}]
        set checked [list $corner $edge $timed $simulated $percent $ok]
        lappend result $checked
        if {!$ok} {
            set pass 0
        }
        if {$worst eq "" || abs($percent) > abs([lindex $worst 4])} {
            set worst $checked
        }
    }
    return [dict create rows $result worst $worst pass $pass]
}

# ==========================================================================
# Check
# ==========================================================================

# One corner: ngspice, STA and the hand lookup. Returns pass and the
# report text.
proc ::imarga::path::check {kit corner} {
    variable slew_seconds
    variable bound_pct
    variable hand_tolerance
    variable edges
    variable verilog
    variable script
    set context [::imarga::path::context $kit $corner]
    set cell [dict get $context cell]
    set header [::imarga::measure::header $context]
    set units [::imarga::header::units $header]
    set slew [::imarga::format_number [expr {$slew_seconds / [dict get $units time]}]]

    # written Liberty
    set liberty_path [::imarga::liberty::path $kit $corner]
    if {![file exists $liberty_path]} {
        ::imarga::fail $context "Liberty $liberty_path is missing"
    }
    try {
        set library [::imarga::libread::parse [::imarga::read_file $liberty_path] $liberty_path]
        set hand {}
        set capacitances {}
        foreach edge $edges {
            dict set capacitances $edge [::imarga::path::data_capacitance $library $cell $edge]
            dict set hand $edge [::imarga::path::hand_arrival $library $cell $slew $edge]
        }
        set slews [dict get [::imarga::libread::arc_table $library $cell \
            [dict get $context cell_data output] [dict get $context cell_data clock] \
            rising_edge cell_rise] index_1]
    } on error {message} {
        ::imarga::fail $context "hand lookup: $message"
    }
    if {$slew <= [lindex $slews 0] || $slew >= [lindex $slews end]
        || [lsearch -exact -real $slews $slew] >= 0} {
        ::imarga::fail $context "clock slew $slew does not lie between grid points ($slews)"
    }

    # ngspice and sta
    set simulated [::imarga::path::simulate $context $slew]
    set timed [::imarga::path::sta $kit $corner $slew]

    set rows [lmap edge $edges {
        list $corner $edge [dict get $timed $edge] [dict get $simulated $edge]
    }]
    set result [::imarga::path::compare $rows]
    set pass [dict get $result pass]

    # report
    set folder [::imarga::relative [::imarga::measure::run_folder $context]]
    lassign [dict get $header capacitive_load_unit] scale unit
    set time_unit [dict get $header time_unit]
    regexp {^1([A-Za-z]+)$} $time_unit -> time_unit
    set lines [list "flop-to-flop path of $cell at $corner, ff1/CLK to ff2/D\
        (bound $bound_pct %, times in $time_unit)"]
    lappend lines "clock slew $slew $time_unit from one port, ideal at both CLK pins, ff1/Q loaded by ff2/D only"
    lappend lines "ngspice  $folder/deck.sp (log $folder/ngspice.log)"
    lappend lines "sta      $folder/sta.tcl running $script on $verilog (log $folder/sta.log)"
    lappend lines "liberty  [::imarga::relative $liberty_path]"
    lappend lines [format "%-5s %14s %10s %10s %10s %8s %-6s %s" edge "D cap ([format %g $scale]$unit)" \
        sta hand ngspice error result "sta to hand"]
    foreach row [dict get $result rows] {
        lassign $row - edge sta_value ngspice_value percent ok
        set hand_value [dict get $hand $edge]
        set same [expr {abs($sta_value - $hand_value) <= $hand_tolerance}]
        if {!$same} {
            set pass 0
        }
        lappend lines [format "%-5s %14s %10.6f %10.6f %10.6f %7.2f%% %-6s %s" $edge \
            [dict get $capacitances $edge] $sta_value $hand_value $ngspice_value $percent \
            [expr {$ok ? "pass" : "MISS"}] [expr {$same ? "same" : "DIFFERS"}]]
    }
    set worst [dict get $result worst]
    lappend lines [format "worst: %s at %.2f %%" [lindex $worst 1] [lindex $worst 4]]
    lappend lines "result: [expr {$pass ? "pass" : "MISS"}]"
    return [dict create pass $pass text [join $lines \n]]
}
