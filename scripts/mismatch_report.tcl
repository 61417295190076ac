# Column mismatch report from a sampled fpn run

package require Tcl 8.6
package require math::statistics

namespace eval report {
    # datasheet window of one column about the mean
    variable offset_window 2.0
    variable gain_window 0.01
}

# Read every "name = number" line of a post or run log
proc report::figures {path} {
    if {![file readable $path]} {
        error "report: no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value] || $value != $value} {
            error "report: $path gives '$value' for $name"
        }
        dict set found $name $value
    }
    return $found
}

# Collect the offset and gain of samples 1 to count of one corner
#
# A sample whose log holds neither figure is a failed run, and is counted.
proc report::collect {folder bench corner count} {
    set base [file join $folder spec $bench]
    if {![file isdirectory $base]} {
        error "report: no $bench runs under $folder"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "report: $count samples are too few for a sigma"
    }
    set offsets {}
    set gains {}
    set failed {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $base ${corner}_sample_$sample post.log]
        if {![file exists $log]} {
            lappend failed $sample
            continue
        }
        set found [figures $log]
        if {![dict exists $found offset_lsb] || ![dict exists $found gain]} {
            lappend failed $sample
            continue
        }
        lappend offsets [dict get $found offset_lsb]
        lappend gains [dict get $found gain]
    }
    if {[llength $offsets] < 2} {
        error "report: only [llength $offsets] of $count samples gave figures"
    }
    return [dict create offsets $offsets gains $gains failed $failed]
}

# Find the chi-square quantile by bisection on the distribution
proc report::chi2_quantile {df probability} {
    if {$probability <= 0 || $probability >= 1} {
        error "report: probability $probability is outside 0 to 1"
    }
    set low 0.0
    set high [expr {$df + 20.0 * sqrt(2.0 * $df) + 20.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::math::statistics::cdf-chisquare $df $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Bound a sample sigma of n values at a two-sided confidence
proc report::sigma_interval {sigma count {confidence 0.95}} {
    set df [expr {$count - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    set upper [chi2_quantile $df [expr {1.0 - $tail}]]
    set lower [chi2_quantile $df $tail]
    return [list [expr {$sigma * sqrt($df / $upper)}] [expr {$sigma * sqrt($df / $lower)}]]
}

# Give the mean and the sample sigma (n - 1) of a list
proc report::spread {values} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Quote signoff's own verdict on each sampled row from its log
proc report::signoff_rows {log rows} {
    if {![file readable $log]} {
        error "report: no signoff log at $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set found {}
    foreach row $rows {
        if {![regexp -line "^row $row, (.*)\$" $text -> verdict]} {
            error "report: the signoff log has no row $row"
        }
        lappend found "$row: $verdict"
    }
    return $found
}

# Tell whether a sample simulated an extracted layout
#
# The kit's MOS take pre_layout=0 only in an extracted netlist.
proc report::netlist {folder bench corner} {
    set path [file join $folder spec $bench ${corner}_sample_1 cells.spice]
    if {![file readable $path]} {
        error "report: no cells.spice at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[regexp {pre_layout=0} $text]} {
        return "an extracted layout for the drawn blocks and schematics for the rest"
    }
    return "the transistor schematic"
}

# Summarise the samples as the committed report's text
proc report::summary {folder log bench corner count command} {
    variable offset_window
    variable gain_window
    set data [collect $folder $bench $corner $count]
    set offsets [dict get $data offsets]
    set gains [dict get $data gains]
    set good [llength $offsets]

    lassign [spread $offsets] offset_mean offset_sigma
    lassign [spread $gains] gain_mean gain_sigma
    if {$gain_mean <= 0} {
        error "report: the mean gain $gain_mean is not positive"
    }
    set gain_relative [expr {$gain_sigma / $gain_mean}]
    lassign [sigma_interval $offset_sigma $good] offset_low offset_high
    lassign [sigma_interval $gain_relative $good] gain_low gain_high

    # columns outside the datasheet window about the mean
    set outside 0
    foreach offset $offsets gain $gains {
        if {abs($offset - $offset_mean) > $offset_window || abs($gain / $gain_mean - 1.0) > $gain_window} {
            incr outside
        }
    }

    set verdicts [signoff_rows $log {offset_sigma gain_sigma}]

    set lines {}
    lappend lines "Column fixed-pattern noise from $count mismatch samples"
    lappend lines "Written by scripts/mismatch_report.tcl (make mismatch) from [netlist $folder $bench $corner]."
    lappend lines "Run: $command"
    lappend lines ""
    lappend lines [format "%-34s %s" "Corner" $corner]
    lappend lines [format "%-34s %d" "Samples run" $count]
    lappend lines [format "%-34s %d" "Failed runs" [llength [dict get $data failed]]]
    if {[llength [dict get $data failed]] > 0} {
        lappend lines [format "%-34s %s" "Failed samples" [join [dict get $data failed] " "]]
    }
    lappend lines [format "%-34s %d" "Outside 2 LSB or 1% of the mean" $outside]
    lappend lines ""
    lappend lines [format "%-22s %10s %24s" "Figure" "Sigma" "95% interval"]
    lappend lines [format "%-22s %10.4f %10.4f to %10.4f" "Offset (LSB)" $offset_sigma $offset_low $offset_high]
    lappend lines [format "%-22s %10.4f %10.4f to %10.4f" "Gain over mean (%)" [expr {100 * $gain_relative}] [expr {100 * $gain_low}] [expr {100 * $gain_high}]]
    lappend lines ""
    set freedom [expr {$good - 1}]
    lappend lines "The intervals are the chi-square bounds of a sigma from $freedom [expr {$freedom == 1 ? {degree} : {degrees}}] of freedom,"
    lappend lines "with the mean gain taken as exact. Means: offset [format %.4f $offset_mean] LSB, gain [format %.3f $gain_mean] counts."
    lappend lines ""
    lappend lines "signoff's rows:"
    foreach verdict $verdicts {
        lappend lines "  $verdict"
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: mismatch_report.tcl FOLDER LOG CORNER SAMPLES COMMAND"
        exit 1
    }
    lassign $argv folder log corner count command
    puts stderr "mismatch_report: $count fpn samples at $corner from $folder"
    if {[catch {report::summary $folder $log fpn $corner $count $command} text]} {
        puts stderr $text
        exit 1
    }
    puts -nonewline $text
}
