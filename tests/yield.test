# Tests of the yield script

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts yield.tcl]

# Write the test records under build/
set folder [file normalize [file join $here .. build tests yield]]
file mkdir $folder
configure -tmpdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Write a report as make mismatch leaves it
proc report_file {name offset gain {run 300} {failed 0}} {
    makeFile "Column fixed-pattern noise from $run mismatch samples
Written by scripts/mismatch_report.tcl (make mismatch) from an extracted layout for the drawn blocks and schematics for the rest.
Run: signoff sim signoff/column.toml fpn --corner ss_cold --samples $run -j 3

Corner                             ss_cold
Samples run                        $run
Failed runs                        $failed
Outside 2 LSB or 1% of the mean    0

Figure                      Sigma             95% interval
Offset (LSB)               $offset     0.0956 to     0.1122
Gain over mean (%)         $gain     0.0718 to     0.0843
" $name
}

# Write a table of short runs
proc table_file {name lines} {
    makeFile "Column fixed-pattern noise from 30 mismatch samples at each corner

Corner    Samples  Failed  Offset_LSB  Gain_pct  Netlist    Run
[join $lines \n]
" $name
}

# normal tail, typed-in table values
test tail-1 {two-sided tails at 2, 3 and 4 sigma} -body {
    list [relative [yield::two_sided_tail 2.0] 0.0455003 1e-5] [relative [yield::two_sided_tail 3.0] 0.00269980 1e-5] \
        [relative [yield::two_sided_tail 4.0] 6.33425e-5 1e-5]
} -result {1 1 1}

test tail-2 {the far tail at 10 sigma keeps its digits} -body {
    relative [yield::two_sided_tail 10.0] 1.52397e-23 1e-5
} -result 1

test tail-3 {z = 5.03 for a two-sided rate of 4.9e-7} -body {
    near [yield::tail_z 4.9e-7] 5.03 0.002
} -result 1

test tail-4 {z = 1.96 for a two-sided 5 percent} -body {
    near [yield::tail_z 0.05] 1.95996 1e-4
} -result 1

test tail-5 {a tail of 0 or 1 fails} -body {
    yield::tail_z 0
} -returnCodes error -match glob -result {yield: a tail probability must lie between 0 and 1*}

test tail-6 {a negative z fails} -body {
    yield::two_sided_tail -1
} -returnCodes error -match glob -result {yield: z must be*}

# chi-square quantiles, typed-in table values
test chi2-1 {29 degrees of freedom} -body {
    list [near [yield::chi2_quantile 29 0.025] 16.047 0.002] [near [yield::chi2_quantile 29 0.975] 45.722 0.002]
} -result {1 1}

test chi2-2 {1, 10 and 100 degrees of freedom} -body {
    list [near [yield::chi2_quantile 1 0.025] 0.000982 2e-6] [near [yield::chi2_quantile 1 0.975] 5.024 0.002] \
        [near [yield::chi2_quantile 10 0.025] 3.247 0.002] [near [yield::chi2_quantile 10 0.975] 20.483 0.002] \
        [near [yield::chi2_quantile 100 0.025] 74.222 0.002] [near [yield::chi2_quantile 100 0.975] 129.561 0.002]
} -result {1 1 1 1 1 1}

test chi2-3 {a 30-sample sigma spans 0.796 to 1.344 of itself, lower bound first} -body {
    lassign [yield::sigma_interval 1.0 30] low high
    list [near $low 0.7964 0.0005] [near $high 1.3443 0.0005]
} -result {1 1}

test chi2-4 {a fractional degree of freedom fails} -body {
    yield::chi2_quantile 2.5 0.5
} -returnCodes error -match glob -result {yield: degrees of freedom*}

test chi2-5 {a probability outside 0 to 1 fails} -body {
    yield::chi2_quantile 29 1.0
} -returnCodes error -match glob -result {*outside 0 to 1}

# array yield
test array-1 {2048 columns at 4.9e-7 keep 99.9 percent of arrays} -body {
    near [yield::array_yield 4.885e-7] 0.999 2e-5
} -result 1

test array-2 {the budget for 99.9 percent of 2048 columns is 4.885e-7} -body {
    relative [yield::column_budget] 4.885e-7 1e-3
} -result 1

test array-3 {a tiny rate keeps its digits in 1 - P} -body {
    relative [yield::array_failure 1e-20] 2.048e-17 1e-6
} -result 1

test array-4 {offset sigma 0.4 LSB alone puts the 2 LSB window at 5 sigma} -body {
    near [yield::array_yield [yield::column_failure 0.4 0]] 0.998827 5e-6
} -result 1

test array-5 {gain sigma 0.2 percent alone puts the 1 percent window at 5 sigma} -body {
    near [yield::array_yield [yield::column_failure 0 0.2]] 0.998827 5e-6
} -result 1

test array-6 {offset and gain failures add} -body {
    set both [yield::column_failure 0.4 0.2]
    relative $both [expr {2 * 5.73303e-7}] 1e-4
} -result 1

test array-7 {a negative sigma fails} -body {
    yield::column_failure -0.1 0.1
} -returnCodes error -match glob -result {yield: a sigma must be*}

test limits-1 {largest sigmas for 99.9 percent of arrays, split equally and alone} -body {
    set limits [yield::sigma_limits]
    list [near [dict get $limits offset_both] 0.3875 0.0005] [near [dict get $limits gain_both] 0.1937 0.0005] \
        [near [dict get $limits offset_alone] 0.3976 0.0005] [near [dict get $limits gain_alone] 0.1988 0.0005]
} -result {1 1 1 1}

