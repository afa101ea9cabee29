# ==========================================================================
# flop_to_flop.tcl  Arrivals and setup slack at ff2/D in OpenSTA
# ==========================================================================

# The caller sets liberty, verilog, slew and period (library time unit),
# and setup to 1 where the Liberty has constraint tables.
foreach name {liberty verilog slew period setup} {
    if {![info exists $name]} {
        error "flop_to_flop.tcl needs the variable $name"
    }
}

read_liberty $liberty
read_verilog $verilog
link_design flop_to_flop

# ideal clock
# An ideal clock reaches the register pins with the clock transition and
# not with the port's input transition, so both are set to the slew.
create_clock -name clk -period $period [get_ports clk]
set_input_transition $slew [get_ports clk]
set_clock_transition $slew [get_clocks clk]

# paths to ff2/D
# Pin properties are read only after a report has run the search, because
# reading them first crashes OpenSTA 3.1.0.
# Without constraint tables the paths are unconstrained.
set unconstrained [expr {$setup ? {} : {-unconstrained}}]
report_checks {*}$unconstrained -path_delay max -rise_to [get_pins ff2/D] -format full_clock -fields {slew cap} -digits 6
report_checks {*}$unconstrained -path_delay max -fall_to [get_pins ff2/D] -format full_clock -fields {slew cap} -digits 6

puts "clock_period = [get_property [get_clocks clk] period]"
puts "clock_slew_rise = [get_property [get_pins ff1/CLK] slew_max_rise]"
puts "arrival_rise = [get_property [get_pins ff2/D] arrival_max_rise]"
puts "arrival_fall = [get_property [get_pins ff2/D] arrival_max_fall]"

# setup check at ff2
# The path end gives its times in seconds, so they are printed in the
# user's time unit with the digits of the reports.
foreach edge [expr {$setup ? {rise fall} : {}}] {
    set ends [find_timing_paths -path_delay max -${edge}_to [get_pins ff2/D]]
    if {[llength $ends] != 1} {
        error "flop_to_flop.tcl: [llength $ends] setup paths to the $edge edge of ff2/D"
    }
    set end [lindex $ends 0]
    if {[$end check_role] ne "setup"} {
        error "flop_to_flop.tcl: the $edge edge of ff2/D ends in a [$end check_role] check, not setup"
    }
    puts "d_slew_$edge = [get_property [get_pins ff2/D] slew_max_$edge]"
    puts "setup_time_$edge = [sta::format_time [$end margin] 6]"
    puts "setup_required_$edge = [sta::format_time [$end data_required_time] 6]"
    puts "setup_slack_$edge = [sta::format_time [$end slack] 6]"
}
