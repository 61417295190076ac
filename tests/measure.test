# Tests of the column measurements

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a table in wrdata's form
proc write_table {path names rows} {
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Build one row's ramp_rst and cmp from crossing times, in ns
proc row_table {ramp_falls flips} {
    set rows {}
    for {set step 0} {$step <= 20000} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set ramp_rst 1.2
        foreach {fall rise} $ramp_falls {
            if {$time >= $fall * 1e-9 && $time < $rise * 1e-9} {
                set ramp_rst 0.0
            }
        }
        set cmp 1.2
        foreach {low high} $flips {
            if {$time >= $low * 1e-9 && $time < $high * 1e-9} {
                set cmp 0.0
            }
        }
        lappend rows [list $time $ramp_rst $cmp]
    }
    return $rows
}

test read-1 {a missing table fails} -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result {measure: no table at*}

test read-2 {a garbled number fails} -body {
    set path [write_table [makeFile {} garbled.txt] {time v(a)} {{0 1} {1e-9 1.2x}}]
    measure::read_table $path
} -returnCodes error -match glob -result {*'1.2x' is not a number}

test read-3 {a short line fails} -body {
    set path [write_table [makeFile {} short.txt] {time v(a) v(b)} {{0 1 2} {1e-9 1}}]
    measure::read_table $path
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test read-4 {columns are found in any case} -body {
    set path [write_table [makeFile {} case.txt] {time V(CMP)} {{0 1} {1e-9 0}}]
    measure::column [measure::read_table $path] v(cmp)
} -result {1 0}

test edges-1 {a rising ramp crosses at the interpolated time} -body {
    set crossings [measure::edges {0 1 2 3} {0 0.4 0.8 1.2} 0.6 rise]
    near [lindex $crossings 0] 1.5 1e-12
} -result 1

test edges-2 {falling and rising edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 1 0 0 1}
    list [measure::edges $times $values 0.5 rise] [measure::edges $times $values 0.5 fall]
} -result {{0.5 4.5} 2.5}

