# ==========================================================================
# table.test  Table lookup off the grid
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# A 3 by 3 table whose values all differ and which no plane fits, so a
# swapped axis or a wrong interval shows.
set axis1 {0.1 0.4 1.0}
set axis2 {0.002 0.01 0.05}
set rows {
    {0.20 0.26 0.55}
    {0.24 0.31 0.61}
    {0.33 0.42 0.78}
}

test table-1 {off the grid in both axes, first interval} -body {
    # by hand: f1 = (0.25-0.1)/0.3 = 0.5, f2 = (0.006-0.002)/0.008 = 0.5
    # low row 0.20 + 0.5*0.06 = 0.23, high row 0.24 + 0.5*0.07 = 0.275
    # result 0.23 + 0.5*0.045 = 0.2525
    format %.10f [::imarga::table::lookup2 $axis1 $axis2 $rows 0.25 0.006]
} -result 0.2525000000

test table-2 {off the grid in both axes, last interval of both} -body {
    # by hand: f1 = (0.85-0.4)/0.6 = 0.75, f2 = (0.04-0.01)/0.04 = 0.75
    # row 2: 0.31 + 0.75*0.30 = 0.535, row 3: 0.42 + 0.75*0.36 = 0.69
    # result 0.535 + 0.75*0.155 = 0.65125
    format %.10f [::imarga::table::lookup2 $axis1 $axis2 $rows 0.85 0.04]
} -result 0.6512500000

test table-3 {last interval of the first axis, first of the second} -body {
    # f1 = 0.5 in [0.4, 1.0], f2 = 0.25 in [0.002, 0.01]
    # row 2: 0.24 + 0.25*0.07 = 0.2575, row 3: 0.33 + 0.25*0.09 = 0.3525
    format %.10f [::imarga::table::lookup2 $axis1 $axis2 $rows 0.7 0.004]
} -result 0.3050000000

test table-4 {axes are not swapped} -body {
    # f1 = 0.25 in [0.1, 0.4], f2 = 0.5 in [0.01, 0.05]
    # row 1: 0.26 + 0.5*0.29 = 0.405, row 2: 0.31 + 0.5*0.30 = 0.46
    format %.10f [::imarga::table::lookup2 $axis1 $axis2 $rows 0.175 0.03]
} -result 0.4187500000

test table-5 {on a grid point the table value returns} -body {
    ::imarga::table::lookup2 $axis1 $axis2 $rows 0.4 0.01
} -result 0.31

test table-6 {beyond the last point the last interval extrapolates} -body {
    # f1 = 2.0 from 0.4 over 0.6, on column 3: 0.61 + 2*(0.78-0.61)
    format %.10f [::imarga::table::lookup2 $axis1 $axis2 $rows 1.6 0.05]
} -result 0.9500000000

test table-7 {one-dimensional lookup off the grid, last interval} -body {
    format %.10f [::imarga::table::lookup1 {1 2 4} {10 14 30} 3.5]
} -result 26.0000000000

test table-8 {an axis that does not increase fails} -body {
    ::imarga::table::lookup1 {1 3 2} {10 14 30} 2.5
} -returnCodes error -match glob -result {*not increasing*}

test table-9 {a table of the wrong size fails} -body {
    ::imarga::table::lookup2 $axis1 $axis2 [lrange $rows 0 1] 0.2 0.003
} -returnCodes error -match glob -result {*2 rows for 3*}

test table-10 {centres of a geometric axis} -body {
    ::imarga::table::centres {0.01 0.02306 1.5}
} -result {0.01653 0.76153}

test table-9 {a slew is found on an axis by value, and a slew off the axis is -1} -body {
    list [::imarga::table::slew_index {0.01 0.0953 1.5} 1.50] [::imarga::table::slew_index {0.01 0.0953 1.5} 0.095] \
        [::imarga::table::slew_index {0.01 2.0 2.5074} 2] [::imarga::table::slew_index {} 0.01]
} -result {2 -1 1 -1}

cleanupTests
