# ==========================================================================
# montecarlo.tcl  Path decks and path Monte Carlo
# ==========================================================================

namespace eval ::imarga::montecarlo {
    # Samples of every path run
    variable samples 200

    # Internal nets are timed where they cross half of vdd, and a net must
    # lie within this share of vdd of its rail before the edge and at the
    # end of every transient.
    variable net_threshold   0.5
    variable level_tolerance 0.1

    # Time before the ramp starts, and the time after it ends that the
    # transient runs on: the corner's constraint settle time.
    variable lead 100e-12
}

# ==========================================================================
# Path jobs of a cell
# ==========================================================================

# Every path run of a cell: one clock path, and one data path per data
# pin of a hold arc and per data edge. Each names its pin, edge, slews
# and the pin levels of the state under test.
proc ::imarga::montecarlo::jobs {context} {
    set cell [dict get $context cell_data]
    set arcs [::imarga::trace::hold_arcs [dict get $cell template]]
    set jobs {}
    set clock_slews {}
    set clock_state {}
    dict for {arc definition} $arcs {
        lassign [::imarga::kit::constraint_slews $context $arc] related constrained
        foreach slew $related {
            if {$slew ni $clock_slews} {
                lappend clock_slews $slew
            }
        }
        set pin [dict get $cell [dict get $definition pin]]
        set related_edge [dict get $definition related_edge]
        foreach table [dict get $definition tables] {
            set edge [dict get {rise_constraint rise fall_constraint fall} $table]
            set state [::imarga::montecarlo::state $cell $definition $edge]
            if {$clock_state eq ""} {
                set clock_state $state
                set clock_edge $related_edge
            }
            dict set jobs montecarlo_${pin}_$edge [dict create kind data pin $pin edge $edge \
                arc $arc slews $constrained state $state]
        }
    }
    if {[dict size $jobs] == 0} {
        ::imarga::fail $context "[dict get $context cell] has no hold arc"
    }
    set clock [dict create kind clock pin [dict get $cell clock] edge $clock_edge arc - \
        slews [lsort -real $clock_slews] state $clock_state]
    return [dict merge [dict create montecarlo_clock $clock] $jobs]
}

# Pin levels before the edge of one data path: the clock where the
# clocked devices are open (low before a rising capture, high before a
# falling one), the data pin before its edge, the arc's when condition
# or, for an arc written without one, the path state it names, an
# active-low clear released, and any other data pin low.
proc ::imarga::montecarlo::state {cell definition edge} {
    set state {}
    set clock_level [expr {[dict get $definition related_edge] eq "rise" ? 0 : 1}]
    dict set state [dict get $cell clock] $clock_level
    foreach role {data scan_data scan_enable} {
        if {[dict exists $cell $role]} {
            dict set state [dict get $cell $role] 0
        }
    }
    if {[dict exists $cell clear]} {
        dict set state [dict get $cell clear] 1
    }
    foreach key {when path_state} {
        if {[dict exists $definition $key]} {
            dict for {role level} [dict get $definition $key] {
                dict set state [dict get $cell $role] $level
            }
        }
    }
    dict set state [dict get $cell [dict get $definition pin]] [expr {$edge eq "rise" ? 0 : 1}]
    return $state
}

# ==========================================================================
# Path deck
# ==========================================================================

# The parts of a path deck from the cell netlist. Path devices are copied
# as they stand. A device whose gate is a path net and that is no path
# device is a load: its source and drain go to its bulk rail. A device on
# the channel of a path net, or of a node between path devices, is a side
# device with its gate held at its level before the edge. A side device
# that is off has its far side on its bulk rail. One that is on brings its
# far node into the deck with the devices on that node, until every branch
# ends in a device that is off, because a rail behind an on device would
# fight the path. A capacitor that touches a signal net of the deck is
# kept, with any net outside the deck on ground. Supplies maps each rail
# to vdd or 0, and levels each net outside the path to 0 or 1.
proc ::imarga::montecarlo::deck_parts {netlist supplies path_nets path_devices pin levels} {
    set cell [dict get $netlist cell]
    set devices [dict get $netlist devices]
    foreach name $path_devices {
        if {![dict exists $devices $name]} {
            error "imarga: $cell: path device $name is not in the netlist"
        }
    }
    if {$pin ni $path_nets} {
        error "imarga: $cell: the driven pin $pin is not a net of the path"
    }

    # signal nets: the path's nets and every non-rail channel net of its
    # devices
    set signals $path_nets
    foreach name $path_devices {
        foreach terminal {drain source} {
            set net [dict get $devices $name $terminal]
            if {![dict exists $supplies $net] && $net ni $signals} {
                lappend signals $net
            }
        }
    }

    set loads {}
    dict for {name device} $devices {
        if {$name ni $path_devices && [dict get $device gate] in $path_nets} {
            lappend loads $name
        }
    }

    # side devices, grown across every side device that is on
    set held {}
    set sides {}
    set pending $signals
    set reached $signals
    while {[llength $pending] > 0} {
        set pending [lassign $pending net]
        dict for {name device} $devices {
            if {$name in $path_devices || $name in $loads || $name in $sides
                || ($net ne [dict get $device drain] && $net ne [dict get $device source])} {
                continue
            }
            lappend sides $name
            set gate [dict get $device gate]
            set level [::imarga::montecarlo::held_level $cell $levels $name $gate $supplies]
            if {![dict exists $supplies $gate]} {
                dict set held $gate $level
            }
            set rail [::imarga::montecarlo::bulk_level $cell $supplies $name $device]
            if {$level != ($rail eq "vdd" ? 1 : 0)} {
                foreach terminal {drain source} {
                    set far [dict get $device $terminal]
                    if {$far eq $net || $far in $reached} {
                        continue
                    }
                    if {[dict exists $supplies $far]} {
                        error "imarga: $cell: side device $name is on with $gate at $level and\
                            ties $net to $far"
                    }
                    lappend reached $far
                    lappend pending $far
                }
            }
        }
    }
    foreach name $path_devices {
        set gate [dict get $devices $name gate]
        if {$gate ni $path_nets && ![dict exists $supplies $gate]} {
            dict set held $gate [::imarga::montecarlo::held_level $cell $levels $name $gate $supplies]
        }
    }

    set device_lines [lmap name [lsort -dictionary $path_devices] {
        ::imarga::montecarlo::device_line $name [dict get $devices $name]
    }]
    set load_lines [lmap name [lsort -dictionary $loads] {
        set device [dict get $devices $name]
        ::imarga::montecarlo::bulk_level $cell $supplies $name $device
        set bulk [dict get $device bulk]
        dict set device drain $bulk
        dict set device source $bulk
        ::imarga::montecarlo::device_line $name $device
    }]
    set side_lines [lmap name [lsort -dictionary $sides] {
        set device [dict get $devices $name]
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net ni $reached && ![dict exists $supplies $net]} {
                dict set device $terminal [dict get $device bulk]
            }
        }
        ::imarga::montecarlo::device_line $name $device
    }]

    set kept [concat $reached [dict keys $held] [dict keys $supplies]]
    set capacitor_lines {}
    foreach name [lsort -dictionary [dict keys [dict get $netlist capacitors]]] {
        lassign [dict get $netlist capacitors $name] first second value
        if {$first ni $reached && $second ni $reached} {
            continue
        }
        set first [expr {$first in $kept ? $first : 0}]
        set second [expr {$second in $kept ? $second : 0}]
        if {$first eq $second} {
            continue
        }
        lappend capacitor_lines "$name $first $second $value"
    }

    return [dict create devices $device_lines loads $load_lines sides $side_lines \
        held $held capacitors $capacitor_lines signals $reached \
        load_names [lsort -dictionary $loads] side_names [lsort -dictionary $sides]]
}

