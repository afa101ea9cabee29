# ==========================================================================
# flop_latch_flop.tcl  Latch paths to ff2/D and lat/D in OpenSTA
# ==========================================================================

# The caller sets liberty, verilog, slew, period, the times of GATE's
# rising and falling edges gate_rise and gate_fall (library time unit),
# and setup to 1 where the Liberty has constraint tables.
foreach name {liberty verilog slew period gate_rise gate_fall setup} {
    if {![info exists $name]} {
        error "flop_latch_flop.tcl needs the variable $name"
    }
}

read_liberty $liberty
read_verilog $verilog
link_design flop_latch_flop

# ideal clocks
# An ideal clock reaches the register pins with the clock transition and
# not with the port's input transition, so both are set to the slew.
create_clock -name clk  -period $period [get_ports clk]
create_clock -name gclk -period $period -waveform [list $gate_rise $gate_fall] [get_ports gclk]
set_input_transition $slew [get_ports {clk gclk}]
set_clock_transition $slew [get_clocks {clk gclk}]

# paths to ff2/D and lat/D
# Pin properties are read only after a report has run the search, because
# reading them first crashes OpenSTA 3.1.0.
# Without constraint tables the paths are unconstrained.
set unconstrained [expr {$setup ? {} : {-unconstrained}}]
foreach edge {rise fall} {
    report_checks {*}$unconstrained -path_delay max -${edge}_to [get_pins ff2/D] \
        -format full_clock -fields {slew cap} -digits 6
}

puts "clock_period = [get_property [get_clocks clk] period]"
puts "clock_slew_rise = [get_property [get_pins ff1/CLK] slew_max_rise]"
puts "gate_slew_rise = [get_property [get_pins lat/GATE] slew_max_rise]"
puts "gate_slew_fall = [get_property [get_pins lat/GATE] slew_max_fall]"

proc one_end {unconstrained edge pin} {
    set ends [find_timing_paths {*}$unconstrained -path_delay max -${edge}_to [get_pins $pin]]
    if {[llength $ends] != 1} {
        error "flop_latch_flop.tcl: [llength $ends] paths to the $edge edge of $pin"
    }
    return [lindex $ends 0]
}

# path to ff2/D and the arc that crosses the latch
foreach edge {rise fall} {
    puts "latch_arrival_$edge = [get_property [get_pins lat/D] arrival_max_$edge]"
    puts "arrival_$edge = [get_property [get_pins ff2/D] arrival_max_$edge]"
    set end [one_end $unconstrained $edge ff2/D]
    set pins [lreverse [lmap pin [[$end path] pins] {get_full_name $pin}]]
    puts "path_$edge = $pins"
    set index [lsearch -exact $pins lat/Q]
    if {$index < 1} {
        error "flop_latch_flop.tcl: the path to the $edge edge of ff2/D does not pass lat/Q"
    }
    set arcs [get_timing_edges -from [get_pins [lindex $pins $index-1]] -to [get_pins lat/Q]]
    if {[llength $arcs] != 1} {
        error "flop_latch_flop.tcl: [llength $arcs] timing edges into lat/Q on the $edge path"
    }
    puts "latch_arc_$edge = [[lindex $arcs 0] role]"
}

# setup checks at ff2 and the latch
# Path ends give their times in seconds, so they are printed in the
# user's time unit with the digits of the reports. The latch's greatest
# and actual borrow appear only in the report, which is captured and
# printed as well.
foreach edge [expr {$setup ? {rise fall} : {}}] {
    set end [one_end {} $edge ff2/D]
    puts "check_$edge = [$end check_role]"
    puts "d_slew_$edge = [get_property [get_pins ff2/D] slew_max_$edge]"
    puts "setup_time_$edge = [sta::format_time [$end margin] 6]"
    puts "setup_required_$edge = [sta::format_time [$end data_required_time] 6]"
    puts "setup_slack_$edge = [sta::format_time [$end slack] 6]"

    set end [one_end {} $edge lat/D]
    puts "latch_check_$edge = [$end check_role]"
    set related {}
    foreach arc_edge [get_timing_edges -from [get_pins lat/GATE] -to [get_pins lat/D]] {
        foreach arc [$arc_edge timing_arcs] {
            if {[$arc role] eq "setup" && [$arc to_edge_name] eq $edge} {
                lappend related [$arc from_edge_name]
            }
        }
    }
    puts "latch_setup_edge_$edge = [join $related]"
    puts "latch_d_slew_$edge = [get_property [get_pins lat/D] slew_max_$edge]"
    puts "latch_setup_time_$edge = [sta::format_time [$end margin] 6]"
    puts "latch_required_$edge = [sta::format_time [$end data_required_time] 6]"
    puts "latch_slack_$edge = [sta::format_time [$end slack] 6]"

    sta::redirect_string_begin
    set status [catch {
        report_checks -path_delay max -${edge}_to [get_pins lat/D] -format full_clock -fields {slew cap} -digits 6
    } message]
    set report [sta::redirect_string_end]
    if {$status} {
        error $message
    }
    puts $report
    foreach {label name} {"max time borrow" max_borrow "actual time borrow" borrow} {
        if {![regexp -line "^$label\\s+(\\S+)\\s*\$" $report -> value]} {
            error "flop_latch_flop.tcl: the report of the $edge edge at lat/D gives no $label"
        }
        puts "latch_${name}_$edge = $value"
    }
}
