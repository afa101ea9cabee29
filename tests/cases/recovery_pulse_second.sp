* recovery, removal and pulse width second simulation, {cell} at {corner}
* ==========================================================================
* One grid point only, clock slew, RESET_B slew and pulse slew 0.3336 ns,
* all with straight full-swing ramps of slew / 0.6 = 0.556 ns. Offsets and
* widths lie between 50 % crossings, the push-out delay runs from the 50 %
* crossing of CLK to that of Q, and the output bands are 10 % of vdd.
* Push-out passes at 110 % of the delay with RESET_B ten delays ahead of
* the clock. Offsets open on -1 ns to +1 ns, widths on 10 ps to 2010 ps,
* and every search stops at 0.5 ps.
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

* CLK and RESET_B each sum a base source, which holds the level and the
* preset edges, and one event source moved by its delay.
vclock_base base_clock 0          pwl(0 0 1 0)
vclock      {clock}    base_clock pwl(0 0 1 0)
vclear_base base_clear 0          pwl(0 0 1 0)
vclear      {clear}    base_clear pwl(0 0 1 0)
vdata       {data}     0          pwl(0 0 1 0)

xdut {ports} {cell}
cload {output} 0 {load}

.control
* ==========================================================================
* Fixed values
* ==========================================================================

let rail          = {vdd}
let clock_slew   = 0.3336e-9
let clear_slew   = 0.3336e-9
let pulse_slew   = 0.3336e-9
let clock_ramp   = clock_slew / 0.6
let clear_ramp   = clear_slew / 0.6
let pulse_ramp   = pulse_slew / 0.6
let event        = 10e-9
let clock_start  = event - clock_ramp / 2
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
echo "clear_slew = $&clear_slew"
echo "pulse_slew = $&pulse_slew"

* ==========================================================================
* Search state
* ==========================================================================

* Vectors made here live in the const plot and survive destroy all. A
* vector first made after a tran would vanish with its plot.
let has_push     = 0
let pulse_case   = 0
let clock_pulse  = 0
let stay_case    = 0
let lead         = 0
let q_start      = 0
let q_target     = 0
let swing        = 0
let ramp         = 0
let bracket_low  = 0
let bracket_high = 0
let offset       = 0
let clear_edge   = 0
let clear_start  = 0
let pulse_start  = 0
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