# The level at which a gate outside the path is held: 1 or 0 for a
# supply, else its level before the edge.
proc ::imarga::montecarlo::held_level {cell levels name gate supplies} {
    if {[dict exists $supplies $gate]} {
        return [expr {[dict get $supplies $gate] eq "vdd" ? 1 : 0}]
    }
    if {![dict exists $levels $gate]} {
        error "imarga: $cell: no level for $gate, the gate of $name, which the path does not drive"
    }
    set level [dict get $levels $gate]
    if {$level ni {0 1}} {
        error "imarga: $cell: level '$level' of $gate is not 0 or 1"
    }
    return $level
}

proc ::imarga::montecarlo::bulk_level {cell supplies name device} {
    set bulk [dict get $device bulk]
    if {![dict exists $supplies $bulk]} {
        error "imarga: $cell: the bulk of $name is $bulk, not a supply"
    }
    return [dict get $supplies $bulk]
}

proc ::imarga::montecarlo::device_line {name device} {
    return [join [concat [list $name] [lmap key {drain gate source bulk model} {dict get $device $key}] \
        [dict get $device parameters]]]
}

# The expanded path deck of one job. Levels are those of the cell before
# the edge.
proc ::imarga::montecarlo::deck {context trace job levels {section ""}} {
    set path [dict get $trace paths [::imarga::montecarlo::traced_pin $context $trace $job]]
    set pin [dict get $job pin]
    if {[dict get $job kind] eq "clock"} {
        set nets [dict get $path clock]
        set devices [dict get $path clock_devices]
    } else {
        set nets [dict get $path data]
        set devices [dict get $path data_devices]
    }
    set netlist [::imarga::within_job $context {
        ::imarga::netlist::read [::imarga::kit::netlist $context] [dict get $context cell]
    }]
    set supplies [dict get $context kit_data supplies]
    set parts [::imarga::within_job $context {
        ::imarga::montecarlo::deck_parts $netlist $supplies $nets $devices $pin $levels
    }]
    set vdd [dict get $context vdd]
    set held [lmap {net level} [dict get $parts held] {
        format "vheld_%s %s 0 %s" $net $net [expr {$level ? $vdd : 0}]
    }]
    if {$section eq ""} {
        set section [::imarga::montecarlo::mismatch_section $context]
    }
    set values [dict create \
        cell           [dict get $context cell] \
        corner         [dict get $context corner] \
        pin            $pin \
        edge           [dict get $job edge] \
        model_library  [::imarga::kit::model_library $context] \
        section        $section \
        temp           [dict get $context temp] \
        supply_sources [::imarga::deck::supply_sources $context] \
        before         [expr {[dict get $job state $pin] ? $vdd : 0}] \
        held           [join $held \n] \
        devices        [join [dict get $parts devices] \n] \
        loads          [join [dict get $parts loads] \n] \
        sides          [join [dict get $parts sides] \n] \
        capacitors     [join [dict get $parts capacitors] \n]]
    set end [lindex $nets end]
    if {[dict get $job kind] eq "clock"} {
        set end [dict get $path clock_end]
    }
    return [dict create deck [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::deck::template path_[dict get $job kind]] $values
    }] nets [::imarga::montecarlo::swinging $netlist $supplies $devices $nets $end] \
        untimed [::imarga::montecarlo::untimed $netlist $supplies $devices $nets $end] \
        end $end parts $parts section $section]
}

