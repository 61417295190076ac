# Tests of the plot driver's readings

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]

# Write the test runs under build/
set folder [file normalize [file join $here .. build tests plots]]
file mkdir $folder
configure -tmpdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Lay out a row run as signoff leaves it in .../spec/BENCH/CORNER
#
# Each row is a dict of range, share, step (V on the column) and code. Its
# ramp_rst falls three times a row as the logic's does, and cmp falls at the
# reset and the signal crossings.
proc fake_run {name bench rows {inl ""}} {
    set period 4e-9
    set length 1500
    set run [file join [makeDirectory $name] spec $bench tt]
    file mkdir $run

    # deck with its start, gain and photodiode sources
    set starts {}
    set gains {}
    set pulses {}
    set index 0
    foreach row $rows {
        set start [expr {($index * $length + 10) * $period}]
        set begin [format %.4fu [expr {$start * 1e6 - 0.0003}]]
        set rise [format %.4fu [expr {$start * 1e6}]]
        lappend starts "$begin 0 $rise {vddl} [format %.4fu [expr {$start * 1e6 + 0.04}]] {vddl} [format %.4fu [expr {$start * 1e6 + 0.0403}]] 0"
        lappend gains "$begin [expr {[dict get $row range] eq "high" ? "{vddl}" : 0}]"
        if {[dict get $row share] > 0} {
            set on [expr {$start * 1e6 + 0.06}]
            lappend pulses "[format %.4fu $on] 0 [format %.4fu [expr {$on + 0.0005}]] {[dict get $row share]*q_fs/200n} [format %.4fu [expr {$on + 0.2}]] {[dict get $row share]*q_fs/200n} [format %.4fu [expr {$on + 0.2005}]] 0"
        }
        incr index
    }
    set handle [open [file join $run run.sp] w]
    puts $handle "* run at tt, 3.3 V, 27 C\n.param vddl=1.2\n.param q_fs=4.727f"
    puts $handle "Vstart start_a 0 pwl(0 0\n+ [join $starts "\n+ "])"
    puts $handle "Vgain gain_hi_a 0 pwl(0 0 [join $gains { }])"
    puts $handle "Ipd xpd.well 0 pwl(0 0\n+ [join $pulses "\n+ "])"
    close $handle

    # waveforms at 1 ns
    set handle [open [file join $run rows.txt] w]
    puts $handle "time ramp_rst cmp col"
    set end [expr {([llength $rows] * $length + 10) * 4}]
    for {set ns 0} {$ns < $end} {incr ns} {
        set time [expr {$ns * 1e-9}]
        set ramp_rst 1.2
        set cmp 1.2
        set col 1.5
        set index 0
        foreach row $rows {
            set count [expr {($ns - ($index * $length + 10) * 4) / 4.0}]
            incr index
            if {$count < 0 || $count >= $length} {
                continue
            }
            if {($count >= 100 && $count < 140) || ($count >= 157 && $count < 221) || ($count >= 371 && $count < 1459)} {
                set ramp_rst 0.0
            }
            if {($count >= 189 && $count < 221) || ($count >= 371 + 32 + [dict get $row code] && $count < 1459)} {
                set cmp 0.0
            }
            if {$count >= 300} {
                set col [expr {1.5 - [dict get $row step]}]
            }
        }
        puts $handle "$time $ramp_rst $cmp $col"
    }
    close $handle
    if {$inl ne ""} {
        set handle [open [file join $run post.log] w]
        puts $handle "column_post: linearity from $run\ninl_lsb = $inl"
        close $handle
    }
    return $run
}

# Five high-gain rows, 8 codes a millivolt, with the middle row 0.5 codes high
proc linearity_rows {} {
    set rows {}
    foreach share {0.05 0.25 0.45 0.65 0.85} code {50 250 450.5 650 850} {
        set step [expr {($code - ($code == 450.5 ? 0.5 : 0)) / 8000.0}]
        lappend rows [dict create range high share $share step $step code $code]
    }
    return $rows
}

# decks
test deck-1 {each row gets its range and its share of the full-scale charge} -body {
    set run [fake_run ratio gain_ratio [list [dict create range high share 0.9 step 0.1 code 900] \
        [dict create range low share 3.6 step 0.4 code 920] [dict create range high share 0 step 0 code 0.4]]]
    lmap row [plots::deck_rows $run] {list [dict get $row range] [dict get $row share]}
} -result {{high 0.9} {low 3.6} {high 0.0}}

test deck-2 {the charge is the share of q_fs} -body {
    set run [fake_run charge gain_ratio [list [dict create range high share 0.5 step 0.06 code 500]]]
    near [dict get [lindex [plots::deck_rows $run] 0] charge] 2.3635e-15 1e-19
} -result 1

