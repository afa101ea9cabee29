* scan flop leakage by transient average, {cell} at {corner}
* ==========================================================================
* Three states held for {hold} s each: CLK high after capturing D high
* with SCE and SCD low, CLK low holding Q high with D low and SCD and SCE
* high, and CLK low holding Q low with D high, SCD low and SCE high. The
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

* The cell has no clear, so Q is set by captures. The first state's CLK
* rise captures D high with SCD low. The third state is loaded by a CLK
* pulse of 50 edges that captures SCD low with D high, so a select of the
* wrong sense leaves Q at the wrong level in both.
.param hold={hold} edge=100p vdd={vdd}
vclk {clock}       0 pwl(0 0 '5*edge' 0 '6*edge' 'vdd' 'hold' 'vdd' 'hold+edge' 0
+                         '2*hold+20*edge' 0 '2*hold+21*edge' 'vdd' '2*hold+70*edge' 'vdd'
+                         '2*hold+71*edge' 0)
vd   {data}        0 pwl(0 'vdd' 'hold+5*edge' 'vdd' 'hold+6*edge' 0 '2*hold+5*edge' 0
+                         '2*hold+6*edge' 'vdd')
vscd {scan_data}   0 pwl(0 0 'hold+10*edge' 0 'hold+11*edge' 'vdd' '2*hold+10*edge' 'vdd'
+                         '2*hold+11*edge' 0)
vsce {scan_enable} 0 pwl(0 0 'hold+10*edge' 0 'hold+11*edge' 'vdd')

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