# The nets of a path that are timed: the pin, every net that path devices
# of both kinds (bulk on vdd and on ground) drive, and the path's end.
# A node that only one kind drives, between a data device and a clocked
# device of a clocked inverter, swings short of one rail and may never
# cross half of vdd, so it is not timed.
proc ::imarga::montecarlo::swinging {netlist supplies devices nets end} {
    set timed [list [lindex $nets 0]]
    foreach net [lrange $nets 1 end] {
        if {$net eq $end || [::imarga::montecarlo::full_swing $netlist $supplies $devices $net]} {
            lappend timed $net
        }
    }
    if {$end ni $timed} {
        lappend timed $end
    }
    return $timed
}

proc ::imarga::montecarlo::untimed {netlist supplies devices nets end} {
    set timed [::imarga::montecarlo::swinging $netlist $supplies $devices $nets $end]
    return [lmap net $nets {expr {$net in $timed ? [continue] : $net}}]
}

proc ::imarga::montecarlo::full_swing {netlist supplies devices net} {
    set kinds {}
    foreach name $devices {
        set device [dict get $netlist devices $name]
        if {$net in [list [dict get $device drain] [dict get $device source]]} {
            set bulk [dict get $device bulk]
            if {[dict exists $supplies $bulk] && [dict get $supplies $bulk] ni $kinds} {
                lappend kinds [dict get $supplies $bulk]
            }
        }
    }
    return [expr {[llength $kinds] == 2}]
}

# The data pin whose trace a job reads. Every data path of a cell must
# share its clocked devices, so the clock path is read from the first.
proc ::imarga::montecarlo::traced_pin {context trace job} {
    set paths [dict get $trace paths]
    if {[dict get $job kind] eq "data"} {
        if {![dict exists $paths [dict get $job pin]]} {
            ::imarga::fail $context "the trace has no data path of [dict get $job pin]"
        }
        return [dict get $job pin]
    }
    set first [lindex [dict keys $paths] 0]
    dict for {pin path} $paths {
        if {[dict get $path clock] ne [dict get $paths $first clock]} {
            ::imarga::fail $context "the data paths of $first and $pin have different clock paths\
                ([dict get $paths $first clock] and [dict get $path clock])"
        }
    }
    return $first
}

proc ::imarga::montecarlo::mismatch_section {context} {
    set process [dict get $context corner_data process]
    if {![dict exists $context kit_data mismatch] || ![dict exists $context kit_data mismatch $process]} {
        ::imarga::fail $context "kit [dict get $context kit] has no mismatch section for process $process"
    }
    return [dict get $context kit_data mismatch $process]
}

# ==========================================================================
# Levels before the edge
# ==========================================================================

# One operating point of the whole cell at the job's pin levels, in the
# corner's plain section. Returns 0 or 1 for every net asked for, or its
# voltage where it lies between the rails, as a node inside a stack can.
proc ::imarga::montecarlo::levels {context job nets} {
    variable level_tolerance
    set cell [dict get $context cell]
    set netlist [::imarga::kit::netlist $context]
    set ports [::imarga::netlist::ports $netlist $cell]
    set vdd [dict get $context vdd]
    set pins {}
    dict for {pin level} [dict get $job state] {
        lappend pins [format "vpin_%s %s 0 %s" $pin $pin [expr {$level ? $vdd : 0}]]
    }
    set report {}
    set index 0
    foreach net $nets {
        incr index
        set node [expr {$net in $ports ? $net : "xdut.$net"}]
        lappend report "let level_$index = v($node)" "echo \"level_$index = \$&level_$index\""
    }
    set deck [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::deck::template path_levels] [dict create \
            cell           $cell \
            corner         [dict get $context corner] \
            model_library  [::imarga::kit::model_library $context] \
            section        [dict get $context section] \
            netlist        $netlist \
            temp           [dict get $context temp] \
            supply_sources [::imarga::deck::supply_sources $context] \
            pins           [join $pins \n] \
            ports          $ports \
            report         [join $report \n]]
    }]
    set folder [file join [::imarga::measure::run_folder $context] levels]
    set results [::imarga::ngspice::run $context $folder $deck]
    set levels {}
    set index 0
    foreach net $nets {
        incr index
        if {![dict exists $results globals level_$index]} {
            ::imarga::fail $context "the operating point gives no level of $net"
        }
        set value [dict get $results globals level_$index]
        if {abs($value) <= $level_tolerance * $vdd} {
            dict set levels $net 0
        } elseif {abs($value - $vdd) <= $level_tolerance * $vdd} {
            dict set levels $net 1
        } else {
            dict set levels $net "$value V"
        }
    }
    return $levels
}

# ==========================================================================
# Statistics
# ==========================================================================

