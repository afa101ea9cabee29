# ==========================================================================
# crosscheck.test  Second methods of capacitance and leakage
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test crosscheck-1 {charge over swing against a hand integral} -body {
    # C(v) = 2 fF + 1 fF * v on 0 to 2 V, linear so the trapezoid is exact:
    # charge 2*2 + 0.5*4 = 6 fC, over 2 V is 3 fF
    set biases {0 0.5 1.0 1.5 2.0}
    format %.6e [::imarga::crosscheck::charge_over_swing $biases [lmap v $biases {expr {2e-15 + 1e-15 * $v}}]]
} -result 3.000000e-15

test crosscheck-2 {unequal sweeps fail} -body {
    ::imarga::crosscheck::charge_over_swing {0 1 2} {1e-15 1e-15}
} -returnCodes error -match glob -result {*matching biases*}

test crosscheck-3 {biases that do not increase fail} -body {
    ::imarga::crosscheck::charge_over_swing {0 1 1} {1e-15 1e-15 1e-15}
} -returnCodes error -match glob -result {*do not increase*}

test crosscheck-4 {just past 10 % fails in both signs} -body {
    lmap liberty {1.099 1.101 0.901 0.899} {lindex [::imarga::crosscheck::agree $liberty 1.0] 1}
} -result {1 0 1 0}

test crosscheck-5 {a second method that gives zero fails} -body {
    ::imarga::crosscheck::agree 1.0 0
} -returnCodes error -match glob -result {*gave zero*}

test crosscheck-6 {when strings follow the Liberty form} -body {
    ::imarga::crosscheck::when {RESET_B 0 CLK 1 D 1 Q 0}
} -result {!RESET_B&CLK&D&!Q}

cleanupTests
