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

test number-1 {SPICE scale suffixes} -body {
    list [near [measure::spice_number 2.5u] 2.5e-6 1e-18] [near [measure::spice_number 4.727f] 4.727e-15 1e-27] \
        [measure::spice_number 3meg] [measure::spice_number 3M] [measure::spice_number 2] [measure::spice_number 0]
} -result {1 1 3000000.0 0.003 2.0 0.0}

test number-2 {a word that is not a number fails} -body {
    measure::spice_number 2.5q
} -returnCodes error -result {measure: '2.5q' is not a SPICE number}

test number-3 {a garbled number fails} -body {
    measure::spice_number 4.7x
} -returnCodes error -match glob -result {measure: *not a SPICE number}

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

# Give a second-order step response from 0 to 1 with damping zeta
proc second_order {zeta times} {
    set omega [expr {2 * acos(-1) / 100e-9}]
    set damped [expr {$omega * sqrt(1 - $zeta ** 2)}]
    lmap time $times {
        expr {$time <= 0 ? 0.0 : 1 - exp(-$zeta * $omega * $time)
            * (cos($damped * $time) + $zeta / sqrt(1 - $zeta ** 2) * sin($damped * $time))}
    }
}

proc step_times {} {
    set times {}
    for {set step 0} {$step <= 20000} {incr step} {
        lappend times [expr {$step * 0.1e-9 - 100e-9}]
    }
    return $times
}

test extent-1 {the extremes come from inside the window only} -body {
    measure::extent {0 1 2 3 4 5 6} {9 2 3 7 4 5 -9} 1 5
} -result {2 7}