test edges-3 {an unknown direction fails} -body {
    measure::edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test rows-1 {a row's code is the signal count less the reset count} -body {
    # ramp_rst falls at 100, 400 and 1000 ns; cmp flips 130 ns into the
    # reset ramp and 2130 ns into the signal ramp
    set table [dict create]
    set rows [row_table {100 300 400 900 1000 9000} {530 800 3130 9500}]
    set path [write_table [makeFile {} row.txt] {time ramp_rst cmp} $rows]
    set row [lindex [measure::row_codes [measure::read_table $path] 4e-9 0.6] 0]
    list [format %.3f [dict get $row reset_count]] [format %.3f [dict get $row code]]
} -result {32.500 500.000}

test rows-2 {a signal crossing earlier than the reset one gives a negative code} -body {
    set rows [row_table {100 300 400 900 1000 9000} {600 800 1100 9500}]
    set path [write_table [makeFile {} negative.txt] {time ramp_rst cmp} $rows]
    set row [lindex [measure::row_codes [measure::read_table $path] 4e-9 0.6] 0]
    format %.3f [dict get $row code]
} -result -25.000

test rows-3 {a row with no signal crossing has no code} -body {
    set rows [row_table {100 300 400 900 1000 9000} {530 800}]
    set path [write_table [makeFile {} over.txt] {time ramp_rst cmp} $rows]
    set row [lindex [measure::row_codes [measure::read_table $path] 4e-9 0.6] 0]
    list [dict exists $row reset_count] [dict exists $row code]
} -result {1 0}

test rows-4 {a table without whole rows fails} -body {
    set rows [row_table {100 300 400 900} {530 800}]
    set path [write_table [makeFile {} cut.txt] {time ramp_rst cmp} $rows]
    measure::row_codes [measure::read_table $path] 4e-9 0.6
} -returnCodes error -match glob -result {*fell 2 times*}

test logged-1 {codes are read from the logic's report lines, negative ones too} -body {
    set text "Doing analysis\nreset_count = 31\nrow_code = 512 row_under = 0\nrow_code = -3 row_under = 1\n"
    lmap row [measure::logged_codes $text] {list [dict get $row code] [dict get $row under]}
} -result {{512 0} {-3 1}}

test logged-2 {a garbled report line fails} -body {
    measure::logged_codes "row_code = 5x row_under = 0\n"
} -returnCodes error -match glob -result {*garbled*}

test logged-3 {a cut report line fails} -body {
    measure::logged_codes "row_code = 5\n"
} -returnCodes error -match glob -result {*garbled*}

test inl-1 {a straight line has no end-point error} -body {
    near [measure::endpoint_inl {0.05 0.25 0.45 0.65 0.85} {50 250 450 650 850}] 0 1e-9
} -result 1

test inl-2 {the worst point is found above and below the line, in either order} -body {
    set levels {0.05 0.25 0.45 0.65 0.85}
    lmap codes {{50 252 449 650 850} {50 251 447 650 850}} {
        list [format %.3f [measure::endpoint_inl $levels $codes]] \
            [format %.3f [measure::endpoint_inl [lreverse $levels] [lreverse $codes]]]
    }
} -result {{2.000 2.000} {3.000 3.000}}

test inl-3 {an offset and a gain error alone leave no end-point error} -body {
    near [measure::endpoint_inl {0.1 0.5 0.9} {21 101 181}] 0 1e-9
} -result 1

test inl-4 {too few levels fail} -body {
    measure::endpoint_inl {0.1 0.9} {10 90}
} -returnCodes error -match glob -result {*three or more*}

test noise-1 {an RC low-pass integrates to kT/C} -body {
    set resistance 1e6
    set capacitance 1e-12
    set frequencies {}
    set density {}
    for {set step 0} {$step <= 4000} {incr step} {
        set frequency [expr {10 ** (-2 + $step * 0.003)}]
        lappend frequencies $frequency
        lappend density [expr {4 * 1.380649e-23 * 300 * $resistance / (1 + (2 * acos(-1) * $frequency * $resistance * $capacitance) ** 2)}]
    }
    set expected [expr {sqrt([measure::kt_over_c $capacitance 300])}]
    near [measure::cds_noise $frequencies $density 0] $expected [expr {1e-3 * $expected}]
} -result 1

test noise-2 {CDS of white noise doubles its power, and a sample interval far below the corner cancels it} -body {
    set frequencies {}
    set density {}
    for {set step 0} {$step <= 3000} {incr step} {
        lappend frequencies [expr {10 ** (1 + $step * 0.002)}]
        lappend density 1e-16
    }
    set plain [measure::cds_noise $frequencies $density 0]
    set wide [measure::cds_noise $frequencies $density 1e-6]
    set narrow [measure::cds_noise [lrange $frequencies 0 1000] [lrange $density 0 1000] 1e-9]
    list [near [expr {$wide / $plain}] [expr {sqrt(2)}] 0.01] [expr {$narrow < 0.01 * $plain}]
} -result {1 1}

test noise-3 {an RC sampled at its time constant gives 2 kT/C (1 - 1/e)} -body {
    set frequencies {}
    set density {}
    for {set step 0} {$step <= 4000} {incr step} {
        set frequency [expr {10 ** (-2 + $step * 0.003)}]
        lappend frequencies $frequency
        lappend density [expr {4 * 1.380649e-23 * 300 * 1e6 / (1 + (2 * acos(-1) * $frequency * 1e-6) ** 2)}]
    }
    set expected [expr {sqrt(2 * [measure::kt_over_c 1e-12 300] * (1 - exp(-1)))}]
    near [measure::cds_noise $frequencies $density 1e-6] $expected [expr {2e-3 * $expected}]
} -result 1

test noise-4 {a negative density fails} -body {
    measure::cds_noise {1 2 3} {1e-16 -1e-16 1e-16} 0
} -returnCodes error -match glob -result {*negative*}

test noise-5 {a garbled density fails} -body {
    measure::cds_noise {1 2 3} {1e-16 nan 1e-16} 0
} -returnCodes error -match glob -result {*not a number*}

test noise-6 {frequencies out of order fail} -body {
    measure::cds_noise {1 3 2} {1e-16 1e-16 1e-16} 0
} -returnCodes error -match glob -result {*do not rise*}

# White current noise over two windows of 32 counts, 214 counts apart
proc white_current {level} {
    set frequencies {}
    set density {}
    for {set point 0} {$point <= 400} {incr point} {
        lappend frequencies [expr {10 ** ($point / 40.0)}]
        lappend density $level
    }
    return [list $frequencies $density]
}

test ramp-1 {white current noise gives two independent windows of S T / 2} -body {
    lassign [white_current 1e-24] frequencies density
    set expected [expr {sqrt(1e-24 * 128e-9) / 4e-12}]
    near [measure::ramp_noise $frequencies $density 128e-9 856e-9 4e-12] $expected [expr {2e-3 * $expected}]
} -result 1

test ramp-2 {the longer window integrates more, by the square root of the ratio} -body {
    lassign [white_current 1e-24] frequencies density
    set short [measure::ramp_noise $frequencies $density 64e-9 856e-9 4e-12]
    set long [measure::ramp_noise $frequencies $density 256e-9 856e-9 4e-12]
    near [expr {$long / $short}] 2.0 0.01
} -result 1

test ramp-3 {twice the capacitance halves the ramp noise} -body {
    lassign [white_current 1e-24] frequencies density
    set small [measure::ramp_noise $frequencies $density 128e-9 856e-9 2e-12]
    set large [measure::ramp_noise $frequencies $density 128e-9 856e-9 4e-12]
    near [expr {$small / $large}] 2.0 1e-6
} -result 1

test ramp-4 {a garbled density fails} -body {
    measure::ramp_noise {1 2 3} {1e-24 nan 1e-24} 128e-9 856e-9 4e-12
} -returnCodes error -match glob -result {*not a number*}

test ramp-5 {windows that overlap fail} -body {
    measure::ramp_noise {1 2 3} {1e-24 1e-24 1e-24} 856e-9 128e-9 4e-12
} -returnCodes error -match glob -result {*window < interval*}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
