* setup and hold second simulation, {cell} at {corner}
* ==========================================================================
* One grid point only, clock slew 0.3336 ns and data slew 0.3336 ns, both
* with straight full-swing ramps of slew / 0.6 = 0.556 ns. Offsets
* lie between the 50 % crossings of D and CLK, delays run from the 50 %
* crossing of CLK to that of Q, and the output bands are 10 % of vdd.
* Push-out passes at 110 % of the delay with D ten delays from the clock.
* Every search opens on -1 ns to +1 ns and stops at 0.5 ps.
* ==========================================================================

.lib {model_library} {section}
.include {netlist}
.temp {temp}
* The default chgtol of 1e-14 C exceeds the charge on the cell's internal
* nodes, and left setup several ps apart between 10 ps and 50 ps steps.
.option reltol=1e-4 abstol=1e-13 chgtol=1e-17
.option noinit

* supplies
{supply_sources}

* CLK and D each sum a preset source and one edge source. The preset
* pulse of CLK at 1 ns to 2 ns loads Q with the opposite of the value
* that the edge at 10 ns captures.
vpulse pulse   0     pwl(0 0 0.8979166667n 0 1.1020833333n {vdd} 1.8979166667n {vdd} 2.1020833333n 0)
vclock {clock} pulse pwl(0 0 0.556n {vdd})
vlevel level   0     pwl(0 0 1 0)
vedge  {data}  level pwl(0 0 1 0)
vrst   {clear} 0     pwl(0 0 0.3979166667n 0 0.6020833333n {vdd})

xdut {ports} {cell}
cload {output} 0 {load}

.control
* ==========================================================================
* Fixed values
* ==========================================================================

let rail          = {vdd}
let clock_slew   = 0.3336e-9
let data_slew    = 0.3336e-9
let clock_ramp   = clock_slew / 0.6
let ramp         = data_slew / 0.6
let clock_edge   = 10e-9
let clock_start  = clock_edge - clock_ramp / 2
let watch        = clock_edge - clock_ramp
let check        = clock_start - 1e-12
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
let bracket_low  = -1e-9
let bracket_high = 1e-9

* Both edges start from the same arithmetic, so that at a zero offset their
* corners coincide exactly. Corners a rounding error apart stop the run
* with a timestep too small.
alter @vclock[td] = clock_start

echo "clock_slew = $&clock_slew"
echo "data_slew = $&data_slew"

* ==========================================================================
* Search state
* ==========================================================================

* Vectors made here live in the const plot and survive destroy all. A
* vector first made after a tran would vanish with its plot.
let direction   = 0
let q_start     = 0
let q_target    = 0
let arrival     = 0
let hold_case   = 0
let offset      = 0
let data_edge   = 0
let edge_start  = 0
let later       = 0
let stop        = 0
let end_check   = 0
let ended       = 0
let push_pass   = 0
let fail_pass   = 0
let delay_value = 0
let previous    = 0
let reference   = 0
let phase       = 0
let finished    = 0
let runs        = 0
let low_push    = 0
let high_push   = 0
let low_fail    = 0
let high_fail   = 0

foreach case 1 2 3 4

  * cases
  if $case eq 1
    set name = setup_rise
    set sense = rise
    let direction = -1
    let q_start   = 0
    let q_target  = rail
    let hold_case = 0
    alter @vlevel[pwl] = [ 0 0 1 0 ]
    alter @vedge[pwl]  = [ 0 0 0.556n {vdd} ]
  end
  if $case eq 2
    set name = setup_fall
    set sense = fall
    let direction = -1
    let q_start   = rail
    let q_target  = 0
    let hold_case = 0
    alter @vlevel[pwl] = [ 0 {vdd} 1 {vdd} ]
    alter @vedge[pwl]  = [ 0 0 0.556n -{vdd} ]
  end
  if $case eq 3
    set name = hold_rise
    set sense = fall
    let direction = 1
    let q_start   = rail
    let q_target  = 0
    let hold_case = 1
    alter @vlevel[pwl] = [ 0 {vdd} 2.8979166667n {vdd} 3.1020833333n 0 ]
    alter @vedge[pwl]  = [ 0 0 0.556n {vdd} ]
  end
  if $case eq 4
    set name = hold_fall
    set sense = rise
    let direction = 1
    let q_start   = 0
    let q_target  = rail
    let hold_case = 1
    alter @vlevel[pwl] = [ 0 0 2.8979166667n 0 3.1020833333n {vdd} ]
    alter @vedge[pwl]  = [ 0 0 0.556n -{vdd} ]
  end
  let arrival = q_target + band - 2 * band * (q_target gt half)

  * reference, then both bracket ends, then the bisections
  let phase     = 0
  let finished  = 0
  let runs      = 0
  let previous  = 0
  let reference = 0
  let offset    = first
  while finished eq 0

    * stimulus and run
    let data_edge  = clock_edge + direction * offset
    let edge_start = data_edge - ramp / 2
    if edge_start lt preset_end
      echo "Error: $name at offset $&offset s moves D into the preset sequence"
      quit
    end
    alter @vedge[td] = edge_start
    let later = clock_edge
    if data_edge gt clock_edge
      let later = data_edge
    end
    let stop      = later + settle
    let end_check = stop - 10e-12
    destroy all
    tran 1e-12 $&stop 0 $&max_step
    let runs = runs + 1

    * states before the clock and at the end
    meas tran q_before_run find v({output}) at=$&check
    meas tran q_end_run find v({output}) at=$&end_check
    if abs(q_before_run - q_start) gt band
      echo "Error: $name at offset $&offset s holds Q at $&q_before_run V before the clock"
      quit
    end
    let ended     = abs(q_end_run - q_target) le band
    let push_pass = 0
    let fail_pass = ended

    * delay and stray, only where Q reached its level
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

    * next offset
    if phase eq 0
      if ended eq 0
        echo "Error: $name reference run at offset $&offset s leaves Q at $&q_end_run V"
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
  echo "reference = $&reference"
  echo "push_out = $&high_push"
  echo "push_out_fails = $&low_push"
  echo "pass_fail = $&high_fail"
  echo "pass_fail_fails = $&low_fail"
  echo "runs = $&runs"
end

echo "done = 1"
.endc
.end
