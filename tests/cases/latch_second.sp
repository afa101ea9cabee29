* latch second simulation, {cell} at {corner}
* ==========================================================================
* One grid point only, GATE slew, D slew and pulse slew 0.3336 ns, all
* with straight full-swing ramps of slew / 0.6 = 0.556 ns, and Q loaded
* with the smallest load of the grid. Delays, offsets and widths lie
* between 50 % crossings, and the output bands are 10 % of vdd. Setup
* push-out passes at 110 % of the D to Q delay taken with D ten delays
* before GATE falls. Offsets open on -1 ns to +1 ns, the GATE pulse on
* 10 ps to 2010 ps, and every search stops at 0.5 ps. Setup and hold
* are searched after a GATE low phase from 1 ns to 3 ns, which either
* holds Q's level before the event (held) or holds the opposite level
* while D moves at 2 ns, so that GATE's opening writes it (written).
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

* GATE and D each sum a base source, which holds the level and any preset
* edges, and one event source that the search moves by its delay.
vgate_base base_gate 0         pwl(0 0 1 0)
vgate      {clock}   base_gate pwl(0 0 1 0)
vdata_base base_data 0         pwl(0 0 1 0)
vdata      {data}    base_data pwl(0 0 1 0)

xdut {ports} {cell}
cload {output} 0 {load}

.control
* ==========================================================================
* Fixed values
* ==========================================================================

let rail         = {vdd}
let gate_slew    = 0.3336e-9
let data_slew    = 0.3336e-9
let pulse_slew   = 0.3336e-9
let ramp         = data_slew / 0.6
let event        = 10e-9
let gate_start   = event - ramp / 2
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

* GATE low phase and D's move of the histories
let low_fall     = 1e-9 - ramp / 2
let low_low      = low_fall + ramp
let low_rise     = 3e-9 - ramp / 2
let low_high     = low_rise + ramp
let move_start   = 2e-9 - ramp / 2
let move_end     = move_start + ramp

* D edges of the open latch, at 2 ns and 6 ns
let open_rise    = 2e-9 - ramp / 2
let open_high    = open_rise + ramp
let open_fall    = 6e-9 - ramp / 2
let open_low     = open_fall + ramp
let open_stop    = 10e-9

echo "gate_slew = $&gate_slew"
echo "data_slew = $&data_slew"
echo "pulse_slew = $&pulse_slew"

* ==========================================================================
* Search state
* ==========================================================================

* Vectors made here live in the const plot and survive destroy all. A
* vector first made after a tran would vanish with its plot.
let has_push     = 0
let stay_case    = 0
let pulse_case   = 0
let direction    = 0
let kind         = 0
let written      = 0
let d_from       = 0
let q_start      = 0
let q_target     = 0
let toward       = 0
let bracket_low  = 0
let bracket_high = 0
let offset       = 0
let data_edge    = 0
let data_start   = 0
let pulse_end    = 0
let rise_time    = 0
let rise_level   = 0
let fall_time    = 0
let fall_level   = 0
let begin        = 0
let move         = 0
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
* D to Q through the open latch
* ==========================================================================

alter @vgate_base[pwl] = [ 0 {vdd} 1 {vdd} ]
alter @vdata_base[pwl] = [ 0 0 $&open_rise 0 $&open_high {vdd} $&open_fall {vdd} $&open_low 0 ]
tran 1e-12 $&open_stop 0 $&max_step

* levels before each D edge and at the end
meas tran q_open_low  find v({output}) at=1.9e-9
meas tran q_open_high find v({output}) at=5.9e-9
meas tran q_open_end  find v({output}) at=9.99e-9
if abs(q_open_low) gt band
  echo "Error: the open latch holds Q at $&q_open_low V before D rises"
  quit
end
if abs(q_open_high - rail) gt band
  echo "Error: the open latch holds Q at $&q_open_high V before D falls"
  quit
end
if abs(q_open_end) gt band
  echo "Error: the open latch leaves Q at $&q_open_end V after D falls"
  quit
end

* delays
meas tran data_cell_rise trig v({data}) val=$&half rise=1 targ v({output}) val=$&half rise=1
meas tran data_cell_fall trig v({data}) val=$&half fall=1 targ v({output}) val=$&half fall=1

echo "point data_q"
echo "data_cell_rise = $&data_cell_rise"
echo "data_cell_fall = $&data_cell_fall"
echo "runs = 1"
destroy all

* ==========================================================================
* Setup, hold and GATE pulse
* ==========================================================================

