# ==========================================================================
# handoff.tcl  Input hashes of the committed hand-off files
# ==========================================================================

package require sha1

namespace eval ::imarga::handoff {
    # Decks of the path runs, the same for every template
    variable path_decks {path_clock path_data path_levels}

    # Per kind of hand-off file, the target that writes it and its suffix
    variable kinds {
        product     {target characterise suffix .lib}
        governing   {target characterise suffix .txt}
        spreads     {target calibrate    suffix .txt}
        calibration {target calibrate    suffix .csv}
    }

    # Hand-off files of a kit relative to the project, {kit} its name and
    # {name} its name with a hyphen as an underscore
    variable files {
        liberty/{kit}/product/*.lib                     product
        liberty/{kit}/imarga_{name}_hold_governing.txt  governing
        liberty/{kit}/imarga_{name}_path_spreads.txt    spreads
        reports/{kit}/calibration.csv                   calibration
        reports/{kit}/heldout.csv                       calibration
    }
}

# ==========================================================================
# Input lines
# ==========================================================================

proc ::imarga::handoff::kind_data {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "imarga: no hand-off kind '$kind' (known: [dict keys $kinds])"
    }
    return [dict get $kinds $kind]
}

# The bytes of a project file, in the working tree under root or, with a
# commit, as that commit holds it
proc ::imarga::handoff::content {root commit path} {
    if {$commit eq ""} {
        set full [file join $root $path]
        if {![file isfile $full]} {
            error "imarga: input $path is missing under $root"
        }
        set channel [open $full rb]
        set data [read $channel]
        close $channel
        return $data
    }
    set channel [open |[list git -C $root show $commit:$path 2>@1] rb]
    set data [read $channel]
    if {[catch {close $channel}]} {
        error "imarga: input $path at commit $commit cannot be read: [string trim $data]"
    }
    return $data
}

# A kit or cell file sets one variable, read here from its text in a
# scratch interpreter
proc ::imarga::handoff::description {text path variable} {
    set scratch [interp create]
    try {
        if {[catch {$scratch eval $text} message]} {
            error "imarga: $path does not evaluate: $message"
        }
        if {![$scratch eval [list info exists $variable]]} {
            error "imarga: $path sets no '$variable'"
        }
        return [$scratch eval [list set $variable]]
    } finally {
        interp delete $scratch
    }
}

proc ::imarga::handoff::kit_cells {kit {root ""} {commit ""}} {
    if {$root eq ""} {
        set root $::imarga::root
    }
    set path kits/$kit.tcl
    set data [::imarga::handoff::description [::imarga::handoff::content $root $commit $path] $path kit]
    if {![dict exists $data cells] || [llength [dict get $data cells]] == 0} {
        error "imarga: $path names no cells"
    }
    return [dict get $data cells]
}

# Deck templates that the characterise stages read for a cell template,
# from the stages' own tables: the timing deck of the template's name, the
# constraint deck, the leakage deck with the second method's leakage
# transient, and the second method's capacitance deck
proc ::imarga::handoff::template_decks {template} {
    if {![dict exists $::imarga::constraint::decks $template]} {
        error "imarga: no decks of template '$template' (known: [dict keys $::imarga::constraint::decks])"
    }
    set context [dict create cell_data [dict create template $template]]
    return [dict create timing $template \
        constraint  [dict get $::imarga::constraint::decks $template] \
        leakage     [list leakage [lindex [::imarga::crosscheck::static_deck $context leakage] 0]] \
        capacitance [lindex [::imarga::crosscheck::static_deck $context capacitance] 0]]
}

# Files relative to the project that a hand-off file of the kind is built
# from. They are the kit file, the file of every cell it covers and the
# deck templates of its stages.
proc ::imarga::handoff::input_paths {kind kit cells {root ""} {commit ""}} {
    variable path_decks
    ::imarga::handoff::kind_data $kind
    if {$root eq ""} {
        set root $::imarga::root
    }
    if {[llength $cells] == 0} {
        error "imarga: a $kind file of $kit covers no cell"
    }
    set paths [list kits/$kit.tcl]
    set names {}
    foreach cell $cells {
        set path cells/$cell.tcl
        if {$path in $paths} {
            continue
        }
        lappend paths $path
        set data [::imarga::handoff::description [::imarga::handoff::content $root $commit $path] $path cell]
        if {![dict exists $data template]} {
            error "imarga: $path names no template"
        }
        set decks [::imarga::handoff::template_decks [dict get $data template]]
        switch -- $kind {
            product - governing {
                dict for {stage names_of_stage} $decks {
                    lappend names {*}$names_of_stage
                }
            }
            calibration {
                lappend names [dict get $decks constraint]
            }
            spreads {
                lappend names {*}$path_decks
            }
        }
    }
    foreach name [lsort -unique $names] {
        lappend paths decks/$name.sp
    }
    return $paths
}

# One line per input, Input PATH sha1 HEX, with the hashes of the working
# tree under root or of a commit
proc ::imarga::handoff::inputs {kind kit cells {root ""} {commit ""}} {
    if {$root eq ""} {
        set root $::imarga::root
    }
    set lines {}
    foreach path [::imarga::handoff::input_paths $kind $kit $cells $root $commit] {
        if {$commit eq ""} {
            if {![file isfile [file join $root $path]]} {
                error "imarga: input $path is missing under $root"
            }
            set hash [sha1::sha1 -hex -file [file join $root $path]]
        } else {
            set hash [sha1::sha1 -hex [::imarga::handoff::content $root $commit $path]]
        }
        lappend lines "Input $path sha1 $hash"
    }
    return $lines
}

# ==========================================================================
# Comment lines
# ==========================================================================

# Opening and closing of a comment line in a file of the suffix
proc ::imarga::handoff::form {suffix} {
    switch -- $suffix {
        .lib          { return {"/* " " */"} }
        .txt - .csv   { return {"# " ""} }
        default       { error "imarga: no comment form for a '$suffix' file" }
    }
}

