# Column yield from recorded mismatch runs

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval yield {
    # the array and each column's window about the array's mean
    variable columns 2048
    variable offset_window 2.0
    variable gain_window 1.0
    variable keep 0.999
}

proc yield::fail {message} {
    error "yield: $message"
}

# Give log(1 + x) and exp(x) - 1 without losing a small x
proc yield::log1p {x} {
    if {abs($x) < 1e-5} {
        return [expr {$x - $x * $x / 2.0 + $x ** 3 / 3.0}]
    }
    return [expr {log(1.0 + $x)}]
}

proc yield::expm1 {x} {
    if {abs($x) < 1e-5} {
        return [expr {$x + $x * $x / 2.0 + $x ** 3 / 6.0}]
    }
    return [expr {exp($x) - 1.0}]
}

# Give the complementary error function, to 1.2e-7 of itself
#
# This is the Chebyshev fit of Numerical Recipes (erfcc), whose error is
# relative, so the far tails that the yield needs keep their digits.
proc yield::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set sum 0.17087277
    foreach coefficient {-0.82215223 1.48851587 -1.13520398 0.27886807 -0.18628806 0.09678418 0.37409196 1.00002368 -1.26551223} {
        set sum [expr {$coefficient + $t * $sum}]
    }
    set value [expr {$t * exp(-$z * $z + $sum)}]
    return [expr {$x >= 0 ? $value : 2.0 - $value}]
}

# Give the probability that a normal value lies beyond z sigma on either side
proc yield::two_sided_tail {z} {
    if {![string is double -strict $z] || $z < 0} {
        fail "z must be a number of at least 0, not '$z'"
    }
    return [erfc [expr {$z / sqrt(2.0)}]]
}

# Find the z whose two-sided tail is a given probability, by bisection
proc yield::tail_z {probability} {
    if {![string is double -strict $probability] || $probability <= 0 || $probability >= 1} {
        fail "a tail probability must lie between 0 and 1, not '$probability'"
    }
    set low 0.0
    set high 38.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[two_sided_tail $middle] > $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Give ln Gamma(x) for x of at least 0.5 (Lanczos, g = 7)
proc yield::ln_gamma {x} {
    if {$x < 0.5} {
        fail "ln_gamma needs x of at least 0.5, not $x"
    }
    set coefficients {676.5203681218851 -1259.1392167224028 771.32342877765313 -176.61502916214059
        12.507343278686905 -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    set z [expr {$x - 1.0}]
    set sum 0.99999999999980993
    set index 0
    foreach coefficient $coefficients {
        incr index
        set sum [expr {$sum + $coefficient / ($z + $index)}]
    }
    set t [expr {$z + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1.0)) + ($z + 0.5) * log($t) - $t + log($sum)}]
}

# Give the regularized lower incomplete gamma function P(a, x)
#
# The series converges fast below a + 1, and Lentz's continued fraction for
# the upper part above it.
proc yield::gamma_p {a x} {
    if {$a <= 0} {
        fail "gamma_p needs a above 0, not $a"
    }
    if {$x <= 0} {
        return 0.0
    }
    set front [expr {-$x + $a * log($x) - [ln_gamma $a]}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                break
            }
        }
        return [expr {$sum * exp($front)}]
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1.0) < 1e-16} {
            break
        }
    }
    return [expr {1.0 - exp($front) * $h}]
}

proc yield::chi2_cdf {freedom x} {
    return [gamma_p [expr {$freedom / 2.0}] [expr {$x / 2.0}]]
}

