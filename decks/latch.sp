* latch timing, {cell} at {corner}
* ==========================================================================
* One transient per slew and load. GATE starts high with D low, so the
* operating point holds Q low. Every event starts a period of length per:
* D rises (Q rises through the open latch), D falls (Q falls), GATE
* falls, D rises with GATE low (Q steady), GATE rises (Q rises), GATE
* falls, D falls with GATE low (Q steady), GATE rises (Q falls), GATE
* falls, GATE rises with Q steady. The last half of the settle time
* before each event is the quiet window, where Q must have settled.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17

* supplies
{supply_sources}

* stimulus, rewritten by alter for every point
vclk {clock} 0 pwl(0 {vdd} 1 {vdd})
vd   {data}  0 pwl(0 0 1 0)

xdut {ports} {cell}
cload {output} 0 1f

.control
let rail   = {vdd}
let vin    = rail * {input_threshold}
let vout_r = rail * {output_threshold_rise}
let vout_f = rail * {output_threshold_fall}
let vlo_r  = rail * {slew_lower_rise}
let vhi_r  = rail * {slew_upper_rise}
let vlo_f  = rail * {slew_lower_fall}
let vhi_f  = rail * {slew_upper_fall}
let settle = {settle}
let quiet  = settle / 2

foreach slew {slews}
  foreach load {loads}
    let ramp = $slew * {ramp_per_slew}
    let per  = 2 * ramp + settle
    let t1 = 1 * per
    let t1e = t1 + ramp
    let w1 = t1 - quiet
    let t2 = 2 * per
    let t2e = t2 + ramp
    let w2 = t2 - quiet
    let t3 = 3 * per
    let t3e = t3 + ramp
    let w3 = t3 - quiet
    let t4 = 4 * per
    let t4e = t4 + ramp
    let w4 = t4 - quiet
    let t5 = 5 * per
    let t5e = t5 + ramp
    let w5 = t5 - quiet
    let t6 = 6 * per
    let t6e = t6 + ramp
    let w6 = t6 - quiet
    let t7 = 7 * per
    let t7e = t7 + ramp
    let w7 = t7 - quiet
    let t8 = 8 * per
    let t8e = t8 + ramp
    let w8 = t8 - quiet
    let t9 = 9 * per
    let t9e = t9 + ramp
    let w9 = t9 - quiet
    let t10 = 10 * per
    let t10e = t10 + ramp
    let w10 = t10 - quiet
    let t11 = 11 * per
    let w11 = t11 - quiet
    let tmax = {max_step}

    alter @vd[pwl]   = [ 0 0 $&t1 0 $&t1e $&rail $&t2 $&rail $&t2e 0 $&t4 0 $&t4e $&rail $&t7 $&rail $&t7e 0 ]
    alter @vclk[pwl] = [ 0 $&rail $&t3 $&rail $&t3e 0 $&t5 0 $&t5e $&rail $&t6 $&rail $&t6e 0 $&t8 0 $&t8e $&rail $&t9 $&rail $&t9e 0 $&t10 0 $&t10e $&rail ]
    alter cload = $load
    tran {print_step} $&t11 0 $&tmax

    * output at the start of every quiet window
    meas tran q_w1 find v({output}) at=$&w1
    meas tran q_w2 find v({output}) at=$&w2
    meas tran q_w3 find v({output}) at=$&w3
    meas tran q_w4 find v({output}) at=$&w4
    meas tran q_w5 find v({output}) at=$&w5
    meas tran q_w6 find v({output}) at=$&w6
    meas tran q_w7 find v({output}) at=$&w7
    meas tran q_w8 find v({output}) at=$&w8
    meas tran q_w9 find v({output}) at=$&w9
    meas tran q_w10 find v({output}) at=$&w10
    meas tran q_w11 find v({output}) at=$&w11

    * data to output through the open latch, and gate to output
    meas tran data_cell_rise trig v({data}) val=$&vin td=$&t1 rise=1 targ v({output}) val=$&vout_r td=$&t1 rise=1
    meas tran data_rise_tran trig v({output}) val=$&vlo_r td=$&t1 rise=1 targ v({output}) val=$&vhi_r td=$&t1 rise=1
    meas tran data_cell_fall trig v({data}) val=$&vin td=$&t2 fall=1 targ v({output}) val=$&vout_f td=$&t2 fall=1
    meas tran data_fall_tran trig v({output}) val=$&vhi_f td=$&t2 fall=1 targ v({output}) val=$&vlo_f td=$&t2 fall=1
    meas tran cell_rise trig v({clock}) val=$&vin td=$&t5 rise=1 targ v({output}) val=$&vout_r td=$&t5 rise=1
    meas tran rise_tran trig v({output}) val=$&vlo_r td=$&t5 rise=1 targ v({output}) val=$&vhi_r td=$&t5 rise=1
    meas tran cell_fall trig v({clock}) val=$&vin td=$&t8 rise=1 targ v({output}) val=$&vout_f td=$&t8 fall=1
    meas tran fall_tran trig v({output}) val=$&vhi_f td=$&t8 fall=1 targ v({output}) val=$&vlo_f td=$&t8 fall=1

    * supply charge per period, and the quiet current before each event
    meas tran qs_t1 integ i(vsupply) from=$&t1 to=$&t2
    meas tran qs_t2 integ i(vsupply) from=$&t2 to=$&t3
    meas tran qs_t3 integ i(vsupply) from=$&t3 to=$&t4
    meas tran qs_t4 integ i(vsupply) from=$&t4 to=$&t5
    meas tran qs_t5 integ i(vsupply) from=$&t5 to=$&t6
    meas tran qs_t6 integ i(vsupply) from=$&t6 to=$&t7
    meas tran qs_t7 integ i(vsupply) from=$&t7 to=$&t8
    meas tran qs_t8 integ i(vsupply) from=$&t8 to=$&t9
    meas tran qs_t9 integ i(vsupply) from=$&t9 to=$&t10
    meas tran qs_t10 integ i(vsupply) from=$&t10 to=$&t11
    meas tran il_t1 avg i(vsupply) from=$&w1 to=$&t1
    meas tran il_t2 avg i(vsupply) from=$&w2 to=$&t2
    meas tran il_t3 avg i(vsupply) from=$&w3 to=$&t3
    meas tran il_t4 avg i(vsupply) from=$&w4 to=$&t4
    meas tran il_t5 avg i(vsupply) from=$&w5 to=$&t5
    meas tran il_t6 avg i(vsupply) from=$&w6 to=$&t6
    meas tran il_t7 avg i(vsupply) from=$&w7 to=$&t7
    meas tran il_t8 avg i(vsupply) from=$&w8 to=$&t8
    meas tran il_t9 avg i(vsupply) from=$&w9 to=$&t9
    meas tran il_t10 avg i(vsupply) from=$&w10 to=$&t10
    meas tran il_t11 avg i(vsupply) from=$&w11 to=$&t11

    * input charge over each edge with the output steady
    meas tran qi_clock_fall integ i(vclk) from=$&t3  to=$&t4
    meas tran qi_data_rise  integ i(vd)   from=$&t4  to=$&t5
    meas tran qi_data_fall  integ i(vd)   from=$&t7  to=$&t8
    meas tran qi_clock_rise integ i(vclk) from=$&t10 to=$&t11

    echo "point $slew $load"
    echo "per = $&per"
    echo "q_w1 = $&q_w1"
    echo "q_w2 = $&q_w2"
    echo "q_w3 = $&q_w3"
    echo "q_w4 = $&q_w4"
    echo "q_w5 = $&q_w5"
    echo "q_w6 = $&q_w6"
    echo "q_w7 = $&q_w7"
    echo "q_w8 = $&q_w8"
    echo "q_w9 = $&q_w9"
    echo "q_w10 = $&q_w10"
    echo "q_w11 = $&q_w11"
    echo "data_cell_rise = $&data_cell_rise"
    echo "data_rise_tran = $&data_rise_tran"
    echo "data_cell_fall = $&data_cell_fall"
    echo "data_fall_tran = $&data_fall_tran"
    echo "cell_rise = $&cell_rise"
    echo "rise_tran = $&rise_tran"
    echo "cell_fall = $&cell_fall"
    echo "fall_tran = $&fall_tran"
    echo "qs_t1 = $&qs_t1"
    echo "qs_t2 = $&qs_t2"
    echo "qs_t3 = $&qs_t3"
    echo "qs_t4 = $&qs_t4"
    echo "qs_t5 = $&qs_t5"
    echo "qs_t6 = $&qs_t6"
    echo "qs_t7 = $&qs_t7"
    echo "qs_t8 = $&qs_t8"
    echo "qs_t9 = $&qs_t9"
    echo "qs_t10 = $&qs_t10"
    echo "il_t1 = $&il_t1"
    echo "il_t2 = $&il_t2"
    echo "il_t3 = $&il_t3"
    echo "il_t4 = $&il_t4"
    echo "il_t5 = $&il_t5"
    echo "il_t6 = $&il_t6"
    echo "il_t7 = $&il_t7"
    echo "il_t8 = $&il_t8"
    echo "il_t9 = $&il_t9"
    echo "il_t10 = $&il_t10"
    echo "il_t11 = $&il_t11"
    echo "qi_clock_fall = $&qi_clock_fall"
    echo "qi_data_rise = $&qi_data_rise"
    echo "qi_data_fall = $&qi_data_fall"
    echo "qi_clock_rise = $&qi_clock_rise"
    destroy all
  end
end
echo "done = 1"
.endc
.end