proc ::imarga::handoff::comment {suffix lines} {
    lassign [::imarga::handoff::form $suffix] open close
    return [lmap line $lines {string cat $open $line $close}]
}

# The comment lines that open the file, with their text and line number
proc ::imarga::handoff::head {text suffix} {
    lassign [::imarga::handoff::form $suffix] open close
    set head {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set length [string length $line]
        if {$length < [string length $open$close]
                || [string range $line 0 [string length $open]-1] ne $open
                || [string range $line $length-[string length $close] end] ne $close} {
            break
        }
        lappend head $number $line \
            [string range $line [string length $open] end-[string length $close]]
    }
    return $head
}

# The stamp's note, which opens with the word Input and is no input
variable ::imarga::handoff::note_pattern {^Input hashes of commit \S+, added by }

# The inputs that a hand-off file records, as {path hash} pairs. An Input
# line that is not Input PATH sha1 HEX stops the reader.
proc ::imarga::handoff::parse {text source} {
    variable note_pattern
    set inputs {}
    set seen {}
    foreach {number line body} [::imarga::handoff::head $text [file extension $source]] {
        if {![regexp {^Input(\s|$)} $body] || [regexp $note_pattern $body]} {
            continue
        }
        if {![regexp {^Input (\S+) sha1 ([0-9a-f]{40})$} $body -> path hash]
                || [file pathtype $path] ne "relative" || ".." in [file split $path]} {
            error "imarga: $source line $number: garbled input line '$line'"
        }
        if {[dict exists $seen $path]} {
            error "imarga: $source line $number: input $path is named twice"
        }
        dict set seen $path 1
        lappend inputs [list $path $hash]
    }
    return $inputs
}

# ==========================================================================
# Hand-off files
# ==========================================================================

