# ==========================================================================
# flop_to_flop.tcl  Arrivals at ff2/D in OpenSTA
# ==========================================================================

# The caller sets liberty, verilog and slew (library time unit) first.
foreach name {liberty verilog slew} {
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
create_clock -name clk -period 10 [get_ports clk]
set_input_transition $slew [get_ports clk]
set_clock_transition $slew [get_clocks clk]

# paths to ff2/D
# Pin properties are read only after a report has run the search, because
# reading them first crashes OpenSTA 3.1.0.
report_checks -unconstrained -rise_to [get_pins ff2/D] -fields {slew cap} -digits 6
report_checks -unconstrained -fall_to [get_pins ff2/D] -fields {slew cap} -digits 6

puts "clock_slew_rise = [get_property [get_pins ff1/CLK] slew_max_rise]"
puts "arrival_rise = [get_property [get_pins ff2/D] arrival_max_rise]"
puts "arrival_fall = [get_property [get_pins ff2/D] arrival_max_fall]"