# Sample count, mean and standard deviation (n - 1 in the denominator).
proc ::imarga::montecarlo::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "imarga: a spread needs at least two samples, not $count"
    }
    foreach value $values {
        if {![::imarga::is_number $value]} {
            error "imarga: sample value '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create samples $count mean $mean std [expr {sqrt($sum / ($count - 1))}]]
}

# Commands that draw a sample's mismatch. mc_source sources the deck
# again as a new circuit and keeps the old one, about 3 MB of sky130A
# models a sample, so every sample after the first removes the circuit of
# the one before. The first sample seeds the generator, so that the draws
# repeat.
proc ::imarga::montecarlo::draw_commands {sample seed} {
    if {$sample == 1} {
        return [list "setseed $seed" mc_source]
    }
    return [list remcirc mc_source]
}

# A fixed seed from the job's name, never from the commit or the clock.
# ngspice ignores a seed of 2^31 or more with a warning.
proc ::imarga::montecarlo::seed {name} {
    return [expr {([zlib crc32 $name] & 0x7fffffff) % 2147483646 + 1}]
}

# ==========================================================================
# Path run
# ==========================================================================

# Every net of the cell that is no rail, for the operating point.
proc ::imarga::montecarlo::cell_nets {context} {
    set netlist [::imarga::within_job $context {
        ::imarga::netlist::read [::imarga::kit::netlist $context] [dict get $context cell]
    }]
    set supplies [dict get $context kit_data supplies]
    set nets {}
    dict for {name device} [dict get $netlist devices] {
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {![dict exists $supplies $net] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [lsort -dictionary $nets]
}

# Commands of one transient at one slew: the ramp, the run, and per net
# of the path its delay from the pin and its level before the edge and at
# the end.
proc ::imarga::montecarlo::slew_commands {timing pin edge nets before slew} {
    variable net_threshold
    set vdd [dict get $timing vdd]
    set ramp [expr {$slew * [dict get $timing time] * [dict get $timing ramp_per_slew]}]
    set start [dict get $timing lead]
    set stop [expr {$start + $ramp + [dict get $timing settle]}]
    set low [expr {$edge eq "rise" ? 0 : $vdd}]
    set high [expr {$edge eq "rise" ? $vdd : 0}]
    set points [list 0 $low $start $low [expr {$start + $ramp}] $high $stop $high]
    set commands [list "destroy all" \
        "alter @vpin\[pwl\] = \[ [join [lmap value $points {format %.9e $value}]] \]"]
    lappend commands [format "tran %s %.9e 0 %s" [dict get $timing print_step] \
        [expr {$stop + [dict get $timing print_step]}] [dict get $timing max_step]]
    set trigger [expr {[dict get $timing input_$edge] * $vdd}]
    set index 0
    foreach net $nets {
        incr index
        if {$net eq $pin} {
            continue
        }
        set sense [expr {[dict get $before $net] > $vdd / 2.0 ? "fall" : "rise"}]
        lappend commands [format "meas tran delay_%d trig v(%s) val=%.6g td=0 %s=1 targ v(%s) val=%.6g td=%.9e %s=1" \
            $index $pin $trigger $edge $net [expr {$net_threshold * $vdd}] $start $sense]
        lappend commands [format "meas tran before_%d find v(%s) at=%.9e" $index $net $start]
        lappend commands [format "meas tran end_%d find v(%s) at=%.9e" $index $net $stop]
        foreach name {delay before end} {
            lappend commands "echo \"${name}_$index = \$&${name}_$index\""
        }
    }
    return $commands
}

# Delays of one transient by net, in seconds.
proc ::imarga::montecarlo::slew_delays {timing pin nets before values where} {
    set delays {}
    set index 0
    foreach net $nets {
        incr index
        if {$net eq $pin} {
            continue
        }
        dict set delays $net [::imarga::montecarlo::judge $timing $net [dict get $before $net] \
            $values $index $where]
    }
    return $delays
}

# The delay to one net, which must start within a tenth of vdd of its
# voltage before the edge and end within a tenth of vdd of the other rail.
# On a slow ramp a stage can switch before the pin reaches its threshold,
# so a delay may be negative. The net's crossing is searched from the
# start of the ramp, so it can never precede the edge.
proc ::imarga::montecarlo::judge {timing net start values index where} {
    variable level_tolerance
    set vdd [dict get $timing vdd]
    set band [expr {$level_tolerance * $vdd}]
    foreach name {delay before end} {
        if {![dict exists $values ${name}_$index]} {
            error "imarga: $where: no $name value of $net"
        }
    }
    set rail [expr {$start > $vdd / 2.0 ? 0 : $vdd}]
    if {abs([dict get $values before_$index] - $start) > $band
        || abs([dict get $values end_$index] - $rail) > $band} {
        error "imarga: $where: $net went from [dict get $values before_$index] V to\
            [dict get $values end_$index] V, not from $start V to $rail V"
    }
    return [dict get $values delay_$index]
}

# Voltage of every path net before the edge, from the operating point's
# levels. A net inside a stack may sit short of its rail (a p-channel
# pass device holds a low node at its threshold), but one near half of
# vdd has no side from which to switch.
proc ::imarga::montecarlo::starts {context levels nets} {
    set vdd [dict get $context vdd]
    set starts {}
    foreach net $nets {
        set level [dict get $levels $net]
        if {$level in {0 1}} {
            dict set starts $net [expr {$level * $vdd}]
            continue
        }
        set voltage [lindex $level 0]
        if {abs($voltage - $vdd / 2.0) < 0.1 * $vdd} {
            ::imarga::fail $context "path net $net lies at $voltage V before the edge, near half of vdd"
        }
        dict set starts $net $voltage
    }
    return $starts
}

# One path run: N samples in one session, each drawn with mc_source under
# the job's seed and looping every slew of the job's axis. Returns per
# slew the path delay's sample count, mean and standard deviation, the
# same per net, and every sample's path delay, in the library's time
# unit, with the time spent in each part of the session.
proc ::imarga::montecarlo::stage {context name {samples ""}} {
    if {$samples eq ""} {
        set samples $::imarga::montecarlo::samples
    }
    set jobs [::imarga::montecarlo::jobs $context]
    if {![dict exists $jobs $name]} {
        ::imarga::fail $context "no path run '$name' (runs: [dict keys $jobs])"
    }
    set job [dict get $jobs $name]
    set timing [::imarga::montecarlo::timing $context]
    set time [dict get $timing time]

    set start [clock milliseconds]
    set trace [::imarga::trace::cell $context]
    set levels [::imarga::montecarlo::levels $context $job [::imarga::montecarlo::cell_nets $context]]
    set built [::imarga::montecarlo::deck $context $trace $job $levels]
    set nets [dict get $built nets]
    set pin [dict get $job pin]
    set starts [::imarga::montecarlo::starts $context $levels $nets]
    set end [dict get $built end]
    set levels_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set seed [::imarga::montecarlo::seed \
        "[dict get $context kit]/[dict get $context corner]/[dict get $context cell]/$name"]
    set slews [dict get $job slews]
    set delays {}
    set session [::imarga::montecarlo::sampled $context [dict get $built deck] $samples $seed {
        foreach slew $slews {
            set where "sample $sample, slew $slew"
            set values [::imarga::montecarlo::within_sample $context $sample $slew {
                ::imarga::session::send $handle [::imarga::montecarlo::slew_commands \
                    $timing $pin [dict get $job edge] $nets $starts $slew]
            }]
            set measured [::imarga::montecarlo::within_sample $context $sample $slew {
                ::imarga::montecarlo::slew_delays $timing $pin $nets $starts $values $where
            }]
            dict for {net delay} $measured {
                set list [expr {[dict exists $delays $slew $net] ? [dict get $delays $slew $net] : {}}]
                dict set delays $slew $net [lappend list [expr {$delay / $time}]]
            }
        }
    }]

    set spreads {}
    set by_net {}
    foreach slew $slews {
        set values [dict get $delays $slew $end]
        dict set spreads $slew [::imarga::montecarlo::statistics $values]
        dict set spreads $slew values $values
        foreach net [lrange $nets 1 end] {
            dict set by_net $net $slew [dict remove [::imarga::montecarlo::statistics \
                [dict get $delays $slew $net]] samples]
        }
    }
    return [dict create path $name kind [dict get $job kind] pin $pin edge [dict get $job edge] \
        arc [dict get $job arc] nets $nets untimed [dict get $built untimed] end $end \
        section [dict get $built section] seed $seed \
        samples $samples time $time slews $slews state [dict get $job state] \
        loads [dict get $built parts load_names] sides [dict get $built parts side_names] \
        held [dict get $built parts held] \
        spreads $spreads nets_spread $by_net sessions 2 draws $samples \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}] levels_seconds $levels_seconds \
        {*}$session]
}

# Values that every transient of a path run needs, in seconds and volts.
proc ::imarga::montecarlo::timing {context} {
    set header [::imarga::measure::header $context]
    return [dict create \
        vdd           [dict get $context vdd] \
        time          [dict get [::imarga::header::units $header] time] \
        ramp_per_slew [::imarga::header::ramp_per_slew $header] \
        input_rise    [expr {[dict get $header input_threshold_pct_rise] / 100.0}] \
        input_fall    [expr {[dict get $header input_threshold_pct_fall] / 100.0}] \
        lead          $::imarga::montecarlo::lead \
        settle        [dict get $context corner_data constraint_settle] \
        print_step    [dict get $context kit_data print_step] \
        max_step      [dict get $context kit_data max_step]]
}

# One session of a deck in the run folder, which draws the mismatch of
# every sample and then runs the body in the caller's frame with handle
# and sample set. Returns the time spent opening the session (the model
# load), drawing and running the body, and the count of transients.
proc ::imarga::montecarlo::sampled {context deck samples seed body} {
    upvar 1 handle handle sample sample
    set opened [clock milliseconds]
    set handle [::imarga::session::open $context [::imarga::measure::run_folder $context] $deck]
    set draw_seconds 0.0
    set transient_seconds 0.0
    try {
        set open_seconds [expr {([clock milliseconds] - $opened) / 1000.0}]
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set moment [clock milliseconds]
            ::imarga::montecarlo::within_sample $context $sample - {
                ::imarga::session::send $handle [::imarga::montecarlo::draw_commands $sample $seed]
            }
            set draw_seconds [expr {$draw_seconds + ([clock milliseconds] - $moment) / 1000.0}]
            set moment [clock milliseconds]
            uplevel 1 $body
            set transient_seconds [expr {$transient_seconds + ([clock milliseconds] - $moment) / 1000.0}]
        }
        set transients [::imarga::session::transients $handle]
    } finally {
        ::imarga::session::close $handle
    }
    return [dict create transients $transients open_seconds $open_seconds \
        draw_seconds $draw_seconds transient_seconds $transient_seconds]
}

