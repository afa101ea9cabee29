* scan flop second simulation, {cell} at {corner}
* ==========================================================================
* One grid point only, clock slew, data slew and pulse slew 0.3336 ns, all
* with straight full-swing ramps of slew / 0.6 = 0.556 ns. Offsets and
* widths lie between 50 % crossings, delays run from the 50 % crossing of
* CLK to that of Q, and the output bands are 10 % of vdd. Push-out passes
* at 110 % of the delay with the data edge ten delays from the clock.
* Offsets open on -1 ns to +1 ns, widths on 10 ps to 2010 ps, and every
* search stops at 0.5 ps.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
* Tolerances as in the setup and hold deck, where the default chgtol of
* 1e-14 C, above the charge on the cell's internal nodes, left setup
* several ps apart between 10 ps and 50 ps steps.
.option reltol=1e-4 abstol=1e-13 chgtol=1e-17
.option noinit

* supplies
{supply_sources}

* Every input sums a base source, which holds its level and preset edges,
* and one event source moved by its delay.
vclock_base  base_clock    0           pwl(0 0 1 0)
vclock       {clock}       base_clock  pwl(0 0 1 0)
vdata_base   base_data     0           pwl(0 0 1 0)
vdata        {data}        base_data   pwl(0 0 1 0)
vscan_base   base_scan     0           pwl(0 0 1 0)
vscan        {scan_data}   base_scan   pwl(0 0 1 0)
venable_base base_enable   0           pwl(0 0 1 0)
venable      {scan_enable} base_enable pwl(0 0 1 0)

xdut {ports} {cell}
cload {output} 0 {load}

.control
* ==========================================================================
* Fixed values
* ==========================================================================

let rail         = {vdd}
let clock_slew   = 0.3336e-9
let data_slew    = 0.3336e-9
let pulse_slew   = 0.3336e-9
let clock_ramp   = clock_slew / 0.6
let ramp         = data_slew / 0.6
let pulse_ramp   = pulse_slew / 0.6
let clock_edge   = 10e-9
let clock_start  = clock_edge - clock_ramp / 2
let pulse_start  = clock_edge - pulse_ramp / 2
let watch        = clock_edge - clock_ramp
let preset_end   = 3.5e-9
let settle       = 3e-9
let max_step     = 10e-12
let band         = 0.1 * rail
let half         = 0.5 * rail
let push_limit   = 1.1
let distance     = 10
let first        = 2e-9
let converged    = 0.1e-12
let resolution   = 0.5e-12
* A pulse whose flat top would be shorter than flat_least is drawn cut
* instead. The corners reach alter through $& at six digits, and two
* corners at one time make no PWL.
let flat_least   = 10e-15

echo "clock_slew = $&clock_slew"
echo "data_slew = $&data_slew"
echo "pulse_slew = $&pulse_slew"

* ==========================================================================
* Search state
* ==========================================================================

* Vectors made here live in the const plot and survive destroy all. A
* vector first made after a tran would vanish with its plot.
let has_push     = 0
let hold_case    = 0
let pulse_case   = 0
let direction    = 0
let edge_pin     = 0
let edge_swing   = 0
let pulse_swing  = 0
let q_start      = 0
let q_target     = 0
let arrival      = 0
let bracket_low  = 0
let bracket_high = 0
let offset       = 0
let data_edge    = 0
let edge_start   = 0
let pulse_end    = 0
let rise_time    = 0
let rise_level   = 0
let fall_time    = 0
let fall_level   = 0
let begin        = 0
let later        = 0
let check        = 0
let stop         = 0
let end_check    = 0
let ended        = 0
let push_pass    = 0
let fail_pass    = 0
let delay_value  = 0
let previous     = 0
let reference    = 0
let phase        = 0
let finished     = 0
let runs         = 0
let low_push     = 0
let high_push    = 0
let low_fail     = 0
let high_fail    = 0

* ==========================================================================
* Cases
* ==========================================================================

