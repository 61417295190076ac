# Tests of the code-density linearity

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts code_density.tcl]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9}
}

proc all_near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![near $value $want]} {
            return 0
        }
    }
    return 1
}

# Write a histogram file from a list of hits
proc write_histogram {name hits} {
    set lines [list "# code hits"]
    set code 0
    foreach count $hits {
        lappend lines "$code $count"
        incr code
    }
    return [makeFile [join $lines "\n"] $name]
}

test linearity-1 {known histogram: the worst DNL is positive and the worst INL negative} -body {
    set result [code_density::linearity {1000 9 7 13 11 500}]
    list [near [dict get $result mean] 10.0] \
        [all_near [dict get $result dnl] {-0.1 -0.3 0.3 0.1}] \
        [all_near [dict get $result inl] {-0.1 -0.4 -0.1}] \
        [near [dict get $result dnl_lsb] 0.3] [near [dict get $result inl_lsb] 0.4] \
        [dict get $result missing_codes]
} -result {1 1 1 1 1 0}

test linearity-2 {the mirrored histogram gives the same worst values with the other signs} -body {
    set result [code_density::linearity {3 11 13 7 9 3}]
    list [all_near [dict get $result inl] {0.1 0.4 0.1}] \
        [near [dict get $result dnl_lsb] 0.3] [near [dict get $result inl_lsb] 0.4]
} -result {1 1 1}

test linearity-3 {the end codes carry no weight} -body {
    set first [code_density::linearity {0 9 7 13 11 0}]
    set second [code_density::linearity {70000 9 7 13 11 5}]
    expr {[dict get $first dnl] eq [dict get $second dnl] && [dict get $first inl] eq [dict get $second inl]}
} -result 1

test linearity-4 {an even histogram has no DNL or INL} -body {
    set hits [lrepeat 1024 256]
    set result [code_density::linearity $hits]
    list [dict get $result dnl_lsb] [dict get $result inl_lsb] [dict get $result missing_codes] \
        [llength [dict get $result dnl]] [llength [dict get $result inl]]
} -result {0.0 0.0 0 1022 1021}

test linearity-5 {a missing code is counted and has a DNL of -1} -body {
    set result [code_density::linearity {40 10 0 10 20 40}]
    list [dict get $result missing] [dict get $result missing_codes] \
        [all_near [dict get $result dnl] {0.0 -1.0 0.0 1.0}] [near [dict get $result dnl_lsb] 1.0] \
        [all_near [dict get $result inl] {0.0 -1.0 -1.0}]
} -result {2 1 1 1 1}

test linearity-6 {too few codes fail} -body {
    code_density::linearity {5 6 7}
} -returnCodes error -match glob -result {*too few*}

test linearity-7 {no hits between the end codes fail} -body {
    code_density::linearity {500 0 0 0 0 300}
} -returnCodes error -match glob -result {*no hits between the end codes}

test linearity-8 {a count that is not a whole number fails} -body {
    code_density::linearity {5 6 7.5 8 9}
} -returnCodes error -match glob -result {*'7.5' is not a count*}

test read-1 {a histogram is read in code order, without its comments} -body {
    code_density::read_histogram [write_histogram even.txt {4 8 8 8 2}]
} -result {4 8 8 8 2}

test read-2 {a missing file fails} -body {
    code_density::read_histogram /nonexistent/histogram.txt
} -returnCodes error -match glob -result {measure: no histogram at*}

test read-3 {an empty file fails} -body {
    code_density::read_histogram [makeFile "# code hits\n" empty.txt]
} -returnCodes error -match glob -result {*holds no histogram}

test read-4 {a garbled count fails} -body {
    code_density::read_histogram [makeFile "0 4\n1 8x\n2 3\n" garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not 'code hits': 1 8x}

test read-5 {a short line fails} -body {
    code_density::read_histogram [makeFile "0 4\n1\n" short.txt]
} -returnCodes error -match glob -result {*line 2 is not 'code hits'*}

test read-6 {a gap in the codes fails} -body {
    code_density::read_histogram [makeFile "0 4\n1 8\n3 8\n" gap.txt]
} -returnCodes error -match glob -result {*holds code 3 where code 2 was due}

test read-7 {a negative count fails} -body {
    code_density::read_histogram [makeFile "0 4\n1 -8\n" negative.txt]
} -returnCodes error -match glob -result {*line 2 is not 'code hits'*}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