# Kind and kit of a hand-off file from its path relative to the project
proc ::imarga::handoff::classify {path} {
    variable files
    set kit [lindex [file split $path] 1]
    foreach {pattern kind} $files {
        set pattern [string map [list {{kit}} $kit {{name}} [string map {- _} $kit]] $pattern]
        if {$kit ne "" && [string match $pattern $path]} {
            return [list $kind $kit]
        }
    }
    error "imarga: $path is not a hand-off file"
}

# The kit's hand-off files that exist under root, relative to it
proc ::imarga::handoff::files {kit {root ""}} {
    variable files
    if {$root eq ""} {
        set root $::imarga::root
    }
    set root [file normalize $root]
    if {![file isfile [file join $root kits $kit.tcl]]} {
        error "imarga: unknown kit '$kit' (no kits/$kit.tcl)"
    }
    set found {}
    foreach {pattern kind} $files {
        set pattern [string map [list {{kit}} $kit {{name}} [string map {- _} $kit]] $pattern]
        foreach full [glob -nocomplain -type f -directory $root $pattern] {
            lappend found [string range $full [string length $root/] end]
        }
    }
    return [lsort $found]
}

# The inputs of a hand-off file under root that differ from its record,
# as {path changed} or {path missing}, or {{} unrecorded} for a file that
# records no input hashes
proc ::imarga::handoff::stale {path {root ""}} {
    if {$root eq ""} {
        set root $::imarga::root
    }
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "imarga: hand-off file $path is missing under $root"
    }
    set inputs [::imarga::handoff::parse [::imarga::read_file $full] $path]
    if {[llength $inputs] == 0} {
        return [list [list {} unrecorded]]
    }
    set stale {}
    foreach input $inputs {
        lassign $input input_path hash
        set input_full [file join $root $input_path]
        if {![file isfile $input_full]} {
            lappend stale [list $input_path missing]
        } elseif {[sha1::sha1 -hex -file $input_full] ne $hash} {
            lappend stale [list $input_path changed]
        }
    }
    return $stale
}

# ==========================================================================
# Pending rows
# ==========================================================================

proc ::imarga::handoff::names {paths} {
    if {[llength $paths] < 2} {
        return [lindex $paths 0]
    }
    return "[join [lrange $paths 0 end-1] {, }] and [lindex $paths end]"
}

# signoff/pending's row of a stale hand-off file, naming its changed
# inputs and the target that writes it again
proc ::imarga::handoff::row {path stale} {
    lassign [::imarga::handoff::classify $path] kind kit
    set command "make [dict get [::imarga::handoff::kind_data $kind] target] KIT=$kit"
    if {$stale eq [list [list {} unrecorded]]} {
        return [list imarga:stale:$path \
            "records no input hashes, so it stands stale until $command runs again"]
    }
    set changed {}
    set missing {}
    foreach input $stale {
        lassign $input input_path state
        switch -- $state {
            changed { lappend changed $input_path }
            missing { lappend missing $input_path }
            default { error "imarga: input $input_path of $path is '$state', not changed or missing" }
        }
    }
    set parts {}
    if {[llength $changed] > 0} {
        lappend parts "[::imarga::handoff::names $changed] changed"
    }
    if {[llength $missing] > 0} {
        lappend parts "[::imarga::handoff::names $missing] [expr {[llength $missing] == 1 ? "is" : "are"}] missing"
    }
    if {[llength $parts] == 0} {
        error "imarga: $path is not stale"
    }
    return [list imarga:stale:$path \
        "[join $parts { and }] since it was built, so it stands stale until $command runs again"]
}

# The pending list without the stale rows of the kits, or every stale row
# when no kit is named, and with the given rows last in the order of
# their keys. Every other row is kept in its place.
proc ::imarga::handoff::pending_text {text rows {kits {}}} {
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^imarga:stale:(\S+)\s} $line -> path]
                && ([llength $kits] == 0 || [lindex [file split $path] 1] in $kits)} {
            continue
        }
        lappend kept $line
    }
    foreach row [lsort -index 0 $rows] {
        lassign $row key reason
        lappend kept [format "%-46s %s" $key $reason]
    }
    ::imarga::pending::parse [join $kept \n] pending
    return "[join $kept \n]\n"
}