test deck-3 {a deck without its photodiode source fails} -body {
    set run [fake_run no_pd gain_ratio [list [dict create range high share 0.5 step 0.06 code 500]]]
    set path [file join $run run.sp]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all -line {^(Ipd|\+ \d\S* 0 \S+ \{0\.5).*$} $text {} text
    set handle [open $path w]
    puts $handle $text
    close $handle
    plots::deck_rows $run
} -returnCodes error -result {plots: the deck has no source Ipd}

test deck-4 {an unreadable photodiode level fails} -body {
    set run [fake_run odd_pd gain_ratio [list [dict create range high share 0.5 step 0.06 code 500]]]
    set path [file join $run run.sp]
    set handle [open $path r]
    set text [string map {{0.5*q_fs/200n} {q_half}} [read $handle]]
    close $handle
    set handle [open $path w]
    puts $handle $text
    close $handle
    plots::deck_rows $run
} -returnCodes error -match glob -result {*cannot read the photodiode level*}

# rows, INL and conversion
test rows-1 {codes and column steps of each row} -body {
    set run [fake_run rows linearity [linearity_rows] 0.4]
    lmap row [plots::run_rows $run] {list [format %.2f [dict get $row code]] [format %.5f [dict get $row col_step]]}
} -result {{50.00 0.00625} {250.00 0.03125} {450.50 0.05625} {650.00 0.08125} {850.00 0.10625}}

test inl-1 {the middle level sits 0.5 LSB above the end-point line} -body {
    set run [fake_run inl linearity [linearity_rows] 0.5]
    lmap point [plots::linearity_inl $run] {list [format %.0f [lindex $point 0]] [format %.2f [lindex $point 1]]}
} -result {{5 0.00} {25 0.00} {45 0.50} {65 0.00} {85 0.00}}

test inl-2 {a bench log that disagrees with the plot fails} -body {
    plots::linearity_inl [fake_run inl_twice linearity [linearity_rows] 1.0]
} -returnCodes error -match glob -result {*against the bench's 1.0}

test inl-3 {a run without its bench log fails} -body {
    plots::linearity_inl [fake_run inl_no_log linearity [linearity_rows]]
} -returnCodes error -match glob -result {*no bench log at*}

test inl-4 {a run without rows.txt fails} -body {
    set run [fake_run inl_no_rows linearity [linearity_rows] 0.5]
    file delete [file join $run rows.txt]
    plots::linearity_inl $run
} -returnCodes error -match glob -result {*no table at*}

test conversion-1 {electrons per LSB from the end points, and the column's full scale} -body {
    set figures [dict get [plots::conversion [list [fake_run convert linearity [linearity_rows] 0.5]]] high]
    list [near [dict get $figures electrons] [expr {0.8 * 4.727e-15 / 1.602176634e-19 / 800.0}] 1e-3] \
        [near [dict get $figures column_mv] 128.0 0.05]
} -result {1 1}

test conversion-2 {a single low-gain row gives its charge over its code} -body {
    set run [fake_run convert_low gain_ratio [list [dict create range high share 0.9 step 0.1 code 900] \
        [dict create range low share 3.6 step 0.4 code 900] [dict create range high share 0 step 0 code 0]]]
    set found [plots::conversion [list $run]]
    list [near [dict get $found low electrons] [expr {3.6 * 4.727e-15 / 1.602176634e-19 / 900.0}] 1e-3] \
        [near [dict get $found high electrons] [expr {0.9 * 4.727e-15 / 1.602176634e-19 / 900.0}] 1e-3]
} -result {1 1}

# model tables
test table-1 {a header line is skipped and a range word is kept} -body {
    plots::read_model_table [makeFile "range charge_c code\nhigh 1e-15 200.5\nlow 4e-15 201\n" transfer.txt] 3 1
} -result {{high 1e-15 200.5} {low 4e-15 201}}

test table-2 {a garbled line after the header fails} -body {
    plots::read_model_table [makeFile "level model_code transistor_code\n5 52 52\n25 2x0 260\n" agreement.txt] 3
} -returnCodes error -match glob -result {*line 3 is garbled*}

test table-3 {a table without data fails} -body {
    plots::read_model_table [makeFile "level model_code transistor_code\n" empty.txt] 3
} -returnCodes error -match glob -result {*holds no data}

test dnl-2 {a histogram with a gap in its codes fails} -body {
    plots::dnl_points [makeFile "0 900\n1 100\n3 50\n4 100\n" gap.txt]
} -returnCodes error -match glob -result {*code 2 was due}

test dnl-1 {DNL about the mean hits, end codes left out} -body {
    lassign [plots::dnl_points [makeFile "# code hits\n0 900\n1 100\n2 150\n3 50\n4 100\n5 700\n" dnl.txt]] points mean
    list $mean [lmap point $points {list [lindex $point 0] [format %.2f [lindex $point 1]]}]
} -result {100.0 {{1 0.00} {2 0.50} {3 -0.50} {4 0.00}}}

test level-1 {model levels as shares or percent both give percent, others fail} -body {
    list [plots::level_percent 0.25 0.85] [plots::level_percent 25 85] [catch {plots::level_percent 0.1 150}]
} -result {25.0 25 1}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