# Find the chi-square quantile of a probability by bisection on the distribution
proc yield::chi2_quantile {freedom probability} {
    if {![string is integer -strict $freedom] || $freedom < 1} {
        fail "degrees of freedom must be a whole number of at least 1, not '$freedom'"
    }
    if {![string is double -strict $probability] || $probability <= 0 || $probability >= 1} {
        fail "probability $probability is outside 0 to 1"
    }
    set low 0.0
    set high [expr {$freedom + 20.0 * sqrt(2.0 * $freedom) + 20.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[chi2_cdf $freedom $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Bound a sample sigma of count values at 95% confidence
proc yield::sigma_interval {sigma count} {
    set freedom [expr {$count - 1}]
    set upper [chi2_quantile $freedom 0.975]
    set lower [chi2_quantile $freedom 0.025]
    return [list [expr {$sigma * sqrt($freedom / $upper)}] [expr {$sigma * sqrt($freedom / $lower)}]]
}

# Give the probability of at most k failures in n trials at a rate p
proc yield::binomial_cdf {k n p} {
    if {$p <= 0} {
        return 1.0
    }
    if {$p >= 1} {
        return [expr {$k >= $n ? 1.0 : 0.0}]
    }
    set sum 0.0
    for {set i 0} {$i <= $k} {incr i} {
        set log_term [expr {[ln_gamma [expr {$n + 1.0}]] - [ln_gamma [expr {$i + 1.0}]] - [ln_gamma [expr {$n - $i + 1.0}]]
            + $i * log($p) + ($n - $i) * [log1p [expr {-$p}]]}]
        set sum [expr {$sum + exp($log_term)}]
    }
    return [expr {min($sum, 1.0)}]
}

# Bound a failure rate of k in n at 95% confidence (Clopper-Pearson)
proc yield::rate_interval {k n} {
    if {![string is integer -strict $k] || ![string is integer -strict $n] || $k < 0 || $n < 1 || $k > $n} {
        fail "cannot bound $k failures in $n trials"
    }
    set low 0.0
    if {$k > 0} {
        set bottom 0.0
        set top [expr {double($k) / $n}]
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($bottom + $top)}]
            if {[binomial_cdf [expr {$k - 1}] $n $middle] > 0.975} {
                set bottom $middle
            } else {
                set top $middle
            }
        }
        set low [expr {0.5 * ($bottom + $top)}]
    }
    set high 1.0
    if {$k < $n} {
        set bottom [expr {double($k) / $n}]
        set top 1.0
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($bottom + $top)}]
            if {[binomial_cdf $k $n $middle] > 0.025} {
                set bottom $middle
            } else {
                set top $middle
            }
        }
        set high [expr {0.5 * ($bottom + $top)}]
    }
    return [list $low $high]
}

# Give the failure rate of one column, with offset and gain taken as independent
#
# The column fails when its offset lies beyond the offset window or its gain
# beyond the gain window, both about the array's mean. 2048 columns fix that
# mean to 1/45 of a sigma, so it is taken as exact.
proc yield::column_failure {offset_sigma gain_sigma} {
    variable offset_window
    variable gain_window
    foreach sigma [list $offset_sigma $gain_sigma] {
        if {![string is double -strict $sigma] || $sigma < 0} {
            fail "a sigma must be a number of at least 0, not '$sigma'"
        }
    }
    set offset_tail [expr {$offset_sigma == 0 ? 0.0 : [two_sided_tail [expr {$offset_window / $offset_sigma}]]}]
    set gain_tail [expr {$gain_sigma == 0 ? 0.0 : [two_sided_tail [expr {$gain_window / $gain_sigma}]]}]
    return [expr {$offset_tail + $gain_tail - $offset_tail * $gain_tail}]
}

# Give the share of arrays that fail, 1 - P_col^N, kept exact for tiny rates
proc yield::array_failure {rate {count ""}} {
    variable columns
    if {$count eq ""} {
        set count $columns
    }
    if {![string is double -strict $rate] || $rate < 0 || $rate > 1} {
        fail "a column failure rate must lie between 0 and 1, not '$rate'"
    }
    if {$rate == 1} {
        return 1.0
    }
    if {$rate == 0} {
        return 0.0
    }
    return [expr {-[expm1 [expr {$count * [log1p [expr {-$rate}]]}]]}]
}

proc yield::array_yield {rate {count ""}} {
    return [expr {1.0 - [array_failure $rate $count]}]
}

# Give the column failure rate that keeps a share of arrays
proc yield::column_budget {{share ""} {count ""}} {
    variable keep
    variable columns
    if {$share eq ""} {
        set share $keep
    }
    if {$count eq ""} {
        set count $columns
    }
    if {![string is double -strict $share] || $share <= 0 || $share >= 1} {
        fail "the share of arrays kept must lie between 0 and 1, not '$share'"
    }
    return [expr {-[expm1 [expr {log($share) / $count}]]}]
}