# Judges hand-off files of one kit under root and writes the kit's stale
# rows to its signoff/pending. Returns {path stale} per file.
proc ::imarga::handoff::write_pending {kit paths {root ""}} {
    if {$root eq ""} {
        set root $::imarga::root
    }
    set judged {}
    set rows {}
    foreach path $paths {
        lassign [::imarga::handoff::classify $path] kind file_kit
        if {$file_kit ne $kit} {
            error "imarga: $path is a hand-off file of $file_kit, not of $kit"
        }
        set stale [::imarga::handoff::stale $path $root]
        lappend judged [list $path $stale]
        if {[llength $stale] > 0} {
            lappend rows [::imarga::handoff::row $path $stale]
        }
    }
    set pending [file join $root signoff pending]
    if {![file exists $pending]} {
        error "imarga: $pending is missing"
    }
    ::imarga::write_atomic $pending [::imarga::handoff::pending_text \
        [::imarga::read_file $pending] $rows [list $kit]]
    return $judged
}

# ==========================================================================
# Stamp of a file written before the hashes
# ==========================================================================

# The file's text with the Input lines of the commit that it names added
# after its Generated by line, and a note of that commit and of the
# stamp's own
proc ::imarga::handoff::stamp_text {text path root stamper} {
    lassign [::imarga::handoff::classify $path] kind kit
    set suffix [file extension $path]
    if {[llength [::imarga::handoff::parse $text $path]] > 0} {
        error "imarga: $path records its input hashes already"
    }
    set generated ""
    set commit ""
    foreach {number line body} [::imarga::handoff::head $text $suffix] {
        if {$generated eq "" && [regexp {^Generated by } $body]} {
            set generated $number
            set generated_body $body
        }
        if {$commit eq "" && [regexp {\mat commit ([0-9a-f]{7,40})(.*)$} $body -> commit rest]} {
            if {[string match " with uncommitted changes*" $rest]} {
                error "imarga: $path was built with uncommitted changes to commit $commit,\
                    so its inputs are not known"
            }
        }
    }
    if {$generated eq ""} {
        error "imarga: $path has no Generated by line in its head"
    }
    if {$commit eq ""} {
        error "imarga: $path names no commit in its head"
    }
    if {$kind eq "product"} {
        if {![regexp {^Generated by imarga: bin/imarga liberty (?:-arcs "[^"]*" )?(\S+) (\S+) (\S.*?)\.$} \
                $generated_body -> liberty_kit corner cells]} {
            error "imarga: the Generated by line of $path names no kit, corner and cells"
        }
        if {$liberty_kit ne $kit} {
            error "imarga: $path lies under kit $kit and was written for $liberty_kit"
        }
    } else {
        set cells [::imarga::handoff::kit_cells $kit $root $commit]
    }
    set lines [::imarga::handoff::inputs $kind $kit $cells $root $commit]
    set note "Input hashes of commit $commit, added by bin/imarga handoff stamp at commit $stamper."
    set added [::imarga::handoff::comment $suffix [linsert $lines 0 $note]]
    return [join [linsert [split $text \n] $generated {*}$added] \n]
}

# Stamps one file of the project in place, byte for byte apart from the
# added lines
proc ::imarga::handoff::stamp {path {root ""}} {
    if {$root eq ""} {
        set root $::imarga::root
    }
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "imarga: hand-off file $path is missing under $root"
    }
    set text [::imarga::handoff::content $root "" $path]
    set stamped [::imarga::handoff::stamp_text $text $path $root [::imarga::report::commit]]
    set temporary $full.[pid].partial
    set channel [open $temporary wb]
    puts -nonewline $channel $stamped
    close $channel
    file rename -force $temporary $full
    return [expr {[llength [split $stamped \n]] - [llength [split $text \n]]}]
}