test extent-2 {an empty window fails} -body {
    measure::extent {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {*no sample between*}

test extent-3 {a garbled value fails} -body {
    measure::extent {0 1 2} {0 nan 2} 0 2
} -returnCodes error -match glob -result {*not a number*}

test overshoot-1 {a second-order step overshoots by exp(-pi zeta / sqrt(1 - zeta^2))} -body {
    set times [step_times]
    set expected [expr {100 * exp(-acos(-1) * 0.3 / sqrt(1 - 0.09))}]
    near [measure::overshoot $times [second_order 0.3 $times] -50e-9 1.8e-6] $expected 0.05
} -result 1

test overshoot-2 {a falling step overshoots downwards by the same share} -body {
    set times [step_times]
    set values [lmap value [second_order 0.3 $times] {expr {1.4 - 2 * $value}}]
    set expected [expr {100 * exp(-acos(-1) * 0.3 / sqrt(1 - 0.09))}]
    near [measure::overshoot $times $values -50e-9 1.8e-6] $expected 0.05
} -result 1

test overshoot-3 {a first-order step does not overshoot} -body {
    set times [step_times]
    set values [lmap time $times {expr {$time <= 0 ? 0.0 : 1 - exp(-$time / 50e-9)}}]
    measure::overshoot $times $values -50e-9 1.8e-6
} -result 0.0

test overshoot-4 {a window that ends before it starts fails} -body {
    measure::overshoot {0 1 2} {0 1 1} 2 1
} -returnCodes error -match glob -result {*not after*}

test ring-1 {a second-order step swings back by exp(-2 pi zeta / sqrt(1 - zeta^2)) of its step} -body {
    set times [step_times]
    set expected [expr {100 * exp(-2 * acos(-1) * 0.3 / sqrt(1 - 0.09))}]
    set rising [measure::ring $times [second_order 0.3 $times] -50e-9 1.8e-6]
    set falling [measure::ring $times [lmap value [second_order 0.3 $times] {expr {-$value}}] -50e-9 1.8e-6]
    list [near $rising $expected 0.1] [near $falling $expected 0.1]
} -result {1 1}

test ring-2 {an overshoot that decays without swinging back does not ring} -body {
    set times [step_times]
    set values [lmap time $times {expr {$time <= 0 ? 0.0 : 1 + 0.2 * $time / 20e-9 * exp(1 - $time / 20e-9)}}]
    list [format %.1f [measure::overshoot $times $values -50e-9 1.8e-6]] [measure::ring $times $values -50e-9 1.8e-6]
} -result {20.0 0.0}

test ring-3 {a ring that keeps its amplitude gives 100} -body {
    set times [step_times]
    set values [lmap time $times {expr {$time <= 0 ? 0.0 : 1 - cos(2 * acos(-1) * $time / 100e-9)}}]
    near [measure::ring $times $values -50e-9 1.825e-6] 100 0.5
} -result 1

test change-1 {a ramp's change between two times is its slope times the interval} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6}
    set values {1.0 1.5 2.0 2.5 3.0}
    list [format %.4f [measure::change $times $values 0.5e-6 2.5e-6]] \
        [format %.4f [measure::change $times [lreverse $values] 0.5e-6 2.5e-6]]
} -result {1.0000 -1.0000}

test change-2 {an end before the start fails} -body {
    measure::change {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -match glob -result {*needs a time after*}

test change-3 {a garbled time fails} -body {
    measure::change {0 1 2} {0 1 2} 0.5 1.5x
} -returnCodes error -match glob -result {*needs a time after*}

test change-4 {a time outside the waveform fails} -body {
    measure::change {0 1 2} {0 1 2} 0.5 2.5
} -returnCodes error -match glob -result {*no level at 2.5 s (measure: no sample at*}

test change-5 {a garbled value fails} -body {
    measure::change {0 1 2} {0 nan 2} 0.5 1.5
} -returnCodes error -match glob -result {*no level at 0.5 s*}

test ratio-1 {each range's dark code is taken off its own code} -body {
    list [format %.4f [measure::code_ratio 515 3 126 -2]] [format %.4f [measure::code_ratio 509 -3 130 2]]
} -result {4.0000 4.0000}

test ratio-2 {a low range that gives its dark code fails} -body {
    measure::code_ratio 515 3 2 2
} -returnCodes error -match glob -result {*equals its dark code*}

test ratio-3 {a garbled code fails} -body {
    measure::code_ratio 515 3 12x6 -2
} -returnCodes error -match glob -result {*is not a number*}

# Write a run of the row benches: rows.txt as the column include writes it and
# the logic's code lines in run.log. Each row is a dict of reset and code
# counts (code empty for a row that never crosses), col step, over and x, and
# optionally the column line's reset level and its creep per count after the
# transfer, and the photodiode well's level against vpin after the transfer
# (4.7 mV below it otherwise).
proc column_run {folder rows} {
    set period 4e-9
    set length 1500
    set events {}
    set index 0
    foreach row $rows {
        set start [expr {($index * $length + 10) * $period + 0.5e-9}]
        dict set row start $start
        lappend events $row
        incr index
    }
    set lines [list "time ramp_rst az_amp cmp col ramp over x amp_out gate_amp gate_cmp gate_load well_over_pin"]
    set log ""
    set end [expr {([llength $rows] * $length + 10) * $period}]
    set over 0.0
    for {set ns 0} {$ns * 1e-9 < $end} {incr ns} {
        set time [expr {$ns * 1e-9}]
        set ramp_rst 1.2
        set az_amp 1.2
        set cmp 1.2
        set col 1.5
        set ramp 1.8
        set x 0.6
        set amp_out 0.65
        set well -4.7e-3
        foreach row $events {
            set count [expr {($time - [dict get $row start]) / $period}]
            if {$count < 0 || $count >= $length} {
                continue
            }
            set reset [dict get $row reset]
            set code [dict get $row code]
            if {($count >= 100 && $count < 140) || ($count >= 157 && $count < 221) || ($count >= 371 && $count < 1459)} {
                set ramp_rst 0.0
            }
            if {$count >= 137} {
                set az_amp 0.0
            }
            if {$count >= 157 + $reset && $count < 221} {
                set cmp 0.0
            }
            if {$code ne "" && $count >= 371 + $reset + $code} {
                set cmp 0.0
            }
            if {$code eq "" && $count >= 1465} {
                set cmp 0.0
            }
            set level [expr {[dict exists $row level] ? [dict get $row level] : 1.5}]
            set col $level
            if {$count >= 241} {
                set col [expr {$level - [dict get $row step]}]
            }
            if {[dict exists $row well] && $count >= 300} {
                set well [dict get $row well]
            }
            if {[dict exists $row creep] && $count >= 300} {
                set col [expr {$col + [dict get $row creep] * ($count - 300)}]
            }
            if {$count >= 371 && $count < 1459} {
                set ramp [expr {1.8 - 0.5e-3 * ($count - 371)}]
            }
            if {$count >= 1459} {
                set over [dict get $row over]
            }
            if {$count >= 241 && $count < 1459} {
                set x [dict get $row x]
            }
            if {$count >= 250} {
                set rise [lindex [second_order 0.3 [list [expr {($count - 250) * $period}]]] 0]
                set amp_out [expr {0.65 + [dict get $row clamp] * $rise}]
            }
        }
        # a steady gate, a gate kicked while cmp is low, and a gate creeping 1 mV/us
        set gate_cmp [expr {$cmp < 0.6 ? 0.3502 : 0.35}]
        lappend lines [list $time $ramp_rst $az_amp $cmp $col $ramp $over $x $amp_out 2.1 $gate_cmp \
            [expr {0.57 + 1e3 * $time}] $well]
    }
    foreach row $events {
        append log "reset_count = [expr {int([dict get $row reset])}]\n"
        if {[dict get $row code] ne ""} {
            append log "row_code = [expr {round([dict get $row code])}] row_under = 0\n"
        }
    }
    file mkdir $folder
    set handle [open [file join $folder rows.txt] w]
    puts $handle [join $lines "\n"]
    close $handle
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $log
    close $handle
    return $folder
}

# Run the column post script on a folder, at vddl = 1.2 V
proc post {bench folder} {
    global script_dir
    set script [file join $script_dir .. scripts column_post.tcl]
    exec env SIGNOFF_VDDL=1.2 SIGNOFF_TEMP=27 tclsh $script $bench $folder 2>@1
}

# Read the figures that a script printed
proc figures {text} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

set script_dir [file dirname [file normalize [info script]]]
set dark {reset 32 code 3.25 step 0.0 over 0.0 x 0.6 clamp 0.0}
set bright {reset 32 code {} step 0.6 over 1.2 x 1.3 clamp 0.75}

test post-1 {the over-exposure run gives lag, steady rows, x margin and the clamp's ringing} -body {
    set folder [column_run [makeDirectory over_run] [list \
        [dict replace $dark code 3.0] $dark $bright [dict replace $dark code 3.75]]]
    set found [figures [post overexposure $folder]]
    list [format %.3f [dict get $found steady_lsb]] [format %.3f [dict get $found lag_lsb]] \
        [dict get $found over_bright] [dict get $found over_dark] [format %.1f [dict get $found x_margin_mv]] \
        [format %.0f [dict get $found clamp_ring_pct]] [format %.1f [dict get $found col_step_bright_mv]] \
        [dict get $found well_over_pin_uv]
} -result {0.250 0.500 1 0 200.0 14 600.0 0}

test post-1b {a well that passes its pinning voltage in the bright row gives its highest level in uV} -body {
    set folder [column_run [makeDirectory over_well_run] [list \
        $dark $dark [dict replace $bright well 2.5e-6] [dict replace $dark well 1e-6]]]
    format %.2f [dict get [figures [post overexposure $folder]] well_over_pin_uv]
} -result {2.50}

test post-2 {a row that never crosses without the over flag fails} -body {
    set folder [column_run [makeDirectory unflagged_run] [list \
        $dark $dark [dict replace $bright over 0.0] $dark]]
    post overexposure $folder
} -returnCodes error -match glob -result {*did not flag it over*}

test post-3 {a table without the over column fails} -body {
    set folder [column_run [makeDirectory no_over_run] [list $dark $dark $bright $dark]]
    set path [file join $folder rows.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set handle [open $path w]
    foreach line $lines {
        puts $handle [join [lreplace [regexp -all -inline {\S+} $line] 6 6] " "]
    }
    close $handle
    post overexposure $folder
} -returnCodes error -match glob -result {*no column over*}

test post-4 {the full-scale row gives its flag and the full scale from the ramp slope} -body {
    set folder [column_run [makeDirectory full_run] [list [dict replace $dark code 1000 step 0.125]]]
    set found [figures [post full_scale $folder]]
    list [dict get $found over_flag] [format %.1f [dict get $found full_scale_mv]] [dict get $found code_full]
} -result {0 128.0 1000}

test post-5 {a full-scale row over the range keeps its flag and its slope} -body {
    set folder [column_run [makeDirectory full_over_run] [list [dict replace $bright step 0.125]]]
    set found [figures [post full_scale $folder]]
    list [dict get $found over_flag] [format %.1f [dict get $found full_scale_mv]] [dict exists $found code_full]
} -result {1 128.0 0}

test post-6 {gates are read just before the crossings: a kick after them is not drift, a creep is} -body {
    set mid {reset 30 code 500.5 step 0.06 over 0.0 x 0.6 clamp 0.0}
    set folder [column_run [makeDirectory gate_run] [list $dark $mid]]
    set found [figures [post conversion $folder]]
    set first [expr {(10 + 157 + 32 - 2) * 4e-9 + 0.5e-9}]
    set last [expr {(1500 + 10 + 371 + 30 + 500.5 - 2) * 4e-9 + 0.5e-9}]
    list [format %.1f [dict get $found gate_amp_drift_uv]] [format %.1f [dict get $found gate_cmp_drift_uv]] \
        [near [dict get $found gate_load_drift_uv] [expr {1e9 * ($last - $first)}] 10]
} -result {0.0 0.0 1}

# Write an ascii raw file of noise densities, one list of values a vector
proc write_raw {path names columns} {
    set handle [open $path w]
    puts $handle "Title: noise"
    puts $handle "Plotname: Noise Spectral Density Curves"
    puts $handle "No. Variables: [llength $names]"
    puts $handle "No. Points: [llength [lindex $columns 0]]"
    puts $handle "Variables:"
    set index 0
    foreach name $names {
        puts $handle "\t$index\t$name\tvoltage-density"
        incr index
    }
    puts $handle "Values:"
    for {set point 0} {$point < [llength [lindex $columns 0]]} {incr point} {
        set first 1
        foreach column $columns {
            if {$first} {
                puts $handle "$point\t[lindex $column $point]"
                set first 0
            } else {
                puts $handle "\t[lindex $column $point]"
            }
        }
    }
    close $handle
    return $path
}

set raw_names {frequency onoise_spectrum onoise_n.xa.nsg13_lv_pmos onoise_n.xa.nsg13_lv_pmos_flicker
    onoise_r.xb.r1 onoise_r.xb.r1_thermal {onoise_n.xc.nr1_body thermal noise}}
set raw_columns {{0 5e5 1e6} {9e-6 9e-6 9e-6} {1e-6 1e-6 1e-6} {7e-6 7e-6 7e-6} {2e-6 2e-6 2e-6}
    {8e-6 8e-6 8e-6} {6e-6 6e-6 6e-6}}

test raw-1 {sources are weighted, referred through the gain and sorted, parts left out} -body {
    set path [write_raw [makeFile {} sources.raw] $raw_names $raw_columns]
    set sources [measure::noise_sources [measure::read_raw $path] 2.0 0]
    lmap source $sources {list [lindex $source 0] [format %.3g [lindex $source 1]]}
} -result {{r.xb.r1 1e-06} {n.xa.nsg13_lv_pmos 2.5e-07}}

test raw-2 {a garbled value fails} -body {
    set columns [lreplace $raw_columns 2 2 {1e-6 garbled 1e-6}]
    measure::read_raw [write_raw [makeFile {} garbled.raw] $raw_names $columns]
} -returnCodes error -match glob -result {*'garbled' is not a number*}

test raw-3 {a missing raw file fails} -body {
    measure::read_raw /nonexistent/sources.raw
} -returnCodes error -match glob -result {*no raw file*}

test raw-4 {a cut raw file fails} -body {
    set path [write_raw [makeFile {} cut.raw] $raw_names $raw_columns]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 end-20]
    close $handle
    measure::read_raw $path
} -returnCodes error -match glob -result {*values, not 3 points*}

test raw-5 {vectors with no source fail} -body {
    measure::noise_sources [dict create frequency {0 1e6} onoise_spectrum {1e-6 1e-6}] 2.0 0
} -returnCodes error -match glob -result {*no source*}

test post-6 {the dark row's column change between its flips keeps its sign, and its size in LSB} -body {
    set mid [dict replace $dark code 500 step 0.0625]
    lmap creep {1e-6 -1e-6} {
        set folder [column_run [makeDirectory creep_run_$creep] [list [dict replace $dark code 0 creep $creep] $mid]]
        set found [figures [post conversion $folder]]
        list [format %.1f [dict get $found dark_col_change_uv]] [format %.3f [dict get $found dark_col_change_lsb]]
    }
} -result {{103.0 0.844} {-103.0 0.844}}

# Eight rows of the history run, with the half-scale row after the bright rows
# a little off the same row after the dark row
proc history_rows {shift level} {
    global dark
    set bright [dict replace $dark code 920 step 0.45]
    list [dict replace $dark code -2] [dict replace $dark code 126 step 0.03] $bright $bright $bright \
        [dict replace $dark code [expr {515 + $shift}] step 0.0625 level $level] [dict replace $dark code 3] \
        [dict replace $dark code 515 step 0.0625]
}

test post-7 {the history run gives the shifts after bright rows either way, and the code ratio} -body {
    lmap {shift level} {0.5 1.497 -0.75 1.504} {
        set folder [column_run [makeDirectory history_run_$shift] [history_rows $shift $level]]
        set found [figures [post history $folder]]
        list [format %.2f [dict get $found code_shift_lsb]] [format %.3f [dict get $found col_reset_shift_mv]] \
            [format %.4f [dict get $found code_ratio]]
    }
} -result {{0.50 3.000 4.0000} {0.75 4.000 4.0000}}

test post-8 {a history run without its eight rows fails} -body {
    set folder [column_run [makeDirectory history_short_run] [lrange [history_rows 0 1.5] 0 6]]
    post history $folder
} -returnCodes error -match glob -result {*needs eight rows, found 7*}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
