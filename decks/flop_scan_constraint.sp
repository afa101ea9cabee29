* scan flop constraint search, {cell} at {corner}
* ==========================================================================
* The search keeps this session open. For every offset it judges, it sets
* the four sources with alter, runs one transient and measures the output
* before the event, at the end, and its delay and excursions where the
* criterion needs them.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17
.option noinit

* supplies
{supply_sources}

* stimulus, rewritten by alter for every offset
vclk {clock}       0 pwl(0 0 1 0)
vd   {data}        0 pwl(0 0 1 0)
vscd {scan_data}   0 pwl(0 0 1 0)
vsce {scan_enable} 0 pwl(0 0 1 0)

xdut {ports} {cell}
cload {output} 0 {load}

.control
let rail = {vdd}
.endc
.end