# Any stop inside a sample names the sample and the slew.
proc ::imarga::montecarlo::within_sample {context sample slew script} {
    if {[catch {uplevel 1 $script} result options]} {
        set message [regsub {^imarga: ([^:]*: )?} $result ""]
        if {[dict get $options -errorcode] eq "IMARGA"} {
            set message [regsub {^imarga: \S+ \S+ \S+: } $result ""]
        }
        ::imarga::fail $context "sample $sample, slew $slew: $message"
    }
    return $result
}

# ==========================================================================
# Report
# ==========================================================================

# The spread of the path delay per slew, in picoseconds. Results are in
# the library's time unit, which they name.
proc ::imarga::montecarlo::table {results} {
    set scale [expr {[dict get $results time] / 1e-12}]
    set lines [list "[dict get $results path]: [dict get $results kind] path of\
        [dict get $results pin] [dict get $results edge], [join [dict get $results nets] " -> "],\
        section [dict get $results section], seed [dict get $results seed]" \
        [format "%-8s %8s %10s %9s" slew samples "mean (ps)" "std (ps)"]]
    dict for {slew spread} [dict get $results spreads] {
        lappend lines [format "%-8s %8d %10.2f %9.3f" $slew [dict get $spread samples] \
            [expr {[dict get $spread mean] * $scale}] [expr {[dict get $spread std] * $scale}]]
    }
    return [join $lines \n]
}

# ==========================================================================
# Spread inside the whole cell
# ==========================================================================

