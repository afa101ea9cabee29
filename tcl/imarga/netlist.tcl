# ==========================================================================
# netlist.tcl  Subcircuit ports of a cell netlist
# ==========================================================================

namespace eval ::imarga::netlist {}

proc ::imarga::netlist::ports {path cell} {
    set text [::imarga::read_file $path]
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]
            && $name eq $cell} {
            return [lsearch -all -inline -not -regexp $rest {=}]
        }
    }
    error "imarga: $path has no .subckt $cell"
}
