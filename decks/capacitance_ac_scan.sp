* scan flop input capacitance by small signal, {cell} at {corner}
* ==========================================================================
* D is biased at each level and driven by a 1 V AC source with CLK low and
* SCE and SCD low, so that the scan mux passes D to the open master as in
* the timing deck's D edges. The charge over the swing is the integral of
* these capacitances.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option abstol=1e-15

* supplies
{supply_sources}

vclk {clock}       0 0
vsce {scan_enable} 0 0
vscd {scan_data}   0 0
vd   {data}        0 dc 0 ac 1

xdut {ports} {cell}

.control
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