# The second simulation of the path spread: the whole cell in the mismatch
# section at one point of a hold arc's table, where each traced net is
# timed in every sample. The data edge runs first while the clocked
# devices are open, then the capturing clock edge.
proc ::imarga::montecarlo::spread_stage {context data_name related constrained {samples ""}} {
    if {$samples eq ""} {
        set samples $::imarga::montecarlo::samples
    }
    set jobs [::imarga::montecarlo::jobs $context]
    foreach name [list montecarlo_clock $data_name] {
        if {![dict exists $jobs $name]} {
            ::imarga::fail $context "no path run '$name' (runs: [dict keys $jobs])"
        }
    }
    set data_job [dict get $jobs $data_name]
    set clock_job [dict get $jobs montecarlo_clock]
    if {[dict get $data_job kind] ne "data"} {
        ::imarga::fail $context "$data_name is not a data path"
    }
    foreach {slew job axis} [list $related $clock_job related $constrained $data_job constrained] {
        if {$slew ni [dict get $job slews]} {
            ::imarga::fail $context "$axis slew $slew is not a slew of the path run ([dict get $job slews])"
        }
    }
    set timing [::imarga::montecarlo::timing $context]
    set time [dict get $timing time]
    set vdd [dict get $context vdd]

    set start [clock milliseconds]
    set trace [::imarga::trace::cell $context]
    set cell_nets [::imarga::montecarlo::cell_nets $context]
    set data_path [dict get $trace paths [dict get $data_job pin]]
    set clock_path [dict get $trace paths [::imarga::montecarlo::traced_pin $context $trace $clock_job]]
    set netlist [::imarga::within_job $context {
        ::imarga::netlist::read [::imarga::kit::netlist $context] [dict get $context cell]
    }]
    set supplies [dict get $context kit_data supplies]
    set data_nets [::imarga::montecarlo::swinging $netlist $supplies [dict get $data_path data_devices] \
        [dict get $data_path data] [dict get $data_path intersection]]
    set clock_nets [::imarga::montecarlo::swinging $netlist $supplies [dict get $clock_path clock_devices] \
        [dict get $clock_path clock] [dict get $clock_path clock_end]]
    set data_levels [::imarga::montecarlo::levels $context $data_job $data_nets]
    set clock_levels [::imarga::montecarlo::levels $context $clock_job $clock_nets]
    set data_starts [::imarga::montecarlo::starts $context $data_levels $data_nets]
    set clock_starts [::imarga::montecarlo::starts $context $clock_levels $clock_nets]

    # Stimulus: the data edge, then the clock edge once the data has
    # settled. Every other pin stays at its level in the data path's state.
    set data_pin [dict get $data_job pin]
    set clock_pin [dict get $clock_job pin]
    set data_ramp [expr {$constrained * $time * [dict get $timing ramp_per_slew]}]
    set clock_ramp [expr {$related * $time * [dict get $timing ramp_per_slew]}]
    set data_start [dict get $timing lead]
    set clock_start [expr {$data_start + $data_ramp + [dict get $timing settle]}]
    set stop [expr {$clock_start + $clock_ramp + [dict get $timing settle]}]
    set state [dict get $data_job state]
    if {[dict get $state $clock_pin] != [dict get $clock_job state $clock_pin]} {
        ::imarga::fail $context "the data path's state has $clock_pin at [dict get $state $clock_pin],\
            not before its [dict get $clock_job edge] edge"
    }
    set pins {}
    dict for {pin level} $state {
        lappend pins [format "vpin_%s %s 0 %s" $pin $pin [expr {$level ? $vdd : 0}]]
    }
    set output [dict get $context cell_data output]
    set units [::imarga::header::units [::imarga::measure::header $context]]
    set netlist [::imarga::kit::netlist $context]
    set deck [::imarga::within_job $context {
        ::imarga::deck::expand [::imarga::deck::template path_spread] [dict create \
            cell           [dict get $context cell] \
            corner         [dict get $context corner] \
            model_library  [::imarga::kit::model_library $context] \
            section        [::imarga::montecarlo::mismatch_section $context] \
            netlist        $netlist \
            temp           [dict get $context temp] \
            supply_sources [::imarga::deck::supply_sources $context] \
            pins           [join $pins \n] \
            ports          [::imarga::netlist::ports $netlist [dict get $context cell]] \
            output         $output \
            load           [::imarga::format_number [expr {[lindex [::imarga::kit::loads $context] 0]
                                * [dict get $units capacitance]}]]]
    }]
    set ports [::imarga::netlist::ports $netlist [dict get $context cell]]
    set commands [list "destroy all"]
    foreach {pin edge begin ramp} [list $data_pin [dict get $data_job edge] $data_start $data_ramp \
            $clock_pin [dict get $clock_job edge] $clock_start $clock_ramp] {
        set low [expr {$edge eq "rise" ? 0 : $vdd}]
        set high [expr {$edge eq "rise" ? $vdd : 0}]
        set points [list 0 $low $begin $low [expr {$begin + $ramp}] $high $stop $high]
        lappend commands "alter @vpin_$pin\[pwl\] = \[ [join [lmap value $points {format %.9e $value}]] \]"
    }
    lappend commands [format "tran %s %.9e 0 %s" [dict get $timing print_step] \
        [expr {$stop + [dict get $timing print_step]}] [dict get $timing max_step]]
    set measured {}
    set index 0
    foreach {pin edge begin nets levels until} [list \
            $data_pin [dict get $data_job edge] $data_start $data_nets $data_starts $clock_start \
            $clock_pin [dict get $clock_job edge] $clock_start $clock_nets $clock_starts $stop] {
        set trigger [expr {[dict get $timing input_$edge] * $vdd}]
        foreach net [lrange $nets 1 end] {
            incr index
            set node [expr {$net in $ports ? $net : "xdut.$net"}]
            set sense [expr {[dict get $levels $net] > $vdd / 2.0 ? "fall" : "rise"}]
            lappend commands [format "meas tran delay_%d trig v(%s) val=%.6g td=%.9e %s=1 targ v(%s) val=%.6g td=%.9e %s=1" \
                $index $pin $trigger [expr {$begin - $data_start / 2}] $edge $node \
                [expr {$::imarga::montecarlo::net_threshold * $vdd}] $begin $sense]
            lappend commands [format "meas tran before_%d find v(%s) at=%.9e" $index $node $begin]
            lappend commands [format "meas tran end_%d find v(%s) at=%.9e" $index $node $until]
            foreach name {delay before end} {
                lappend commands "echo \"${name}_$index = \$&${name}_$index\""
            }
            lappend measured [list $index $pin $net [dict get $levels $net]]
        }
    }
    set levels_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set seed [::imarga::montecarlo::seed \
        "[dict get $context kit]/[dict get $context corner]/[dict get $context cell]/spread"]
    set delays {}
    set session [::imarga::montecarlo::sampled $context $deck $samples $seed {
        set values [::imarga::montecarlo::within_sample $context $sample "($related, $constrained)" {
            ::imarga::session::send $handle $commands
        }]
        foreach entry $measured {
            lassign $entry index pin net level
            set delay [::imarga::montecarlo::within_sample $context $sample "($related, $constrained)" {
                ::imarga::montecarlo::judge $timing $net $level $values $index "$pin to $net"
            }]
            set list [expr {[dict exists $delays $net] ? [dict get $delays $net] : {}}]
            dict set delays $net [lappend list [expr {$delay / $time}]]
        }
    }]

    set spreads {}
    dict for {key values} $delays {
        dict set spreads $key [::imarga::montecarlo::statistics $values]
    }
    return [dict create data_path $data_name clock_path montecarlo_clock related $related \
        constrained $constrained data_nets $data_nets clock_nets $clock_nets samples $samples \
        seed $seed time $time section [::imarga::montecarlo::mismatch_section $context] \
        spreads $spreads sessions 3 draws $samples \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}] levels_seconds $levels_seconds \
        {*}$session]
}