# Give the largest offset and gain sigmas that keep a share of arrays
#
# With both the column budget is split equally between offset and gain, so
# each takes half of it. Alone, each takes the whole budget.
proc yield::sigma_limits {{share ""}} {
    variable offset_window
    variable gain_window
    set budget [column_budget $share]
    set both [tail_z [expr {$budget / 2.0}]]
    set alone [tail_z $budget]
    return [dict create budget $budget z_both $both z_alone $alone \
        offset_both [expr {$offset_window / $both}] gain_both [expr {$gain_window / $both}] \
        offset_alone [expr {$offset_window / $alone}] gain_alone [expr {$gain_window / $alone}]]
}

# Read a whole record, failing if it is missing
proc yield::read_text {path} {
    if {[catch {measure::read_text $path record} text]} {
        fail "no record at $path"
    }
    return $text
}

proc yield::check_figure {path name value} {
    if {![string is double -strict $value] || $value != $value || $value <= 0} {
        fail "$path gives '$value' for $name"
    }
}

# Read a report of make mismatch as one record
proc yield::read_report {path} {
    set text [read_text $path]
    set record [dict create source $path]
    foreach {key pattern} {
        corner       {^Corner\s+(\S+)\s*$}
        run_count    {^Samples run\s+(\S+)\s*$}
        failed       {^Failed runs\s+(\S+)\s*$}
        offset       {^Offset \(LSB\)\s+(\S+)\s+\S+ to\s+\S+\s*$}
        gain         {^Gain over mean \(%\)\s+(\S+)\s+\S+ to\s+\S+\s*$}
        run          {^Run: (.+)$}
        netlist      {^Written by .* from (.+)\.\s*$}
    } {
        if {![regexp -line $pattern $text -> value]} {
            fail "$path has no line for $key"
        }
        dict set record $key [string trim $value]
    }
    foreach key {run_count failed} {
        if {![string is integer -strict [dict get $record $key]] || [dict get $record $key] < 0} {
            fail "$path gives '[dict get $record $key]' for $key"
        }
    }
    dict set record samples [expr {[dict get $record run_count] - [dict get $record failed]}]
    foreach key {offset gain} {
        check_figure $path $key [dict get $record $key]
    }
    if {[dict get $record samples] < 2} {
        fail "$path holds [dict get $record samples] good samples, too few for a sigma"
    }
    return [list $record]
}

# Read a table of short runs, one record a line after its Corner header
proc yield::read_table {path} {
    set lines [split [read_text $path] "\n"]
    set header [lsearch -regexp $lines {^Corner\s+Samples\s+Failed\s+Offset_LSB\s+Gain_pct\s+Netlist\s+Run\s*$}]
    if {$header < 0} {
        fail "$path has no table header"
    }
    set records {}
    set number $header
    foreach line [lrange $lines [expr {$header + 1}] end] {
        incr number
        if {[string trim $line] eq ""} {
            break
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> corner run_count failed offset gain netlist run]} {
            fail "$path line [expr {$number + 1}] is garbled: '$line'"
        }
        if {![string is integer -strict $run_count] || ![string is integer -strict $failed] || $failed < 0
                || $run_count - $failed < 2} {
            fail "$path gives '$run_count' samples with '$failed' failed for $corner"
        }
        set samples [expr {$run_count - $failed}]
        check_figure $path "the offset at $corner" $offset
        check_figure $path "the gain at $corner" $gain
        lappend records [dict create source $path corner $corner run_count $run_count failed $failed samples $samples \
            offset $offset gain $gain netlist $netlist run [string trim $run]]
    }
    if {[llength $records] == 0} {
        fail "$path holds no runs"
    }
    return $records
}

# Read a record file of either kind
proc yield::read_records {path} {
    set text [read_text $path]
    if {[regexp -line {^Run: } $text]} {
        return [read_report $path]
    }
    return [read_table $path]
}

# Add the bounds and the yields to one record
proc yield::evaluate {record} {
    set count [dict get $record samples]
    foreach key {offset gain} {
        lassign [sigma_interval [dict get $record $key] $count] low high
        dict set record ${key}_low $low
        dict set record ${key}_high $high
    }
    dict set record failure [array_failure [column_failure [dict get $record offset] [dict get $record gain]]]
    dict set record failure_high [array_failure [column_failure [dict get $record offset_high] [dict get $record gain_high]]]

    # failed runs taken as failing columns
    set failed [dict get $record failed]
    set total [dict get $record run_count]
    lassign [rate_interval $failed $total] low high
    dict set record rate [expr {double($failed) / $total}]
    dict set record rate_low $low
    dict set record rate_high $high
    dict set record failed_arrays_low [array_failure $low]
    dict set record failed_arrays [array_failure [dict get $record rate]]
    dict set record failed_arrays_high [array_failure $high]
    return $record
}