foreach case 1 2 3 4 5 6 7 8 9 10

  * cases: four constraints after each history, then two GATE pulses
  let kind    = $case
  let written = 0
  set hist    = held
  if kind gt 8
    let kind = kind - 4
  else
    if kind gt 4
      let kind    = kind - 4
      let written = 1
      set hist    = written
    end
  end
  set key      = pass_fail_$hist
  set push_key = push_out_$hist
  let has_push     = 0
  let stay_case    = 0
  let pulse_case   = 0
  let direction    = 0
  let bracket_low  = -1e-9
  let bracket_high = 1e-9
  alter @vgate_base[pwl] = [ 0 {vdd} 1 {vdd} ]
  alter @vgate[pwl]      = [ 0 0 $&ramp -{vdd} ]
  alter @vgate[td]       = gate_start
  alter @vdata_base[pwl] = [ 0 0 1 0 ]
  alter @vdata[pwl]      = [ 0 0 1 0 ]
  alter @vdata[td]       = 0
  if kind eq 1
    set name = setup_rise_$hist
    set sense = rise
    let has_push  = 1
    let direction = -1
    let q_start   = 0
    let q_target  = rail
    alter @vdata[pwl] = [ 0 0 $&ramp {vdd} ]
  end
  if kind eq 2
    set name = setup_fall_$hist
    set sense = fall
    let has_push  = 1
    let direction = -1
    let q_start   = rail
    let q_target  = 0
    alter @vdata_base[pwl] = [ 0 {vdd} 1 {vdd} ]
    alter @vdata[pwl]      = [ 0 0 $&ramp -{vdd} ]
  end
  if kind eq 3
    set name = hold_rise_$hist
    let stay_case = 1
    let direction = 1
    let q_start   = 0
    let q_target  = 0
    alter @vdata[pwl] = [ 0 0 $&ramp {vdd} ]
  end
  if kind eq 4
    set name = hold_fall_$hist
    let stay_case = 1
    let direction = 1
    let q_start   = rail
    let q_target  = rail
    alter @vdata_base[pwl] = [ 0 {vdd} 1 {vdd} ]
    alter @vdata[pwl]      = [ 0 0 $&ramp -{vdd} ]
  end

  * GATE falls at 1 ns with D low, so Q is low when D rises at 2 ns
  if kind eq 5
    set name = gate_high
    set key = capture_one
    let pulse_case   = 1
    let q_start      = 0
    let q_target     = rail
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vgate_base[pwl] = [ 0 {vdd} 0.9n {vdd} 1.1n 0 ]
    alter @vdata_base[pwl] = [ 0 0 1.9n 0 2.1n {vdd} ]
  end

  * GATE falls at 1 ns with D high, so Q is high when D falls at 2 ns
  if kind eq 6
    set name = gate_high_zero
    set key = capture_zero
    let pulse_case   = 1
    let q_start      = rail
    let q_target     = 0
    let bracket_low  = 10e-12
    let bracket_high = 2010e-12
    alter @vgate_base[pwl] = [ 0 {vdd} 0.9n {vdd} 1.1n 0 ]
    alter @vdata_base[pwl] = [ 0 {vdd} 1.9n {vdd} 2.1n 0 ]
  end
  let toward = 1 - 2 * (q_start gt half)

  * history of the setup and hold cases, on the base sources
  if pulse_case eq 0
    alter @vgate_base[pwl] = [ 0 {vdd} $&low_fall {vdd} $&low_low 0 $&low_rise 0 $&low_high {vdd} ]
    if written
      let d_from = rail - q_start
      alter @vdata_base[pwl] = [ 0 $&d_from $&move_start $&d_from $&move_end $&q_start ]
    end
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

    * The GATE pulse keeps its 50 % crossings when it is cut, and carries
    * a spare corner halfway up its first ramp, so that both shapes take
    * four corners.
    if pulse_case
      if offset le 0
        echo "Error: $name asks for a pulse of width $&offset s"
        quit
      end
      let pulse_end = offset + ramp
      if offset gt ramp + flat_least
        let rise_time  = ramp
        let rise_level = rail
        let fall_time  = offset
        let fall_level = rail
      else
        let fall_time  = pulse_end / 2
        let fall_level = rail * pulse_end / (2 * ramp)
        let rise_time  = fall_time / 2
        let rise_level = fall_level / 2
      end
      alter @vgate[pwl] = [ 0 0 $&rise_time $&rise_level $&fall_time $&fall_level $&pulse_end 0 ]
      let begin = gate_start
      let move  = gate_start
      let later = event + offset
    else
      * Both edges start from the same arithmetic, so that at a zero
      * offset their corners coincide exactly. Corners a rounding error
      * apart stop the run with a timestep too small.
      let data_edge  = event + direction * offset
      let data_start = data_edge - ramp / 2
      alter @vdata[td] = data_start
      let begin = gate_start
      if data_start lt begin
        let begin = data_start
      end
      let move  = data_start
      let later = event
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

    * hold keeps Q within its band toward the other rail from the start
    * of the D edge to the end
    if stay_case
      let stray     = (v({output}) - q_start) * toward * (time ge move)
      let fail_pass = ended * (vecmax(stray) le band)
    end

    * push-out delay from D, only where Q reached its new level
    let push_pass = fail_pass
    if has_push
      let push_pass = 0
      if ended
        meas tran run_delay trig v({data}) val=$&half td=$&check $sense=1 targ v({output}) val=$&half td=$&check $sense=1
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
