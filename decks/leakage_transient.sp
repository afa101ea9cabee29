* leakage by transient average, {cell} at {corner}
* ==========================================================================
* Three states held for {hold} s each: clear asserted with D high, Q
* captured high with CLK held high, and CLK low with D low and Q high.
* The supply current is averaged over the last fifth of each hold. Stacked
* internal nodes settle through leakage alone, over hundreds of
* microseconds, so a hold of nanoseconds reads far above the true figure.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option abstol=1e-15 gmin=1e-15 method=gear

* supplies
{supply_sources}

.param hold={hold} edge=100p vdd={vdd}
vrst {clear} 0 pwl(0 0 'hold' 0 'hold+edge' 'vdd')
vd   {data}  0 pwl(0 'vdd' '2*hold+edge' 'vdd' '2*hold+2*edge' 0)
vclk {clock} 0 pwl(0 0 'hold+5*edge' 0 'hold+6*edge' 'vdd' '2*hold' 'vdd' '2*hold+edge' 0)

xdut {ports} {cell}

.control
let hold = {hold}
let stop_time = 3 * hold
let max_step = hold / 100
tran 1n $&stop_time 0 $&max_step
foreach state 1 2 3
  let start = ($state - 0.2) * hold
  let stop  = $state * hold - 1e-9
  meas tran current avg i(vsupply) from=$&start to=$&stop
  meas tran q_level find v({output}) at=$&stop
  echo "point $state"
  echo "supply_current = $&current"
  echo "q = $&q_level"
end
echo "done = 1"
.endc
.end
