* leakage operating points, {cell} at {corner}
* ==========================================================================
* One copy of the cell per state of the when list, each on its own supply.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
* Some states need more than the default 100 Newton steps. gmin stepping,
* which ngspice falls back on, starts far from the nodesets and can settle
* a latch in the other state.
.option abstol=1e-15 gmin=1e-15 itl1=500

* states
{states}

.control
let rail = {vdd}
op
{report}
echo "done = 1"
.endc
.end