* A CLK pulse at 1 ns to 2 ns loads Q with the opposite of the value that
* the clock at 10 ns captures, through whichever mux input SCE selects
* then. A pin that must change between the two captures does so at 3 ns.
* The mux input not selected at 10 ns sits at the opposite of the value
* captured there, so a swapped select captures the wrong value. SCE's own
* cases run with D low and SCD high (9 to 12), then with D high and SCD
* low (17 to 20).
foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20

  * defaults
  set key      = pass_fail
  set push_key = push_out
  let has_push     = 1
  let hold_case    = 0
  let pulse_case   = 0
  let direction    = 0
  let edge_pin     = 0
  let edge_swing   = 0
  let bracket_low  = -1e-9
  let bracket_high = 1e-9
  alter @vclock_base[pwl]  = [ 0 0 0.8979166667n 0 1.1020833333n {vdd} 1.8979166667n {vdd} 2.1020833333n 0 ]
  alter @vdata_base[pwl]   = [ 0 0 1 0 ]
  alter @vscan_base[pwl]   = [ 0 0 1 0 ]
  alter @venable_base[pwl] = [ 0 0 1 0 ]

  * D with SCE low
  if $case eq 1
    set name = setup_rise
    let direction  = -1
    let q_start    = 0
    let edge_pin   = 1
    let edge_swing = rail
  end
  if $case eq 2
    set name = setup_fall
    let direction  = -1
    let q_start    = rail
    let edge_pin   = 1
    let edge_swing = -rail
    alter @vdata_base[pwl] = [ 0 {vdd} 1 {vdd} ]
    alter @vscan_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 3
    set name = hold_rise
    let direction  = 1
    let q_start    = rail
    let edge_pin   = 1
    let edge_swing = rail
    alter @vdata_base[pwl] = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
    alter @vscan_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 4
    set name = hold_fall
    let direction  = 1
    let q_start    = 0
    let edge_pin   = 1
    let edge_swing = -rail
    alter @vdata_base[pwl] = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
  end

  * SCD with SCE high
  if $case eq 5
    set name = scan_setup_rise
    let direction  = -1
    let q_start    = 0
    let edge_pin   = 2
    let edge_swing = rail
    alter @venable_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 6
    set name = scan_setup_fall
    let direction  = -1
    let q_start    = rail
    let edge_pin   = 2
    let edge_swing = -rail
    alter @vdata_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @vscan_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 7
    set name = scan_hold_rise
    let direction  = 1
    let q_start    = rail
    let edge_pin   = 2
    let edge_swing = rail
    alter @vdata_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @vscan_base[pwl]   = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
    alter @venable_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 8
    set name = scan_hold_fall
    let direction  = 1
    let q_start    = 0
    let edge_pin   = 2
    let edge_swing = -rail
    alter @vscan_base[pwl]   = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
    alter @venable_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end

  * SCE with D low and SCD high
  if $case eq 9
    set name     = enable_setup_rise_data_low
    set key      = pass_fail_data_low
    set push_key = push_out_data_low
    let direction  = -1
    let q_start    = 0
    let edge_pin   = 3
    let edge_swing = rail
    alter @vscan_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 10
    set name     = enable_setup_fall_data_low
    set key      = pass_fail_data_low
    set push_key = push_out_data_low
    let direction  = -1
    let q_start    = rail
    let edge_pin   = 3
    let edge_swing = -rail
    alter @vscan_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 11
    set name     = enable_hold_rise_data_low
    set key      = pass_fail_data_low
    set push_key = push_out_data_low
    let direction  = 1
    let q_start    = rail
    let edge_pin   = 3
    let edge_swing = rail
    alter @vscan_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
  end
  if $case eq 12
    set name     = enable_hold_fall_data_low
    set key      = pass_fail_data_low
    set push_key = push_out_data_low
    let direction  = 1
    let q_start    = 0
    let edge_pin   = 3
    let edge_swing = -rail
    alter @vscan_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
  end

  * SCE with D high and SCD low
  if $case eq 17
    set name     = enable_setup_rise_data_high
    set key      = pass_fail_data_high
    set push_key = push_out_data_high
    let direction  = -1
    let q_start    = rail
    let edge_pin   = 3
    let edge_swing = rail
    alter @vdata_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 18
    set name     = enable_setup_fall_data_high
    set key      = pass_fail_data_high
    set push_key = push_out_data_high
    let direction  = -1
    let q_start    = 0
    let edge_pin   = 3
    let edge_swing = -rail
    alter @vdata_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 19
    set name     = enable_hold_rise_data_high
    set key      = pass_fail_data_high
    set push_key = push_out_data_high
    let direction  = 1
    let q_start    = 0
    let edge_pin   = 3
    let edge_swing = rail
    alter @vdata_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
  end
  if $case eq 20
    set name     = enable_hold_fall_data_high
    set key      = pass_fail_data_high
    set push_key = push_out_data_high
    let direction  = 1
    let q_start    = rail
    let edge_pin   = 3
    let edge_swing = -rail
    alter @vdata_base[pwl]   = [ 0 {vdd} 1 {vdd} ]
    alter @venable_base[pwl] = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
  end

  * CLK pulses with SCE and SCD low, D rising after Q is loaded low, or
  * falling after Q is loaded high
  if $case eq 13
    set name = clock_high
    set key = capture_one
    let pulse_case  = 1
    let pulse_swing = rail
    let q_start     = 0
    alter @vdata_base[pwl] = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
  end
  if $case eq 14
    set name = clock_low
    set key = capture_one
    let pulse_case  = 1
    let pulse_swing = -rail
    let q_start     = 0
    alter @vclock_base[pwl] = [ 0 {vdd} 0.8979166667n {vdd} 1.1020833333n 0 1.8979166667n 0 2.1020833333n {vdd} ]
    alter @vdata_base[pwl]  = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
  end
  if $case eq 15
    set name = clock_high_zero
    set key = capture_zero
    let pulse_case  = 1
    let pulse_swing = rail
    let q_start     = rail
    alter @vdata_base[pwl] = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
  end
  if $case eq 16
    set name = clock_low_zero
    set key = capture_zero
    let pulse_case  = 1
    let pulse_swing = -rail
    let q_start     = rail
    alter @vclock_base[pwl] = [ 0 {vdd} 0.8979166667n {vdd} 1.1020833333n 0 1.8979166667n 0 2.1020833333n {vdd} ]
    alter @vdata_base[pwl]  = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
  end

  * every case switches Q
  let q_target  = rail - q_start
  let hold_case = (direction gt 0)
  set sense = rise
  if q_start gt half
    set sense = fall
  end
  let arrival = q_target + band - 2 * band * (q_target gt half)
  if pulse_case
    let has_push     = 0
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
  end

  * event sources
  alter @vdata[pwl]   = [ 0 0 1 0 ]
  alter @vscan[pwl]   = [ 0 0 1 0 ]
  alter @venable[pwl] = [ 0 0 1 0 ]
  if edge_pin eq 1
    alter @vdata[pwl] = [ 0 0 $&ramp $&edge_swing ]
  end
  if edge_pin eq 2
    alter @vscan[pwl] = [ 0 0 $&ramp $&edge_swing ]
  end
  if edge_pin eq 3
    alter @venable[pwl] = [ 0 0 $&ramp $&edge_swing ]
  end
  if pulse_case eq 0
    alter @vclock[pwl] = [ 0 0 $&clock_ramp {vdd} ]
    alter @vclock[td]  = clock_start
  end

  * reference, then both bracket ends, then the bisections
  let phase     = 1
  let offset    = bracket_high
  if has_push
    let phase   = 0
    let offset  = first
  end
  let finished  = 0
  let runs      = 0
  let previous  = 0
  let reference = 0
  while finished eq 0

    * A pulse no wider than its ramps is cut where they meet, keeping its
    * 50 % crossings. The cut pulse carries a spare corner halfway up its
    * first ramp, so that both shapes take four corners.
    if pulse_case
      if offset le 0
        echo "Error: $name asks for a pulse of width $&offset s"
        quit
      end
      let pulse_end = offset + pulse_ramp
      if offset gt pulse_ramp + flat_least
        let rise_time  = pulse_ramp
        let rise_level = pulse_swing
        let fall_time  = offset
        let fall_level = pulse_swing
      else
        let fall_time  = pulse_end / 2
        let fall_level = pulse_swing * pulse_end / (2 * pulse_ramp)
        let rise_time  = fall_time / 2
        let rise_level = fall_level / 2
      end
      alter @vclock[pwl] = [ 0 0 $&rise_time $&rise_level $&fall_time $&fall_level $&pulse_end 0 ]
      alter @vclock[td]  = pulse_start
      let begin = pulse_start
      let later = clock_edge + offset
    else
      * Both edges start from the same arithmetic, so that at a zero
      * offset their corners coincide exactly. Corners a rounding error
      * apart stop the run with a timestep too small. The flat event
      * sources move with the edge and stay flat.
      let data_edge  = clock_edge + direction * offset
      let edge_start = data_edge - ramp / 2
      alter @vdata[td]   = edge_start
      alter @vscan[td]   = edge_start
      alter @venable[td] = edge_start
      let begin = clock_start
      if edge_start lt begin
        let begin = edge_start
      end
      let later = clock_edge
      if data_edge gt later
        let later = data_edge
      end
    end
    if begin lt preset_end
      echo "Error: $name at offset $&offset s moves an edge into the preset sequence"
      quit
    end

    * run
    let check     = begin - 1e-12
    let stop      = later + settle
    let end_check = stop - 10e-12
    destroy all
    tran 1e-12 $&stop 0 $&max_step
    let runs = runs + 1

    * states before the first edge and at the end
    meas tran q_before_run find v({output}) at=$&check
    meas tran q_end_run find v({output}) at=$&end_check
    if abs(q_before_run - q_start) gt band
      echo "Error: $name at offset $&offset s holds Q at $&q_before_run V before its edges"
      quit
    end
    let ended     = abs(q_end_run - q_target) le band
    let fail_pass = ended

    * delay and stray, only where Q reached its level
    let push_pass = fail_pass
    if has_push
      let push_pass = 0
      if ended
        meas tran run_delay trig v({clock}) val=$&half td=$&watch rise=1 targ v({output}) val=$&half td=$&watch $sense=1
        let delay_value = run_delay
        let push_pass   = (run_delay le push_limit * reference)
        if hold_case
          meas tran t_arrive when v({output})=$&arrival td=$&watch $sense=1
          let deviation = abs(v({output}) - q_target) * (time gt t_arrive)
          let fail_pass = (vecmax(deviation) le band)
        end
      end
    end

    * next offset
    if phase eq 0
      if ended eq 0
        echo "Error: $name reference run at offset $&offset s leaves Q at $&q_end_run V"
        quit
      end
      if delay_value le 0
        echo "Error: $name reference run at offset $&offset s gives delay $&delay_value s"
        quit
      end
      if abs(delay_value - previous) le converged
        let reference = delay_value
        let phase     = 1
        let offset    = bracket_high
      else
        if runs ge 6
          echo "Error: $name reference delay does not settle, $&previous s then $&delay_value s"
          quit
        end
        let previous = delay_value
        let offset   = distance * delay_value
      end
    else
      if phase eq 1
        if push_pass * fail_pass eq 0
          echo "Error: $name fails at the bracket end $&offset s"
          quit
        end
        let phase  = 2
        let offset = bracket_low
      else
        if phase eq 2
          if push_pass + fail_pass gt 0
            echo "Error: $name passes at the bracket end $&offset s"
            quit
          end
          let phase     = 3
          let low_push  = bracket_low
          let low_fail  = bracket_low
          let high_push = bracket_high
          let high_fail = bracket_high
        else
          if push_pass
            if offset lt high_push
              let high_push = offset
            end
          else
            if offset gt low_push
              let low_push = offset
            end
          end
          if fail_pass
            if offset lt high_fail
              let high_fail = offset
            end
          else
            if offset gt low_fail
              let low_fail = offset
            end
          end
        end
        if high_push - low_push gt resolution
          let offset = (low_push + high_push) / 2
        else
          if high_fail - low_fail gt resolution
            let offset = (low_fail + high_fail) / 2
          else
            let finished = 1
          end
        end
      end
    end
  end

  * results of the case
  echo "point $name"
  if has_push
    echo "reference = $&reference"
    echo "$push_key = $&high_push"
    echo "push_out_fails = $&low_push"
  end
  echo "$key = $&high_fail"
  echo "pass_fail_fails = $&low_fail"
  echo "runs = $&runs"
end

echo "done = 1"
.endc
.end
