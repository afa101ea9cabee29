* Q_N second simulation, {cell} at {corner}
* ==========================================================================
* One grid point only, one transient. CLK and RESET_B are built of single
* pulses whose edges are straight full-swing ramps of {ramp} s, slew / 0.6
* for the point's slew of {slew} s. Q_N carries the point's load and Q the
* smallest load of the grid. Delays run from the 50 % crossing of the
* input to that of Q_N, and transitions from 20 % to 80 % of vdd. The
* clear is timed with CLK low and with CLK high, because the clock sets
* which latch the clear reaches Q_N through.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-13 chgtol=1e-17

* supplies
{supply_sources}

* Each pulse starts at a fixed time (ns) and has a period longer than the
* run. CLK is high from 3, 9, 15 and 24. RESET_B is high from 0.5 and
* from 21, and falls at 18.5 (CLK low) and at 27 (CLK high). D rises at
* 1.5, falls at 6.5 and rises at 12, so the captures at 3, 9, 15 and 24
* take 1, 0, 1 and 1. D enters no measured arc, so its edges keep a
* fixed 50 ps ramp.
vclock_1 {clock}  clock_2 pulse(0 {vdd} 3n  {ramp} {ramp} 2n 1)
vclock_2 clock_2  clock_3 pulse(0 {vdd} 9n  {ramp} {ramp} 2n 1)
vclock_3 clock_3  clock_4 pulse(0 {vdd} 15n {ramp} {ramp} 2n 1)
vclock_4 clock_4  0       pulse(0 {vdd} 24n {ramp} {ramp} 1 1)
vclear_1 {clear}  clear_2 pulse(0 {vdd} 0.5n {ramp} {ramp} 18n 1)
vclear_2 clear_2  0       pulse(0 {vdd} 21n  {ramp} {ramp} 6n 1)
vdata    {data}   0       pwl(0 0 1.5n 0 1.55n {vdd} 6.5n {vdd} 6.55n 0 12n 0 12.05n {vdd})

xdut {ports} {cell}
cq  {output} 0 {load}
cqn {inverted_output} 0 {inverted_load}

.control
let rail  = {vdd}
let half = 0.5 * rail
let low  = 0.2 * rail
let high = 0.8 * rail

tran 1p 30n 0 10p

* levels of Q_N and Q before each event and after each clear
meas tran qn_level_1 find v({inverted_output}) at=2.9n
meas tran qn_level_2 find v({inverted_output}) at=8.9n
meas tran qn_level_3 find v({inverted_output}) at=14.9n
meas tran qn_level_4 find v({inverted_output}) at=18.4n
meas tran qn_level_5 find v({inverted_output}) at=20.9n
meas tran qn_level_6 find v({inverted_output}) at=23.9n
meas tran qn_level_7 find v({inverted_output}) at=26.9n
meas tran qn_level_8 find v({inverted_output}) at=29.9n
meas tran q_level_1  find v({output}) at=2.9n
meas tran q_level_2  find v({output}) at=8.9n
meas tran q_level_3  find v({output}) at=14.9n
meas tran q_level_4  find v({output}) at=18.4n
meas tran q_level_5  find v({output}) at=20.9n
meas tran q_level_6  find v({output}) at=23.9n
meas tran q_level_7  find v({output}) at=26.9n
meas tran q_level_8  find v({output}) at=29.9n

* crossings after the CLK rise at 3 ns, where Q_N falls
meas tran clock_half_1 when v({clock})=$&half rise=1 td=2.9n
meas tran fall_half    when v({inverted_output})=$&half fall=1 td=2.9n
meas tran fall_high    when v({inverted_output})=$&high fall=1 td=2.9n
meas tran fall_low     when v({inverted_output})=$&low fall=1 td=2.9n

* crossings after the CLK rise at 9 ns, where Q_N rises
meas tran clock_half_2 when v({clock})=$&half rise=1 td=8.9n
meas tran rise_half    when v({inverted_output})=$&half rise=1 td=8.9n
meas tran rise_low     when v({inverted_output})=$&low rise=1 td=8.9n
meas tran rise_high    when v({inverted_output})=$&high rise=1 td=8.9n

* crossings after the RESET_B fall with CLK low, where Q_N rises
meas tran clear_half_1 when v({clear})=$&half fall=1 td=18.4n
meas tran preset_half_1 when v({inverted_output})=$&half rise=1 td=18.4n
meas tran preset_low_1  when v({inverted_output})=$&low rise=1 td=18.4n
meas tran preset_high_1 when v({inverted_output})=$&high rise=1 td=18.4n

* crossings after the RESET_B fall with CLK high, where Q_N rises
meas tran clear_half_2 when v({clear})=$&half fall=1 td=26.9n
meas tran preset_half_2 when v({inverted_output})=$&half rise=1 td=26.9n
meas tran preset_low_2  when v({inverted_output})=$&low rise=1 td=26.9n
meas tran preset_high_2 when v({inverted_output})=$&high rise=1 td=26.9n

let qn_cell_fall        = fall_half - clock_half_1
let qn_fall_tran        = fall_low - fall_high
let qn_cell_rise        = rise_half - clock_half_2
let qn_rise_tran        = rise_high - rise_low
let qn_preset_low       = preset_half_1 - clear_half_1
let qn_preset_tran_low  = preset_high_1 - preset_low_1
let qn_preset_high      = preset_half_2 - clear_half_2
let qn_preset_tran_high = preset_high_2 - preset_low_2

echo "slew = {slew}"
echo "load = {inverted_load}"
echo "side_load = {load}"
echo "qn_level_1 = $&qn_level_1"
echo "qn_level_2 = $&qn_level_2"
echo "qn_level_3 = $&qn_level_3"
echo "qn_level_4 = $&qn_level_4"
echo "qn_level_5 = $&qn_level_5"
echo "qn_level_6 = $&qn_level_6"
echo "qn_level_7 = $&qn_level_7"
echo "qn_level_8 = $&qn_level_8"
echo "q_level_1 = $&q_level_1"
echo "q_level_2 = $&q_level_2"
echo "q_level_3 = $&q_level_3"
echo "q_level_4 = $&q_level_4"
echo "q_level_5 = $&q_level_5"
echo "q_level_6 = $&q_level_6"
echo "q_level_7 = $&q_level_7"
echo "q_level_8 = $&q_level_8"
echo "qn_cell_fall = $&qn_cell_fall"
echo "qn_fall_tran = $&qn_fall_tran"
echo "qn_cell_rise = $&qn_cell_rise"
echo "qn_rise_tran = $&qn_rise_tran"
echo "qn_preset_low = $&qn_preset_low"
echo "qn_preset_tran_low = $&qn_preset_tran_low"
echo "qn_preset_high = $&qn_preset_high"
echo "qn_preset_tran_high = $&qn_preset_tran_high"
echo "done = 1"
.endc
.end
