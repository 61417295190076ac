# Code-density linearity

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval code_density {}

# Read a histogram file, "code hits" a line, into a list of hits indexed by code
#
# Lines starting with # are comments. The codes must run from 0 without a gap.
proc code_density::read_histogram {path} {
    set text [measure::read_text $path histogram]

    set hits {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "code_density: $path line $number is not 'code hits': $line"
        }
        lassign $line code count
        if {![string is integer -strict $code] || ![string is integer -strict $count] || $count < 0} {
            error "code_density: $path line $number is not 'code hits': $line"
        }
        if {$code != [llength $hits]} {
            error "code_density: $path line $number holds code $code where code [llength $hits] was due"
        }
        lappend hits $count
    }
    if {[llength $hits] == 0} {
        error "code_density: $path holds no histogram"
    }
    return $hits
}

# DNL, INL and missing codes of a ramp histogram, in LSB
#
# The first and last codes collect the ramp's overflow on both sides, so they
# are left out: the mean is taken over codes 1 to N-2, DNL over the same
# codes, and INL, the running sum of DNL, over codes 1 to N-3.
proc code_density::linearity {hits} {
    set codes [llength $hits]
    if {$codes < 4} {
        error "code_density: $codes codes are too few for a code-density test"
    }
    foreach count $hits {
        if {![string is integer -strict $count] || $count < 0} {
            error "code_density: '$count' is not a count of hits"
        }
    }

    set inner [lrange $hits 1 end-1]
    set total 0
    foreach count $inner {
        incr total $count
    }
    if {$total == 0} {
        error "code_density: no hits between the end codes"
    }
    set mean [expr {double($total) / [llength $inner]}]

    # DNL of each inner code, and missing codes among them
    set dnl {}
    set dnl_max 0.0
    set missing {}
    set code 1
    foreach count $inner {
        set value [expr {($count - $mean) / $mean}]
        lappend dnl $value
        set dnl_max [expr {max($dnl_max, abs($value))}]
        if {$count == 0} {
            lappend missing $code
        }
        incr code
    }

    # INL as the running sum, without the last inner code where it returns to 0
    set inl {}
    set inl_max 0.0
    set sum 0
    set code 1
    foreach count [lrange $inner 0 end-1] {
        incr sum $count
        set value [expr {($sum - $code * $mean) / $mean}]
        lappend inl $value
        set inl_max [expr {max($inl_max, abs($value))}]
        incr code
    }

    return [dict create mean $mean dnl $dnl inl $inl dnl_lsb $dnl_max inl_lsb $inl_max \
                missing $missing missing_codes [llength $missing]]
}
