* flop-latch-flop paths through {latch}, {cell} at {corner}
* ==========================================================================
* The check keeps this session open. For every transient it sets the five
* sources with alter, runs it and measures states and arrivals in the
* batches that follow.
* ==========================================================================

.lib {model_library} {section}
{includes}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17
.option noinit

* supplies
{supply_sources}

* ideal clock edges, GATE, clear and data, rewritten by alter
* Each clock pin has its own source, so that a search can move the
* capture edge or GATE's closing edge against the launch edge.
vclk1 clk1  0 pwl(0 0 1 0)
vgate gate  0 pwl(0 0 1 0)
vclk2 clk2  0 pwl(0 0 1 0)
vrst  rst_n 0 pwl(0 0 1 0)
vd    d     0 pwl(0 0 1 0)

* ff1/Q drives lat/D only, and lat/Q drives ff2/D only
xff1 {first_ports} {cell}
xlat {latch_ports} {latch}
xff2 {second_ports} {cell}

.control
let rail = {vdd}
.endc
.end
