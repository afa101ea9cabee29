* latch input capacitance by small signal, {cell} at {corner}
* ==========================================================================
* The data pin is biased at each level and driven by a 1 V AC source with
* GATE low, the latch closed as in the timing deck's D edges. The charge
* over the swing is the integral of these capacitances.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option abstol=1e-15

* supplies
{supply_sources}

vgate {clock} 0 0
vd    {data}  0 dc 0 ac 1

xdut {ports} {cell}

* A closed latch has a third operating point between its two states, and
* Newton from zero lands there. The storage nodes are steered to Q low.
{nodesets}

.control
* level of Q
op
let q_level = v({output})
echo "q = $&q_level"
destroy all

* sweep
let frequency = {frequency}
foreach bias {biases}
  alter vd dc = $bias
  ac lin 1 $&frequency $&frequency
  let capacitance = -imag(i(vd)) / (2 * pi * frequency)
  echo "point $bias"
  echo "capacitance = $&capacitance"
  destroy all
end
echo "done = 1"
.endc
.end