# failed runs, typed-in Clopper-Pearson bounds
test rate-1 {no failure in 30 bounds the rate at 0.1157} -body {
    lassign [yield::rate_interval 0 30] low high
    list $low [near $high 0.1157 0.0002]
} -result {0.0 1}

test rate-2 {one failure in 300 lies between 8.44e-5 and 0.0184, lower bound first} -body {
    lassign [yield::rate_interval 1 300] low high
    list [relative $low 8.439e-5 1e-3] [near $high 0.01843 0.0001]
} -result {1 1}

test rate-3 {two failures in 30 reach 0.2207} -body {
    near [lindex [yield::rate_interval 2 30] 1] 0.2207 0.0002
} -result 1

test rate-4 {more failures than runs fail} -body {
    yield::rate_interval 31 30
} -returnCodes error -result {yield: cannot bound 31 failures in 30 trials}

test rate-5 {a failed run counts against the array, even at its lower bound} -body {
    set record [yield::evaluate [dict create corner ss_cold run_count 300 failed 1 samples 299 offset 0.06 gain 0.084]]
    list [near [dict get $record failed_arrays_low] 0.1584 0.001] [expr {[dict get $record failed_arrays] > 0.99}]
} -result {1 1}

# records
test record-1 {a make mismatch report gives its sigmas and good samples} -body {
    set record [lindex [yield::read_records [report_file good.txt 0.1032 0.0776 300 4]] 0]
    list [dict get $record corner] [dict get $record samples] [dict get $record offset] [dict get $record gain]
} -result {ss_cold 296 0.1032 0.0776}

test record-2 {a table gives one record a corner} -body {
    set records [yield::read_records [table_file short.txt {
        "tt        30       0       0.069       0.088     extracted  signoff run signoff/column.toml"
        "ss_hot    30       2       0.062       0.093     extracted  signoff sim signoff/column.toml fpn --corner ss_hot --samples 30"}]]
    lmap record $records {list [dict get $record corner] [dict get $record samples] [dict get $record offset] \
        [dict get $record gain] [dict get $record netlist]}
} -result {{tt 30 0.069 0.088 extracted} {ss_hot 28 0.062 0.093 extracted}}

test record-3 {a missing record fails} -body {
    yield::read_records [file join $folder nothing.txt]
} -returnCodes error -match glob -result {yield: no record at*}

test record-4 {a report with a garbled sigma fails} -body {
    yield::read_records [report_file garbled.txt 0.10x2 0.0776]
} -returnCodes error -match glob -result {*gives '0.10x2' for offset}

test record-5 {a report without its gain line fails} -body {
    set path [report_file cut.txt 0.1032 0.0776]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line {^Gain over mean.*$} $text {} text
    yield::read_records [makeFile $text cut.txt]
} -returnCodes error -match glob -result {*has no line for gain}

test record-6 {a table line with a field missing fails} -body {
    yield::read_records [table_file short_line.txt {"tt        30       0.069       0.088     extracted"}]
} -returnCodes error -match glob -result {*is garbled*}

test record-7 {a table with a sigma that is not a number fails} -body {
    yield::read_records [table_file word.txt {"tt        30       0       low       0.088     extracted  signoff run"}]
} -returnCodes error -match glob -result {*gives 'low' for the offset at tt}

test record-8 {a table without its header fails} -body {
    yield::read_records [makeFile "tt 30 0 0.069 0.088 extracted signoff run\n" headless.txt]
} -returnCodes error -match glob -result {*has no table header}

test record-9 {a report with fewer than two good samples fails} -body {
    yield::read_records [report_file few.txt 0.1032 0.0776 3 2]
} -returnCodes error -match glob -result {*too few for a sigma}

# evaluation and the worst record
test evaluate-1 {the upper bound is the larger one and raises the failures} -body {
    set record [yield::evaluate [dict create corner tt run_count 30 failed 0 samples 30 offset 0.5 gain 0.25]]
    list [near [dict get $record offset_high] [expr {0.5 * 1.3443}] 0.001] \
        [near [dict get $record gain_low] [expr {0.25 * 0.7964}] 0.001] \
        [expr {[dict get $record failure_high] > [dict get $record failure]}]
} -result {1 1 1}

test worst-1 {the worst record is found in either order} -body {
    set small [yield::evaluate [dict create corner tt run_count 30 failed 0 samples 30 offset 0.1 gain 0.10]]
    set large [yield::evaluate [dict create corner ss_hot run_count 30 failed 0 samples 30 offset 0.1 gain 0.12]]
    list [dict get [yield::worst [list $small $large]] corner] [dict get [yield::worst [list $large $small]] corner]
} -result {ss_hot ss_hot}

test report-1 {the report names the worst record and the limits} -body {
    set text [yield::report [list [table_file both.txt {
        "tt        30       0       0.069       0.088     extracted  signoff run signoff/column.toml"
        "ss_hot    30       0       0.062       0.093     extracted  signoff sim"}]]]
    list [regexp {Worst at the upper bounds: ss_hot, 30 samples} $text] \
        [regexp {split equally \(z 5.16\d\): offset 0.38\d LSB and gain 0.19\d%} $text]
} -result {1 1}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
