* latch leakage by transient average, {cell} at {corner}
* ==========================================================================
* Three states held for {hold} s each: GATE high with D high, GATE low
* holding Q high with D low, and GATE low holding Q low with D high. The
* supply current is averaged over the last fifth of each hold. Stacked
* internal nodes settle through leakage alone, over hundreds of
* microseconds, so a hold of nanoseconds reads far above the true figure.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option abstol=1e-15 gmin=1e-15 method=gear

* supplies
{supply_sources}

* The third state is loaded by a GATE pulse of 50 edges with D low, long
* enough for Q to fall at the slowest corner.
.param hold={hold} edge=100p vdd={vdd}
vgate {clock} 0 pwl(0 'vdd' 'hold' 'vdd' 'hold+edge' 0 '2*hold' 0 '2*hold+edge' 'vdd'
+                   '2*hold+50*edge' 'vdd' '2*hold+51*edge' 0)
vd    {data}  0 pwl(0 'vdd' 'hold+5*edge' 'vdd' 'hold+6*edge' 0 '2*hold+60*edge' 0
+                   '2*hold+61*edge' 'vdd')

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