# ==========================================================================
# Path spread against the spread inside the cell
# ==========================================================================

# The closure rule: the log of the ratio of the path deck's sigma to the
# cell's may not exceed three standard errors of that log for the two
# sample counts, plus an allowance for the path deck's load model. A zero
# sigma makes the log unbounded, so it fails.
namespace eval ::imarga::montecarlo {
    variable closure_errors    3
    variable closure_allowance 0.10

    # Point of the second simulation: the D hold table of rising data, at
    # the grid slews nearest to the 100 ps of the planning runs.
    variable spread_point {data montecarlo_D_rise near 100e-12}
}

proc ::imarga::montecarlo::closure {deck_std deck_samples cell_std cell_samples} {
    variable closure_errors
    variable closure_allowance
    foreach {name value} [list "path deck sigma" $deck_std "cell sigma" $cell_std] {
        if {![::imarga::is_number $value] || $value != $value || $value < 0 || $value > 1e300} {
            error "imarga: $name '$value' is not a spread"
        }
    }
    foreach {name value} [list "path deck samples" $deck_samples "cell samples" $cell_samples] {
        if {![string is integer -strict $value] || $value < 2} {
            error "imarga: $name '$value' is not a count of at least two"
        }
    }
    set error [expr {sqrt(1.0 / (2 * ($deck_samples - 1)) + 1.0 / (2 * ($cell_samples - 1)))}]
    set limit [expr {$closure_errors * $error + $closure_allowance}]
    if {$deck_std == 0 || $cell_std == 0} {
        return [dict create ratio [expr {$cell_std == 0 ? "inf" : 0.0}] log inf limit $limit pass 0]
    }
    set ratio [expr {double($deck_std) / $cell_std}]
    set log [expr {abs(log($ratio))}]
    return [dict create ratio $ratio log $log limit $limit pass [expr {$log <= $limit}]]
}

# The mean path delays of the deck and the cell agree within the same
# allowance for the deck's load model, which a swapped edge or sense
# exceeds.
proc ::imarga::montecarlo::means_agree {deck_mean cell_mean} {
    variable closure_allowance
    foreach {name value} [list "path deck mean" $deck_mean "cell mean" $cell_mean] {
        if {![::imarga::is_number $value] || $value != $value || $value <= 0 || $value > 1e300} {
            error "imarga: $name '$value' is not a delay"
        }
    }
    return [expr {abs(log(double($deck_mean) / $cell_mean)) <= $closure_allowance}]
}

