# ==========================================================================
# deck.test  Template expansion
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test deck-1 {placeholders are replaced} -body {
    ::imarga::deck::expand "* {cell} at {corner}\n.temp {temp}" {cell inv corner tt temp 25}
} -result "* inv at tt\n.temp 25"

test deck-2 {a placeholder without a value fails} -body {
    ::imarga::deck::expand "* {cell} at {corner}" {cell inv}
} -returnCodes error -match glob -result {*needs a value for {corner}*}

test deck-3 {a value without a placeholder fails} -body {
    ::imarga::deck::expand "* {cell}" {cell inv corner tt}
} -returnCodes error -match glob -result {*no placeholder {corner}*}

test deck-4 {every template keeps its title line first} -body {
    set files [concat [glob -directory [file join $::imarga::root decks] *.sp] \
        [glob -directory [file join $::imarga::root tests cases] *.sp]]
    lsort -unique [lmap path $files {
        string match {\* * {cell} at {corner}} [lindex [split [::imarga::read_file $path] \n] 0]
    }]
} -result 1

test deck-5 {supplies tie to one source} -body {
    set context [dict create kit sky130A corner tt cell x stage test vdd 1.8 \
        kit_data {supplies {VPWR vdd VPB vdd VGND 0 VNB 0}}]
    ::imarga::deck::supply_sources $context
} -result "vsupply supply 0 1.8\nvtie_VPWR VPWR supply 0\nvtie_VPB VPB supply 0\nvtie_VGND VGND 0 0\nvtie_VNB VNB 0 0"

test deck-6 {a supply level other than vdd or 0 fails} -body {
    set context [dict create kit sky130A corner tt cell x stage test vdd 1.8 \
        kit_data {supplies {VPWR vdd VPB 3.3}}]
    ::imarga::deck::supply_sources $context
} -returnCodes error -match glob -result {*supply VPB has level '3.3'*}

cleanupTests
