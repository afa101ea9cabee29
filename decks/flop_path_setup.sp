* flop-to-flop setup search, {cell} at {corner}
* ==========================================================================
* The search keeps this session open. For every period it judges, it sets
* the four sources with alter, runs one transient and measures both flops
* before the launch, ff2 before the capture and both at the end, then the
* edges that exist.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17
.option noinit

* supplies
{supply_sources}

* ideal clock edges, clear and data, rewritten by alter
* Each flop has its own clock source, so that ff1 sees the launch edge and
* ff2 the capture edge with its clock low since long before, as in the
* setup runs of the Liberty.
vclk1 clk1  0 pwl(0 0 1 0)
vclk2 clk2  0 pwl(0 0 1 0)
vrst  rst_n 0 pwl(0 0 1 0)
vd    d     0 pwl(0 0 1 0)

* ff1 drives the D pin of ff2 and nothing else
xff1 {first_ports} {cell}
xff2 {second_ports} {cell}

.control
let rail = {vdd}
.endc
.end