# Every traced net of both paths at the point of the second simulation:
# the path deck's mean and sigma, the cell's and both rules. Returns the
# report's text and whether every net passes.
proc ::imarga::montecarlo::spread_check {context cell_results clock_results data_results} {
    set related [dict get $cell_results related]
    set constrained [dict get $cell_results constrained]
    set scale [expr {[dict get $cell_results time] / 1e-12}]
    set rows {}
    set pass 1
    foreach {results slew} [list $data_results $constrained $clock_results $related] {
        foreach key {path kind samples time nets_spread nets} {
            if {![dict exists $results $key]} {
                ::imarga::fail $context "the path run's results have no $key"
            }
        }
        if {[dict get $results time] != [dict get $cell_results time]} {
            ::imarga::fail $context "[dict get $results path] is in another time unit"
        }
        foreach net [lrange [dict get $results nets] 1 end] {
            if {![dict exists $results nets_spread $net $slew std]} {
                ::imarga::fail $context "[dict get $results path] has no spread of $net at slew $slew"
            }
            if {![dict exists $cell_results spreads $net std]} {
                ::imarga::fail $context "the cell's run has no spread of $net"
            }
            set deck_std [dict get $results nets_spread $net $slew std]
            set cell_std [dict get $cell_results spreads $net std]
            set judged [::imarga::within_job $context {
                ::imarga::montecarlo::closure $deck_std [dict get $results samples] \
                    $cell_std [dict get $cell_results spreads $net samples]
            }]
            set deck_mean [dict get $results nets_spread $net $slew mean]
            set cell_mean [dict get $cell_results spreads $net mean]
            set mean_ok [::imarga::within_job $context {
                ::imarga::montecarlo::means_agree $deck_mean $cell_mean
            }]
            if {![dict get $judged pass] || !$mean_ok} {
                set pass 0
            }
            lappend rows [list [dict get $results kind] $slew $net [expr {$deck_mean * $scale}] \
                [expr {$cell_mean * $scale}] $mean_ok [expr {$deck_std * $scale}] \
                [dict get $results samples] [expr {$cell_std * $scale}] \
                [dict get $cell_results spreads $net samples] $judged]
        }
    }
    set lines [list "Path spread of [dict get $context cell] at [dict get $context corner]:\
        path decks ([dict get $data_results path], [dict get $clock_results path]) against the whole\
        cell in section [dict get $cell_results section] at related slew $related and constrained slew\
        $constrained (library time unit), seed [dict get $cell_results seed]." \
        "A net passes while |ln(path sigma / cell sigma)| is at most 3 standard errors of that log\
        for the two sample counts plus 0.10, and |ln(path mean / cell mean)| is at most 0.10." "" \
        [format "%-6s %-7s %-10s %10s %10s %10s %5s %10s %5s %7s %7s %7s %s" path slew net \
            "mean deck" "mean cell" "sigma deck" n "sigma cell" n ratio |ln| limit result]]
    foreach row $rows {
        lassign $row kind slew net deck_mean cell_mean mean_ok deck_std deck_n cell_std cell_n judged
        set shown {}
        foreach key {ratio log} {
            set value [dict get $judged $key]
            lappend shown [expr {$value eq "inf" ? "inf" : [format %.3f $value]}]
        }
        lappend lines [format "%-6s %-7s %-10s %10.2f %10.2f %10.3f %5d %10.3f %5d %7s %7s %7.3f %s" $kind $slew $net \
            $deck_mean $cell_mean $deck_std $deck_n $cell_std $cell_n {*}$shown \
            [dict get $judged limit] [expr {[dict get $judged pass] && $mean_ok ? "pass"
                : [dict get $judged pass] ? "MISS (mean)" : "MISS"}]]
    }
    lappend lines "" "result: [expr {$pass ? "pass" : "miss"}]"
    return [dict create text [join $lines \n] pass $pass]
}

# The slews of the second simulation's point: on each axis of the path
# runs, the grid slew nearest to the point's own (seconds). Returns the
# related and the constrained slew in the library unit.
proc ::imarga::montecarlo::spread_slews {context point} {
    set jobs [::imarga::montecarlo::jobs $context]
    set header [::imarga::measure::header $context]
    set time [dict get [::imarga::header::units $header] time]
    set near [expr {[dict get $point near] / $time}]
    set chosen {}
    foreach name [list montecarlo_clock [dict get $point data]] {
        if {![dict exists $jobs $name]} {
            ::imarga::fail $context "no path run '$name' (runs: [dict keys $jobs])"
        }
        set best ""
        foreach slew [dict get $jobs $name slews] {
            if {$best eq "" || abs($slew - $near) < abs($best - $near)} {
                set best $slew
            }
        }
        lappend chosen $best
    }
    return $chosen
}

# ==========================================================================
# Committed path spreads
# ==========================================================================

# One line per path run and slew of every cell at the given corners: the
# sample count, mean and standard deviation of the path delay in the
# library's time unit. Calibration reads this table, so every run must
# exist.
proc ::imarga::montecarlo::spreads_table {kit corners samples} {
    set lines {}
    foreach corner $corners {
        foreach cell [dict get [::imarga::kit::load $kit] cells] {
            set context [::imarga::kit::context $kit $corner $cell spreads]
            foreach name [dict keys [::imarga::montecarlo::jobs $context]] {
                set path [file join $::imarga::root build run $kit $corner $cell $name results.tcl]
                if {![file exists $path]} {
                    error "imarga: no path run $name of $cell at $corner ($path)"
                }
                set results [::imarga::read_file $path]
                if {[dict get $results samples] != $samples} {
                    error "imarga: $name of $cell at $corner has [dict get $results samples] samples, not $samples"
                }
                dict for {slew spread} [dict get $results spreads] {
                    lappend lines [format "%s %s %s %s %s %s %s %d %.6g %.6g" $corner $cell $name \
                        [dict get $results pin] [dict get $results edge] [dict get $results end] $slew \
                        [dict get $spread samples] [dict get $spread mean] [dict get $spread std]]
                }
            }
        }
    }
    set head [list "# Path delay spreads of $kit from the path Monte Carlo, in the library's time unit,\
        per path run and slew of the run's axis (clock slews for the clock path, data slews for a data path)." \
        "# Generated by bin/imarga report spreads $kit [join $corners] from the stage results of\
        make calibrate, at commit [::imarga::report::commit]." \
        {*}[::imarga::handoff::comment .txt [::imarga::handoff::inputs spreads $kit \
            [dict get [::imarga::kit::load $kit] cells]]] \
        "# corner cell run pin edge end_net slew samples mean std"]
    return "[join [concat $head $lines] \n]\n"
}
