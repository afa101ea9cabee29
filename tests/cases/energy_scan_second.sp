* scan flop pin energy bench, {cell} at {corner}
* ==========================================================================
* One transient of clocked steps at one grid point. Every input edge is a
* straight full-swing ramp at the point's slew, and the steps lie one
* period apart, two ramps and the corner's settle time. Q carries the
* point's load. A measured edge's energy is the charge drawn from the
* supply over its period times vdd, less the leakage over the period,
* taken as the mean quiet current before the edge and before the next
* step.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17

* supplies
{supply_sources}

* steps
vclk {clock}       0 pwl({clock_points})
vd   {data}        0 pwl({data_points})
vscd {scan_data}   0 pwl({scan_data_points})
vsce {scan_enable} 0 pwl({scan_enable_points})

xdut {ports} {cell}
cq {output} 0 {load}

.control
let rail = {vdd}
tran {print_step} {stop} 0 {max_step}
{measures}
echo "done = 1"
.endc
.end
