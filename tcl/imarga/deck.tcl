# ==========================================================================
# deck.tcl  SPICE deck templates
# ==========================================================================

namespace eval ::imarga::deck {}

# Placeholders are {name} in lower case. Every placeholder must be given a
# value and every value must be used, so a renamed key cannot slip through.
proc ::imarga::deck::expand {template values} {
    set used [lsort -unique [regexp -all -inline {\{[a-z_]+\}} $template]]
    set mapping {}
    foreach placeholder $used {
        set key [string range $placeholder 1 end-1]
        if {![dict exists $values $key]} {
            error "imarga: deck template needs a value for {$key}"
        }
        lappend mapping $placeholder [dict get $values $key]
    }
    dict for {key value} $values {
        if {"{$key}" ni $used} {
            error "imarga: deck template has no placeholder {$key}"
        }
    }
    return [::imarga::deck::inline_libraries [string map $mapping $template]]
}

# ==========================================================================
# Model libraries
# ==========================================================================

# ngspice's .lib reads every section of a model library before it keeps
# the one it names, which costs sky130A's combined library about 10 s a
# session against under a second for the files of one section. Each
# ".lib PATH SECTION" line of a deck is therefore replaced by the lines of
# that section, with the path of every .include and nested .lib made
# absolute from the library's folder, so that ngspice reads the same files
# of the same section and nothing else.
proc ::imarga::deck::inline_libraries {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> path section]} {
            lappend lines "* section $section of $path, its lines inlined by imarga" \
                {*}[::imarga::deck::section_lines [::imarga::deck::unquote $path] $section] \
                "* end of section $section"
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc ::imarga::deck::unquote {path} {
    if {[string index $path 0] eq "\"" && [string index $path end] eq "\"" && [string length $path] > 1} {
        return [string range $path 1 end-1]
    }
    return $path
}

# The lines of one section of a model library, its .include paths and
# nested .lib paths made absolute. A missing file or section, a section
# without its .endl and a nesting deeper than eight libraries stop.
proc ::imarga::deck::section_lines {path section {depth 0}} {
    if {$depth > 8} {
        error "imarga: model library sections nest deeper than eight at $path, section $section"
    }
    if {[file pathtype $path] ne "absolute"} {
        error "imarga: model library path $path is not absolute"
    }
    if {![file isfile $path]} {
        error "imarga: model library $path is missing"
    }
    set folder [file dirname $path]
    set inside 0
    set found 0
    set lines {}
    foreach line [split [::imarga::read_file $path] \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $section]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            return $lines
        }
        if {[regexp -nocase {^(\s*\.inc(?:lude)?\s+)(\S+)\s*$} $line -> head file]} {
            set quoted [expr {[string index $file 0] eq "\""}]
            set file [::imarga::deck::unquote $file]
            set absolute [file normalize [file join $folder $file]]
            if {$quoted} {
                set absolute "\"$absolute\""
            }
            lappend lines "$head$absolute"
        } elseif {[regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> file name]} {
            lappend lines {*}[::imarga::deck::section_lines \
                [file normalize [file join $folder [::imarga::deck::unquote $file]]] $name [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    if {$found} {
        error "imarga: section $section of model library $path has no .endl"
    }
    error "imarga: model library $path has no section $section"
}

proc ::imarga::deck::template {name} {
    set path [file join $::imarga::root decks $name.sp]
    if {![file exists $path]} {
        error "imarga: no deck template decks/$name.sp"
    }
    return [::imarga::read_file $path]
}

# ==========================================================================
# Common values
# ==========================================================================

# Supply ports tied to vdd share one source, vsupply, so that one current
# gives the cell's whole supply energy.
proc ::imarga::deck::supply_sources {context} {
    set lines [list "vsupply supply 0 [dict get $context vdd]"]
    dict for {port level} [dict get $context kit_data supplies] {
        if {$level eq "vdd"} {
            lappend lines "vtie_$port $port supply 0"
        } elseif {$level eq "0"} {
            lappend lines "vtie_$port $port 0 0"
        } else {
            ::imarga::fail $context "supply $port has level '$level'"
        }
    }
    return [join $lines \n]
}
