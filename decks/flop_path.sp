* flop-to-flop path, {cell} at {corner}
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17

* supplies
{supply_sources}

* ideal clock, clear and data, rewritten by alter
vclk clk   0 pwl(0 0 1 0)
vrst rst_n 0 pwl(0 0 1 0)
vd   d     0 pwl(0 0 1 0)

* ff1 drives the D pin of ff2 and nothing else
xff1 {first_ports} {cell}
xff2 {second_ports} {cell}

.control
let rail    = {vdd}
let vin    = rail * {input_threshold}
let vout_r = rail * {output_threshold_rise}
let vout_f = rail * {output_threshold_fall}
let settle = {settle}
let ramp   = {slew} * {ramp_per_slew}
let per    = 2 * ramp + settle
let tmax   = {max_step}

* RESET_B rises, D rises, CLK rises (q1 rises), CLK falls, D falls,
* CLK rises (q1 falls, q rises), CLK falls
let t1  = 1 * per
let t1e = t1 + ramp
let t2  = 2 * per
let t2e = t2 + ramp
let t3  = 3 * per
let t3e = t3 + ramp
let t4  = 4 * per
let t4e = t4 + ramp
let t5  = 5 * per
let t5e = t5 + ramp
let t6  = 6 * per
let t6e = t6 + ramp
let t7  = 7 * per
let t7e = t7 + ramp
let t8  = 8 * per

alter @vrst[pwl] = [ 0 0 $&t1 0 $&t1e $&rail ]
alter @vd[pwl]   = [ 0 0 $&t2 0 $&t2e $&rail $&t5 $&rail $&t5e 0 ]
alter @vclk[pwl] = [ 0 0 $&t3 0 $&t3e $&rail $&t4 $&rail $&t4e 0 $&t6 0 $&t6e $&rail $&t7 $&rail $&t7e 0 ]
tran {print_step} $&t8 0 $&tmax

* states of both flops before each clock edge and at the end
let tend = t8 - settle / 4
meas tran q1_t1 find v(q1) at=$&t1
meas tran q1_t3 find v(q1) at=$&t3
meas tran q1_t6 find v(q1) at=$&t6
meas tran q1_t8 find v(q1) at=$&tend
meas tran q_t1  find v(q)  at=$&t1
meas tran q_t3  find v(q)  at=$&t3
meas tran q_t6  find v(q)  at=$&t6
meas tran q_t8  find v(q)  at=$&tend

* clock port to the D pin of ff2
meas tran arrival_rise trig v(clk) val=$&vin td=$&t3 rise=1 targ v(q1) val=$&vout_r td=$&t3 rise=1
meas tran arrival_fall trig v(clk) val=$&vin td=$&t6 rise=1 targ v(q1) val=$&vout_f td=$&t6 fall=1

echo "point path"
echo "q1_t1 = $&q1_t1"
echo "q1_t3 = $&q1_t3"
echo "q1_t6 = $&q1_t6"
echo "q1_t8 = $&q1_t8"
echo "q_t1 = $&q_t1"
echo "q_t3 = $&q_t3"
echo "q_t6 = $&q_t6"
echo "q_t8 = $&q_t8"
echo "arrival_rise = $&arrival_rise"
echo "arrival_fall = $&arrival_fall"
echo "done = 1"
.endc
.end