* D is high except where a clock pulse captures a zero. There an earlier
* clock pulse loads Q high, and D falls at 3 ns.
foreach case 1 2 3 4 5 6 7

  * cases
  let has_push    = 0
  let pulse_case  = 0
  let clock_pulse = 0
  let stay_case   = 0
  set key = pass_fail
  alter @vclock_base[pwl] = [ 0 0 1 0 ]
  alter @vclock[pwl]      = [ 0 0 1 0 ]
  alter @vclear_base[pwl] = [ 0 0 1 0 ]
  alter @vclear[pwl]      = [ 0 0 1 0 ]
  alter @vdata[pwl]       = [ 0 {vdd} 1 {vdd} ]
  if $case eq 1
    set name = recovery
    let has_push     = 1
    let lead         = 1
    let q_start      = 0
    let q_target     = rail
    let ramp         = clear_ramp
    let bracket_low  = -1e-9
    let bracket_high = 1e-9
  end
  if $case eq 2
    set name = removal
    let stay_case    = 1
    let lead         = -1
    let q_start      = 0
    let q_target     = 0
    let ramp         = clear_ramp
    let bracket_low  = -1e-9
    let bracket_high = 1e-9
  end
  if $case eq 3
    set name = clock_high
    set key = capture_one
    let pulse_case   = 1
    let clock_pulse  = 1
    let q_start      = 0
    let q_target     = rail
    let swing        = rail
    let ramp         = pulse_ramp
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vclear_base[pwl] = [ 0 0 0.3979166667n 0 0.6020833333n {vdd} ]
  end
  if $case eq 4
    set name = clock_low
    set key = capture_one
    let pulse_case   = 1
    let clock_pulse  = 1
    let q_start      = 0
    let q_target     = rail
    let swing        = -rail
    let ramp         = pulse_ramp
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vclock_base[pwl] = [ 0 {vdd} 1 {vdd} ]
    alter @vclear_base[pwl] = [ 0 0 0.3979166667n 0 0.6020833333n {vdd} ]
  end
  if $case eq 5
    set name = clear_low
    let pulse_case   = 1
    let q_start      = rail
    let q_target     = 0
    let swing        = -rail
    let ramp         = pulse_ramp
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vclock_base[pwl] = [ 0 0 0.8979166667n 0 1.1020833333n {vdd} 1.8979166667n {vdd} 2.1020833333n 0 ]
    alter @vclear_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  end
  if $case eq 6
    set name = clock_high_zero
    set key = capture_zero
    let pulse_case   = 1
    let clock_pulse  = 1
    let q_start      = rail
    let q_target     = 0
    let swing        = rail
    let ramp         = pulse_ramp
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vclock_base[pwl] = [ 0 0 0.8979166667n 0 1.1020833333n {vdd} 1.8979166667n {vdd} 2.1020833333n 0 ]
    alter @vclear_base[pwl] = [ 0 0 0.3979166667n 0 0.6020833333n {vdd} ]
    alter @vdata[pwl]       = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
  end
  if $case eq 7
    set name = clock_low_zero
    set key = capture_zero
    let pulse_case   = 1
    let clock_pulse  = 1
    let q_start      = rail
    let q_target     = 0
    let swing        = -rail
    let ramp         = pulse_ramp
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vclock_base[pwl] = [ 0 {vdd} 0.8979166667n {vdd} 1.1020833333n 0 1.8979166667n 0 2.1020833333n {vdd} ]
    alter @vclear_base[pwl] = [ 0 0 0.3979166667n 0 0.6020833333n {vdd} ]
    alter @vdata[pwl]       = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
  end

  * Recovery and removal move one rising edge of RESET_B against a fixed
  * clock edge. Both edges start from the same arithmetic, so that at a
  * zero offset their corners coincide exactly, because corners a
  * rounding error apart stop the run with a timestep too small.
  if pulse_case eq 0
    alter @vclock[pwl] = [ 0 0 $&clock_ramp {vdd} ]
    alter @vclock[td]  = clock_start
    alter @vclear[pwl] = [ 0 0 $&clear_ramp {vdd} ]
  end

  * reference, then both bracket ends, then the bisections
  let phase     = 1
  if has_push
    let phase   = 0
  end
  let finished  = 0
  let runs      = 0
  let previous  = 0
  let reference = 0
  let offset    = bracket_high
  if has_push
    let offset  = first
  end
  while finished eq 0

    * event edges
    if pulse_case
      let pulse_start = event - ramp / 2
      let pulse_end   = offset + ramp
      let later       = event + offset
      let begin       = pulse_start
      if offset le 0
        echo "Error: $name asks for a pulse of width $&offset s"
        quit
      end

      * A pulse no wider than its ramps is cut where they meet, keeping
      * its 50 % crossings. The cut pulse carries a spare corner halfway
      * up its first ramp, so that both shapes take four corners.
      if offset gt ramp + flat_least
        let rise_time  = ramp
        let rise_level = swing
        let fall_time  = offset
        let fall_level = swing
      else
        let fall_time  = pulse_end / 2
        let fall_level = swing * pulse_end / (2 * ramp)
        let rise_time  = fall_time / 2
        let rise_level = fall_level / 2
      end
      if clock_pulse
        alter @vclock[pwl] = [ 0 0 $&rise_time $&rise_level $&fall_time $&fall_level $&pulse_end 0 ]
        alter @vclock[td]  = pulse_start
      else
        alter @vclear[pwl] = [ 0 0 $&rise_time $&rise_level $&fall_time $&fall_level $&pulse_end 0 ]
        alter @vclear[td]  = pulse_start
      end
    else
      let clear_edge  = event - lead * offset
      let clear_start = clear_edge - ramp / 2
      alter @vclear[td] = clear_start
      let later = event
      if clear_edge gt event
        let later = clear_edge
      end
      let begin = clock_start
      if clear_start lt begin
        let begin = clear_start
      end
    end
    if begin lt preset_end
      echo "Error: $name at offset $&offset s moves an event edge into the preset sequence"
      quit
    end

    * run
    let check     = begin - 1e-12
    let stop      = later + settle
    let end_check = stop - 10e-12
    destroy all
    tran 1e-12 $&stop 0 $&max_step
    let runs = runs + 1

    * states before the event and at the end
    meas tran q_before_run find v({output}) at=$&check
    meas tran q_end_run find v({output}) at=$&end_check
    if abs(q_before_run - q_start) gt band
      echo "Error: $name at offset $&offset s holds Q at $&q_before_run V before the event"
      quit
    end
    let ended     = abs(q_end_run - q_target) le band
    let fail_pass = ended

    * removal holds Q in its band from the check to the end
    if stay_case
      let stray     = abs(v({output}) - q_target) * (time ge check)
      let fail_pass = ended * (vecmax(stray) le band)
    end

    * push-out delay, only where Q reached its level
    let push_pass = fail_pass
    if has_push
      let push_pass = 0
      if ended
        meas tran run_delay trig v({clock}) val=$&half td=$&check rise=1 targ v({output}) val=$&half td=$&check rise=1
        let delay_value = run_delay
        let push_pass   = (run_delay le push_limit * reference)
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
    echo "push_out = $&high_push"
    echo "push_out_fails = $&low_push"
  end
  echo "$key = $&high_fail"
  echo "pass_fail_fails = $&low_fail"
  echo "runs = $&runs"
end

echo "done = 1"
.endc
.end