# Pick the record with the most arrays lost at its upper bounds
proc yield::worst {records} {
    set found [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[dict get $record failure_high] > [dict get $found failure_high]} {
            set found $record
        }
    }
    return $found
}

# Write the yield report of all records
proc yield::report {paths} {
    variable columns
    variable offset_window
    variable gain_window
    variable keep
    set records {}
    foreach path $paths {
        foreach record [read_records $path] {
            lappend records [evaluate $record]
        }
    }
    if {[llength $records] == 0} {
        fail "no records given"
    }

    set lines {}
    lappend lines "Column yield of a $columns-column array from recorded mismatch runs"
    lappend lines "Written by scripts/yield.tcl (make yield) from [join $paths {, }]."
    lappend lines "A column passes within $offset_window LSB of offset and $gain_window% of gain about the array's mean."
    lappend lines "Normal model, offset and gain independent, 95% chi-square bounds on n - 1 degrees of freedom."
    lappend lines ""
    lappend lines [format "%-8s %4s  %-27s %-27s %-9s %s" Corner n "Offset sigma, LSB (95%)" "Gain sigma, % (95%)" "1 - P" "at bounds"]
    foreach record $records {
        lappend lines [format "%-8s %4d  %6.4f (%6.4f to %6.4f)  %6.4f (%6.4f to %6.4f)  %-9.2e %.2e" \
            [dict get $record corner] [dict get $record samples] \
            [dict get $record offset] [dict get $record offset_low] [dict get $record offset_high] \
            [dict get $record gain] [dict get $record gain_low] [dict get $record gain_high] \
            [dict get $record failure] [dict get $record failure_high]]
    }
    lappend lines ""
    lappend lines "1 - P is the share of arrays with a column outside the window, at the sigmas and at their upper bounds."
    set worst [worst $records]
    lappend lines [format "Worst at the upper bounds: %s, %d samples, P = 1 - %.2e" \
        [dict get $worst corner] [dict get $worst samples] [dict get $worst failure_high]]
    lappend lines ""
    lappend lines "Failed runs taken as failing columns (95% Clopper-Pearson bounds on the rate)"
    lappend lines [format "%-8s %4s %6s  %-30s %s" Corner runs failed "Column rate (95%)" "1 - P (95%)"]
    foreach record $records {
        lappend lines [format "%-8s %4d %6d  %.1e (%.1e to %.1e)   %.2f (%.2f to %.2f)" \
            [dict get $record corner] [dict get $record run_count] [dict get $record failed] \
            [dict get $record rate] [dict get $record rate_low] [dict get $record rate_high] \
            [dict get $record failed_arrays] [dict get $record failed_arrays_low] [dict get $record failed_arrays_high]]
    }
    lappend lines ""

    set limits [sigma_limits]
    lappend lines [format "Largest sigmas that keep %.1f%% of arrays" [expr {100 * $keep}]]
    lappend lines [format "  column failure rate %.3e, two-sided z %.3f" [dict get $limits budget] [dict get $limits z_alone]]
    lappend lines [format "  split equally (z %.3f): offset %.3f LSB and gain %.3f%% together" \
        [dict get $limits z_both] [dict get $limits offset_both] [dict get $limits gain_both]]
    lappend lines [format "  each alone (z %.3f): offset %.3f LSB, or gain %.3f%%" \
        [dict get $limits z_alone] [dict get $limits offset_alone] [dict get $limits gain_alone]]
    set offset_high [tcl::mathfunc::max {*}[lmap record $records {dict get $record offset_high}]]
    set gain_high [tcl::mathfunc::max {*}[lmap record $records {dict get $record gain_high}]]
    lappend lines [format "  largest upper bounds: offset %.4f LSB, %.1f times below its limit; gain %.4f%%, %.2f times below" \
        $offset_high [expr {[dict get $limits offset_both] / $offset_high}] \
        $gain_high [expr {[dict get $limits gain_both] / $gain_high}]]
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: yield.tcl RECORD ..."
        exit 1
    }
    puts stderr "yield: reading [join $argv {, }]"
    if {[catch {yield::report $argv} text]} {
        puts stderr $text
        exit 1
    }
    puts -nonewline $text
}
