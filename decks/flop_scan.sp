* scan flop timing, {cell} at {corner}
* ==========================================================================
* One transient per slew and load. Every event starts a period of length
* per: CLK rises (Q captures D low), CLK falls, D rises, CLK rises (Q
* rises through D), CLK falls, D falls, CLK rises (Q falls through D), CLK
* falls, SCE rises, SCD rises, CLK rises (Q rises through SCD), CLK falls,
* SCD falls, CLK rises (Q falls through SCD), CLK falls, CLK rises with Q
* steady, CLK falls, SCE falls. Clock to Q is timed through both inputs of
* the scan mux, and the tables take the slower. Every input edge other
* than the clock's leaves Q steady. The last half of the settle time
* before each event is the quiet window, where Q must have settled. Q is
* not known before the first capture, so the first window is not checked.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17

* supplies
{supply_sources}

* stimulus, rewritten by alter for every point
vclk {clock}       0 pwl(0 0 1 0)
vd   {data}        0 pwl(0 0 1 0)
vscd {scan_data}   0 pwl(0 0 1 0)
vsce {scan_enable} 0 pwl(0 0 1 0)

xdut {ports} {cell}
cload {output} 0 1f

.control
let rail    = {vdd}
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
    let t11e = t11 + ramp
    let w11 = t11 - quiet
    let t12 = 12 * per
    let t12e = t12 + ramp
    let w12 = t12 - quiet
    let t13 = 13 * per
    let t13e = t13 + ramp
    let w13 = t13 - quiet
    let t14 = 14 * per
    let t14e = t14 + ramp
    let w14 = t14 - quiet
    let t15 = 15 * per
    let t15e = t15 + ramp
    let w15 = t15 - quiet
    let t16 = 16 * per
    let t16e = t16 + ramp
    let w16 = t16 - quiet
    let t17 = 17 * per
    let t17e = t17 + ramp
    let w17 = t17 - quiet
    let t18 = 18 * per
    let t18e = t18 + ramp
    let w18 = t18 - quiet
    let t19 = 19 * per
    let w19 = t19 - quiet
    let tmax = {max_step}

    alter @vclk[pwl] = [ 0 0 $&t1 0 $&t1e $&rail $&t2 $&rail $&t2e 0 $&t4 0 $&t4e $&rail $&t5 $&rail $&t5e 0 $&t7 0 $&t7e $&rail $&t8 $&rail $&t8e 0 $&t11 0 $&t11e $&rail $&t12 $&rail $&t12e 0 $&t14 0 $&t14e $&rail $&t15 $&rail $&t15e 0 $&t16 0 $&t16e $&rail $&t17 $&rail $&t17e 0 ]
    alter @vd[pwl]   = [ 0 0 $&t3 0 $&t3e $&rail $&t6 $&rail $&t6e 0 ]
    alter @vscd[pwl] = [ 0 0 $&t10 0 $&t10e $&rail $&t13 $&rail $&t13e 0 ]
    alter @vsce[pwl] = [ 0 0 $&t9 0 $&t9e $&rail $&t18 $&rail $&t18e 0 ]
    alter cload = $load
    tran {print_step} $&t19 0 $&tmax

    * output at the start of every quiet window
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
    meas tran q_w12 find v({output}) at=$&w12
    meas tran q_w13 find v({output}) at=$&w13
    meas tran q_w14 find v({output}) at=$&w14
    meas tran q_w15 find v({output}) at=$&w15
    meas tran q_w16 find v({output}) at=$&w16
    meas tran q_w17 find v({output}) at=$&w17
    meas tran q_w18 find v({output}) at=$&w18
    meas tran q_w19 find v({output}) at=$&w19

    * clock to output through D (events 4 and 7) and through SCD (11 and 14)
    meas tran cell_rise_d trig v({clock}) val=$&vin td=$&t4 rise=1 targ v({output}) val=$&vout_r td=$&t4 rise=1
    meas tran rise_tran_d trig v({output}) val=$&vlo_r td=$&t4 rise=1 targ v({output}) val=$&vhi_r td=$&t4 rise=1
    meas tran cell_fall_d trig v({clock}) val=$&vin td=$&t7 rise=1 targ v({output}) val=$&vout_f td=$&t7 fall=1
    meas tran fall_tran_d trig v({output}) val=$&vhi_f td=$&t7 fall=1 targ v({output}) val=$&vlo_f td=$&t7 fall=1
    meas tran cell_rise_scd trig v({clock}) val=$&vin td=$&t11 rise=1 targ v({output}) val=$&vout_r td=$&t11 rise=1
    meas tran rise_tran_scd trig v({output}) val=$&vlo_r td=$&t11 rise=1 targ v({output}) val=$&vhi_r td=$&t11 rise=1
    meas tran cell_fall_scd trig v({clock}) val=$&vin td=$&t14 rise=1 targ v({output}) val=$&vout_f td=$&t14 fall=1
    meas tran fall_tran_scd trig v({output}) val=$&vhi_f td=$&t14 fall=1 targ v({output}) val=$&vlo_f td=$&t14 fall=1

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
    meas tran qs_t11 integ i(vsupply) from=$&t11 to=$&t12
    meas tran qs_t12 integ i(vsupply) from=$&t12 to=$&t13
    meas tran qs_t13 integ i(vsupply) from=$&t13 to=$&t14
    meas tran qs_t14 integ i(vsupply) from=$&t14 to=$&t15
    meas tran qs_t15 integ i(vsupply) from=$&t15 to=$&t16
    meas tran qs_t16 integ i(vsupply) from=$&t16 to=$&t17
    meas tran qs_t17 integ i(vsupply) from=$&t17 to=$&t18
    meas tran qs_t18 integ i(vsupply) from=$&t18 to=$&t19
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
    meas tran il_t12 avg i(vsupply) from=$&w12 to=$&t12
    meas tran il_t13 avg i(vsupply) from=$&w13 to=$&t13
    meas tran il_t14 avg i(vsupply) from=$&w14 to=$&t14
    meas tran il_t15 avg i(vsupply) from=$&w15 to=$&t15
    meas tran il_t16 avg i(vsupply) from=$&w16 to=$&t16
    meas tran il_t17 avg i(vsupply) from=$&w17 to=$&t17
    meas tran il_t18 avg i(vsupply) from=$&w18 to=$&t18
    meas tran il_t19 avg i(vsupply) from=$&w19 to=$&t19

    * input charge over each edge with the output steady
    meas tran qi_data_rise integ i(vd) from=$&t3 to=$&t4
    meas tran qi_data_fall integ i(vd) from=$&t6 to=$&t7
    meas tran qi_sce_rise integ i(vsce) from=$&t9 to=$&t10
    meas tran qi_scd_rise integ i(vscd) from=$&t10 to=$&t11
    meas tran qi_scd_fall integ i(vscd) from=$&t13 to=$&t14
    meas tran qi_clock_rise integ i(vclk) from=$&t16 to=$&t17
    meas tran qi_clock_fall integ i(vclk) from=$&t17 to=$&t18
    meas tran qi_sce_fall integ i(vsce) from=$&t18 to=$&t19

    echo "point $slew $load"
    echo "per = $&per"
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
    echo "q_w12 = $&q_w12"
    echo "q_w13 = $&q_w13"
    echo "q_w14 = $&q_w14"
    echo "q_w15 = $&q_w15"
    echo "q_w16 = $&q_w16"
    echo "q_w17 = $&q_w17"
    echo "q_w18 = $&q_w18"
    echo "q_w19 = $&q_w19"
    echo "cell_rise_d = $&cell_rise_d"
    echo "rise_tran_d = $&rise_tran_d"
    echo "cell_fall_d = $&cell_fall_d"
    echo "fall_tran_d = $&fall_tran_d"
    echo "cell_rise_scd = $&cell_rise_scd"
    echo "rise_tran_scd = $&rise_tran_scd"
    echo "cell_fall_scd = $&cell_fall_scd"
    echo "fall_tran_scd = $&fall_tran_scd"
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
    echo "qs_t11 = $&qs_t11"
    echo "qs_t12 = $&qs_t12"
    echo "qs_t13 = $&qs_t13"
    echo "qs_t14 = $&qs_t14"
    echo "qs_t15 = $&qs_t15"
    echo "qs_t16 = $&qs_t16"
    echo "qs_t17 = $&qs_t17"
    echo "qs_t18 = $&qs_t18"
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
    echo "il_t12 = $&il_t12"
    echo "il_t13 = $&il_t13"
    echo "il_t14 = $&il_t14"
    echo "il_t15 = $&il_t15"
    echo "il_t16 = $&il_t16"
    echo "il_t17 = $&il_t17"
    echo "il_t18 = $&il_t18"
    echo "il_t19 = $&il_t19"
    echo "qi_data_rise = $&qi_data_rise"
    echo "qi_data_fall = $&qi_data_fall"
    echo "qi_sce_rise = $&qi_sce_rise"
    echo "qi_scd_rise = $&qi_scd_rise"
    echo "qi_scd_fall = $&qi_scd_fall"
    echo "qi_clock_rise = $&qi_clock_rise"
    echo "qi_clock_fall = $&qi_clock_fall"
    echo "qi_sce_fall = $&qi_sce_fall"
    destroy all
  end
end
echo "done = 1"
.endc
.end
