* leakage operating points, {cell} at {corner}
* ==========================================================================
* One copy of the cell per state of the when list, each on its own supply.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option abstol=1e-15 gmin=1e-15

* states
{states}

.control
let vdd = {vdd}
op
{report}
echo "done = 1"
.endc
.end
