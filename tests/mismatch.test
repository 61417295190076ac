# Tests of the mismatch cases and report

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts mismatch_case.tcl]
source [file join $here .. scripts mismatch_report.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Lay out a sampled run as signoff leaves it, with its log beside it
proc fake_run {name offsets gains {log yes}} {
    set folder [makeDirectory $name]
    file delete -force $folder
    set sample 0
    foreach offset $offsets gain $gains {
        incr sample
        set run [file join $folder spec fpn ff_hot_sample_$sample]
        file mkdir $run
        if {$offset eq "-"} {
            continue
        }
        set handle [open [file join $run cells.spice] w]
        puts $handle [expr {$name eq "extracted" ? "X0 a b c d sg13_hv_nmos w=1u l=1u pre_layout=0" : "XM1 a b c d sg13_hv_nmos w=1u l=1u"}]
        close $handle
        set handle [open [file join $run post.log] w]
        puts $handle "column_post: fpn from $run"
        if {$offset ne "x"} {
            puts $handle "offset_lsb = $offset"
            puts $handle "gain = $gain"
        }
        close $handle
    }
    if {$log eq "yes"} {
        makeFile "row offset_sigma, met on the schematic: 1.29 LSB (at most 0.5) at ff_hot, sigma of $sample samples
row gain_sigma, met on the schematic: 0.0082 (at most 0.0015) at ff_hot, sigma/mean of $sample samples" $name.log
    }
    return $folder
}

proc summary {folder count} {
    report::summary $folder $folder.log fpn ff_hot $count "signoff sim"
}

# chi-square bounds
test chi2-1 {quantiles of 29 degrees of freedom match the printed table} -body {
    list [near [report::chi2_quantile 29 0.025] 16.047 0.002] [near [report::chi2_quantile 29 0.975] 45.722 0.002]
} -result {1 1}

test chi2-2 {a 30-sample sigma spans 0.796 to 1.344 of itself} -body {
    lassign [report::sigma_interval 1.0 30] low high
    list [near $low 0.7964 0.0005] [near $high 1.3443 0.0005]
} -result {1 1}

test chi2-3 {300 samples narrow the interval to about 8 percent} -body {
    lassign [report::sigma_interval 2.0 300] low high
    list [near $low 1.852 0.003] [near $high 2.175 0.003]
} -result {1 1}

test chi2-4 {a probability outside 0 to 1 fails} -body {
    report::chi2_quantile 29 1.0
} -returnCodes error -match glob -result {*outside 0 to 1}

# sample statistics
test spread-1 {mean and n-1 sigma of a known list} -body {
    lassign [report::spread {1 2 3 4}] mean sigma
    list $mean [near $sigma 1.290994 1e-6]
} -result {2.5 1}

# reading a run
test report-1 {offset and gain sigma of four samples} -body {
    set folder [fake_run known {1 2 3 4} {100 100.5 99.5 100}]
    set text [summary $folder 4]
    list [regexp {Offset \(LSB\)\s+1.2910} $text] [regexp {Gain over mean \(%\)\s+0.4082} $text] \
        [regexp {Failed runs\s+0\n} $text] [regexp {Outside 2 LSB or 1% of the mean\s+0\n} $text]
} -result {1 1 1 1}

test report-2 {the gain is taken over its mean, not its sum} -body {
    set folder [fake_run scaled {1 2 3 4} {200 201 199 200}]
    regexp {Gain over mean \(%\)\s+(\S+)} [summary $folder 4] -> value
    near $value 0.4082 1e-4
} -result 1

test report-3 {a sample with no log and one with no figures count as failed} -body {
    set folder [fake_run failing {1 - 3 x 4} {100 0 99 0 100}]
    set text [summary $folder 5]
    list [regexp {Failed runs\s+2\n} $text] [regexp {Failed samples\s+2 4\n} $text]
} -result {1 1}

test report-4 {a sample beyond 1% of the mean gain is counted outside} -body {
    set folder [fake_run outside {0 0 0 0 0 0} {100 100 100 100 100 106}]
    regexp {Outside 2 LSB or 1% of the mean\s+(\d+)} [summary $folder 6] -> count
    set count
} -result 1

test report-5 {an offset beyond 2 LSB of the mean is counted outside} -body {
    set folder [fake_run offset_outside {0 0 0 0 0 0 0 10} {100 100 100 100 100 100 100 100}]
    regexp {Outside 2 LSB or 1% of the mean\s+(\d+)} [summary $folder 8] -> count
    set count
} -result 1

test report-6 {signoff's own rows are quoted} -body {
    set folder [fake_run quoted {1 2 3 4} {100 101 99 100}]
    set text [summary $folder 4]
    list [regexp {offset_sigma: met on the schematic: 1.29 LSB} $text] [regexp {gain_sigma: met on the schematic: 0.0082} $text]
} -result {1 1}

test report-6b {the report names the netlist that was simulated} -body {
    set schematic [summary [fake_run schematic {1 2 3 4} {100 101 99 100}] 4]
    set extracted [summary [fake_run extracted {1 2 3 4} {100 101 99 100}] 4]
    list [regexp {from the transistor schematic} $schematic] [regexp {from an extracted layout} $extracted]
} -result {1 1}

test report-7 {a missing run folder fails} -body {
    report::summary /nonexistent /nonexistent.log fpn ff_hot 4 "signoff sim"
} -returnCodes error -match glob -result {report: no fpn runs under*}

test report-8 {a garbled figure fails} -body {
    set folder [fake_run garbled {1 2 3x 4} {100 101 99 100}]
    summary $folder 4
} -returnCodes error -match glob -result {*gives '3x' for offset_lsb}

test report-9 {a missing signoff log fails} -body {
    set folder [fake_run no_log {1 2 3 4} {100 101 99 100} no]
    summary $folder 4
} -returnCodes error -match glob -result {report: no signoff log at*}

test report-9b {a log without the gain row fails} -body {
    set folder [fake_run short_log {1 2 3 4} {100 101 99 100}]
    makeFile "row offset_sigma, met on the schematic: 1.29 LSB (at most 0.5) at ff_hot, sigma of 4 samples" short_log.log
    summary $folder 4
} -returnCodes error -result {report: the signoff log has no row gain_sigma}

test report-10 {fewer than two good samples fail} -body {
    set folder [fake_run empty {1 - -} {100 0 0}]
    summary $folder 3
} -returnCodes error -match glob -result {report: only 1 of 3 samples gave figures}

test report-11 {a sample count that is not a number fails} -body {
    set folder [fake_run count {1 2 3 4} {100 101 99 100}]
    summary $folder many
} -returnCodes error -match glob -result {*too few for a sigma}

# case copies
test case-1 {a nominal device gets mm_ok=0 ahead of its comment} -body {
    mismatch::rewrite ".subckt colamp a b\nXMin n1 g vss vss sg13_hv_nmos w=20u l=0.5u \$ input\n.ends" capacitors
} -result ".subckt colamp a b\nXMin n1 g vss vss sg13_hv_nmos w=20u l=0.5u mm_ok=0 \$ input\n.ends"

test case-2 {a drawn device is left as it is} -body {
    mismatch::rewrite ".subckt colamp a b\nXMin n1 g vss vss sg13_hv_nmos w=20u\nXCf g out cap_cmim w=6.67u l=30u\n.ends" colamp
} -result ".subckt colamp a b\nXMin n1 g vss vss sg13_hv_nmos w=20u\nXCf g out cap_cmim w=6.67u l=30u mm_ok=0\n.ends"

test case-3 {a cell's own mm_ok parameter is replaced only when nominal} -body {
    set text ".subckt pixel a mm=1\nXMsf vdda fd source vss sg13_hv_nmos w=10u mm_ok=mm\n.ends"
    list [mismatch::rewrite $text all] [mismatch::rewrite $text colamp]
} -result [list ".subckt pixel a mm=1\nXMsf vdda fd source vss sg13_hv_nmos w=10u mm_ok=mm\n.ends" \
    ".subckt pixel a mm=1\nXMsf vdda fd source vss sg13_hv_nmos w=10u mm_ok=0\n.ends"]

test case-4 {a bench's devices follow the bench group} -body {
    mismatch::rewrite ".subckt row_driver in line\nXMP1 d s v v sg13_hv_pmos w=4u\n.ends" bench bench
} -result ".subckt row_driver in line\nXMP1 d s v v sg13_hv_pmos w=4u\n.ends"

test case-5 {an unknown case fails} -body {
    mismatch::rewrite "XMP1 d s v v sg13_hv_pmos w=4u" nokit
} -returnCodes error -result {mismatch: unknown case 'nokit'}

cleanupTests
