# Datasheet plots from recorded runs

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] yield.tcl]
source [file join [file dirname [file normalize [info script]]] code_density.tcl]

namespace eval plots {
    variable period 4e-9
    variable electron 1.602176634e-19
    variable data [file normalize [file join [file dirname [info script]] .. build plots data]]
    variable size "640,400"
}

proc plots::fail {message} {
    error "plots: $message"
}

# Name a run folder's bench, corner and netlist for a plot's footnote
#
# signoff leaves each run in .../spec/BENCH/CORNER. The kit's MOS take
# pre_layout=0 only in an extracted netlist.
proc plots::run_name {folder} {
    set bench [file tail [file dirname $folder]]
    set corner [file tail $folder]
    set netlist [file join $folder cells.spice]
    set kind ""
    if {[file readable $netlist]} {
        set kind [expr {[regexp {pre_layout=0} [measure::read_text $netlist netlist]] ? "core extracted" : "schematic"}]
    }
    return [dict create bench $bench corner $corner netlist $kind]
}

# Give the value text of one source of a deck, with continuation lines joined
proc plots::source_value {deck name} {
    regsub -all {\n\+} $deck { } joined
    if {![regexp -nocase -line "^$name\\s+\\S+\\s+\\S+\\s+(.*)\$" $joined -> value]} {
        fail "the deck has no source $name"
    }
    set value [string trim $value]
    if {[regexp -nocase {^pwl\s*\((.*)\)$} $value -> points]} {
        set words [regexp -all -inline {\S+} $points]
        if {[llength $words] % 2 != 0} {
            fail "$name's pwl has an odd number of words"
        }
        return $words
    }
    return [list 0 $value]
}

# Tell whether a pwl level of a logic source is high
proc plots::level_high {word} {
    if {$word eq "0"} {
        return 0
    }
    if {$word in {{{vddl}} {{vdd}}}} {
        return 1
    }
    fail "cannot read the logic level '$word'"
}

# Give the share of the full-scale charge that a photodiode level carries
proc plots::charge_share {word} {
    if {$word eq "0"} {
        return 0.0
    }
    if {![regexp {^\{([0-9.]+)\*q_fs/200n\}$} $word -> share]} {
        fail "cannot read the photodiode level '$word'"
    }
    return $share
}

# Read each row's range and charge from the deck of a run
#
# A row starts at each rise of Vstart. Its range is Vgain's level there, and
# its charge is the sum of the photodiode pulses that begin before the next row.
proc plots::deck_rows {folder} {
    set deck [measure::read_text [file join $folder run.sp] deck]
    if {![regexp -line {^\.param q_fs=(\S+)} $deck -> full_scale]} {
        fail "the deck in $folder has no q_fs"
    }
    set full_scale [measure::spice_number $full_scale]

    # rises of the start and the photodiode pulses
    set starts {}
    set previous 0
    foreach {time level} [source_value $deck Vstart] {
        set high [level_high $level]
        if {$high && !$previous} {
            lappend starts [measure::spice_number $time]
        }
        set previous $high
    }
    if {[llength $starts] == 0} {
        fail "the deck in $folder starts no row"
    }
    set pulses {}
    set previous 0.0
    foreach {time level} [source_value $deck Ipd] {
        set share [charge_share $level]
        if {$share > 0 && $previous == 0} {
            lappend pulses [list [measure::spice_number $time] $share]
        }
        set previous $share
    }

    # range at each start and the charge of each row
    set gains [source_value $deck Vgain]
    set rows {}
    foreach start $starts next [concat [lrange $starts 1 end] 1e9] {
        set high 0
        foreach {time level} $gains {
            if {[measure::spice_number $time] <= $start} {
                set high [level_high $level]
            }
        }
        set share 0.0
        foreach pulse $pulses {
            lassign $pulse time amount
            if {$time >= $start && $time < $next} {
                set share [expr {$share + $amount}]
            }
        }
        lappend rows [dict create range [expr {$high ? "high" : "low"}] share $share charge [expr {$share * $full_scale}]]
    }
    return $rows
}

# Give each row of a transistor run its range, charge, code and column step
proc plots::run_rows {folder} {
    variable period
    variable electron
    set deck [measure::read_text [file join $folder run.sp] deck]
    if {![regexp -line {^\.param vddl=(\S+)} $deck -> vddl]} {
        fail "the deck in $folder has no vddl"
    }
    set table [measure::read_table [file join $folder rows.txt]]
    set timing [measure::row_codes $table $period [expr {[measure::spice_number $vddl] / 2.0}]]
    set rows [deck_rows $folder]
    if {[llength $timing] != [llength $rows]} {
        fail "$folder converts [llength $timing] rows, but its deck starts [llength $rows]"
    }
    set times [measure::column $table time]
    set column [measure::column $table col]
    set found {}
    foreach row $rows crossing $timing {
        set reset_level [measure::sample $times $column [expr {[dict get $crossing reset_start] + 63 * $period}]]
        set signal_level [measure::sample $times $column [expr {[dict get $crossing signal_start] - 2 * $period}]]
        dict set row col_step [expr {$reset_level - $signal_level}]
        dict set row electrons [expr {[dict get $row charge] / $electron}]
        dict set row code [expr {[dict exists $crossing code] ? [dict get $crossing code] : ""}]
        lappend found $row
    }
    return $found
}

# Give the electrons per LSB of each range of one or more runs
#
# A range with two or more converted rows takes the line through its lowest
# and its highest charge, so the dark offset drops out. A range with a single
# row takes its charge over its code. The column's high-gain full scale is
# 1024 codes of the column step along the same line.
proc plots::conversion {folders} {
    set ranges [dict create]
    foreach folder $folders {
        foreach row [run_rows $folder] {
            if {[dict get $row code] ne ""} {
                dict lappend ranges [dict get $row range] $row
            }
        }
    }
    set found [dict create]
    dict for {range rows} $ranges {
        set rows [lsort -real -command {apply {{a b} {
            expr {[dict get $a charge] < [dict get $b charge] ? -1 : [dict get $a charge] > [dict get $b charge]}
        }}} $rows]
        set low [lindex $rows 0]
        set high [lindex $rows end]
        if {[llength $rows] == 1 || [dict get $high charge] == [dict get $low charge]} {
            if {[dict get $high charge] <= 0 || [dict get $high code] <= 0} {
                fail "the $range range has no row with charge and code"
            }
            dict set found $range electrons [expr {[dict get $high electrons] / [dict get $high code]}]
            dict set found $range method "one row"
            continue
        }
        set codes [expr {[dict get $high code] - [dict get $low code]}]
        if {$codes <= 0} {
            fail "the $range range's codes do not rise with its charge"
        }
        dict set found $range electrons [expr {([dict get $high electrons] - [dict get $low electrons]) / $codes}]
        dict set found $range column_mv [expr {1e3 * 1024 * ([dict get $high col_step] - [dict get $low col_step]) / $codes}]
        dict set found $range method "end points"
    }
    return $found
}

# Report the conversion figures of one or more runs
proc plots::report_conversion {label folders} {
    dict for {range figures} [conversion $folders] {
        set line [format "plots: %s: %s gain %.2f e-/LSB (%s), full scale %.2f ke-" $label $range \
            [dict get $figures electrons] [dict get $figures method] [expr {1.024 * [dict get $figures electrons]}]]
        if {[dict exists $figures column_mv]} {
            append line [format ", %.1f mV on the column line" [dict get $figures column_mv]]
        }
        puts $line
    }
}

# Give the end-point INL of each level, with codes against levels
proc plots::endpoint_errors {levels codes} {
    set worst [measure::endpoint_inl $levels $codes]
    set first [lindex $levels 0]
    set slope [expr {([lindex $codes end] - [lindex $codes 0]) / double([lindex $levels end] - $first)}]
    set errors [lmap level $levels code $codes {expr {$code - [lindex $codes 0] - $slope * ($level - $first)}}]
    return [list $errors $worst]
}

# Give a linearity run's INL at each level, as its bench measured it
#
# The bench takes the end-point line over the column steps, so the plot does
# too, and refuses a run whose worst point disagrees with the bench's inl_lsb.
proc plots::linearity_inl {folder} {
    set rows [run_rows $folder]
    foreach row $rows {
        if {[dict get $row code] eq "" || [dict get $row range] ne "high"} {
            fail "$folder has a row that is not a converted high-gain row"
        }
    }
    set levels [lmap row $rows {dict get $row col_step}]
    set codes [lmap row $rows {dict get $row code}]
    lassign [endpoint_errors $levels $codes] errors worst
    set post [measure::read_text [file join $folder post.log] "bench log"]
    if {![regexp -line {^inl_lsb = (\S+)} $post -> bench] || ![string is double -strict $bench]} {
        fail "the bench log in $folder gives no inl_lsb"
    }
    if {abs($worst - $bench) > 0.002} {
        fail "the INL from $folder is $worst LSB, against the bench's $bench"
    }
    return [lmap row $rows error $errors {list [expr {100.0 * [dict get $row share]}] $error}]
}

# Read a whitespace table of a model run, skipping one header line
proc plots::read_model_table {path fields {words 0}} {
    set lines [split [string trim [measure::read_text $path "model table"]] "\n"]
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set parts [regexp -all -inline {\S+} $line]
        set numeric [expr {[llength $parts] == $fields}]
        foreach part [lrange $parts $words end] {
            if {![string is double -strict $part] || $part != $part} {
                set numeric 0
            }
        }
        if {!$numeric} {
            if {$number == 1} {
                continue
            }
            fail "$path line $number is garbled: '$line'"
        }
        lappend found $parts
    }
    if {[llength $found] == 0} {
        fail "$path holds no data"
    }
    return $found
}

# Give a model level as a share of the high-gain full scale, in percent
proc plots::level_percent {level largest} {
    if {$largest <= 1.0} {
        return [expr {100.0 * $level}]
    }
    if {$largest <= 100.0} {
        return $level
    }
    fail "model levels up to $largest are neither shares nor percent of full scale"
}

# Write one series of x y lines for gnuplot
proc plots::write_data {name points} {
    variable data
    file mkdir $data
    set path [file join $data $name.dat]
    set handle [open $path w]
    foreach point $points {
        puts $handle [join $point " "]
    }
    close $handle
    return $path
}

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Run gnuplot on a script, into a PNG of the datasheet's size
proc plots::draw {output title note body} {
    variable size
    set script "set terminal pngcairo size $size font \"sans,9\" noenhanced
set output [quote $output]
set title [quote $title]
set label 100 [quote $note] at screen 0.01, screen 0.025 font \",7\"
set bmargin 5
set grid
$body
"
    puts "plots: drawing $output"
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed on $output: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}

# Name a list of runs by bench, grouping benches with the same corners and netlist
proc plots::runs_note {folders} {
    set corners [dict create]
    set netlists [dict create]
    foreach folder $folders {
        set name [run_name $folder]
        dict lappend corners [dict get $name bench] [dict get $name corner]
        dict set netlists [dict get $name bench] [dict get $name netlist]
    }
    set groups [dict create]
    dict for {bench list} $corners {
        dict lappend groups [list $list [dict get $netlists $bench]] $bench
    }
    set parts {}
    dict for {key names} $groups {
        lassign $key list netlist
        if {[llength $names] > 1} {
            set benches "[join [lrange $names 0 end-1] {, }] and [lindex $names end] benches"
        } else {
            set benches "$names bench"
        }
        lappend parts [string trimright "$benches at [join $list {, }], $netlist" ", "]
    }
    return [join $parts "; "]
}

# Draw the INL at five levels of each linearity run and of the model
proc plots::inl {output linearity agreement} {
    set series {}
    foreach folder $linearity {
        set corner [dict get [run_name $folder] corner]
        lappend series [list [write_data inl-$corner [linearity_inl $folder]] $corner ""]
    }
    set note "Transistors: [runs_note $linearity]"
    if {$agreement ne ""} {
        set rows [read_model_table [file join $agreement agreement.txt] 3]
        set largest [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 0}]]
        set levels [lmap row $rows {level_percent [lindex $row 0] $largest}]
        set name [run_name $agreement]
        foreach column {1 2} label {model transistors} color {black dark-grey} {
            lassign [endpoint_errors $levels [lmap row $rows {lindex $row $column}]] errors
            lappend series [list [write_data inl-agreement-$label [lmap level $levels error $errors {list $level $error}]] \
                "$label, [dict get $name corner], over charge" $color]
        }
        append note ". Over charge: [dict get $name bench] bench at [dict get $name corner]"
    }
    if {[llength $series] == 0} {
        fail "the INL plot needs a linearity or an agreement run"
    }
    set plot {}
    foreach item $series {
        lassign $item path title color
        set style [expr {$color eq "" ? "dt 1 lw 1" : "dt 2 lw 2 lc rgb [quote $color]"}]
        lappend plot "[quote $path] using 1:2 with linespoints $style title [quote $title]"
    }
    draw $output "End-point INL at five levels, high gain" $note "set xlabel \"Signal charge, % of the high-gain full scale\"
set ylabel \"INL, LSB\"
set xrange \[0:100\]
set key top right
plot [join $plot {, }]"
}

# Draw the model's transfer in both ranges with the transistor rows
proc plots::transfer {output transfer rows} {
    variable electron
    set plot {}
    set note {}
    if {$transfer ne ""} {
        set lines [dict create]
        foreach row [read_model_table [file join $transfer transfer.txt] 3 1] {
            lassign $row range charge code
            dict lappend lines $range [list [expr {$charge / $electron / 1e3}] $code]
        }
        dict for {range points} $lines {
            set path [write_data transfer-model-$range [lsort -real -index 0 $points]]
            lappend plot "[quote $path] using 1:2 with lines lw 2 title [quote "model, $range gain"]"
        }
        set name [run_name $transfer]
        lappend note "Model: [dict get $name bench] bench at [dict get $name corner]"
    }
    if {[llength $rows] > 0} {
        set points [dict create]
        foreach folder $rows {
            foreach row [run_rows $folder] {
                if {[dict get $row code] ne ""} {
                    dict lappend points [dict get $row range] [list [expr {[dict get $row electrons] / 1e3}] [dict get $row code]]
                }
            }
        }
        dict for {range list} $points {
            set path [write_data transfer-transistor-$range $list]
            lappend plot "[quote $path] using 1:2 with points pt 7 ps 1.2 title [quote "transistors, $range gain"]"
        }
        lappend note "Transistors: [runs_note $rows]"
    }
    if {[llength $plot] == 0} {
        fail "the transfer plot needs a model or a transistor run"
    }
    draw $output "Transfer in both ranges" [join $note ". "] "set xlabel \"Signal charge, ke-\"
set ylabel \"Code\"
set xrange \[0:*\]
set yrange \[0:1100\]
set key bottom right
plot [join $plot {, }]"
}

# Give the DNL of each code of a code-density histogram and their mean hits,
# as the code-density bench takes them (codes 1 to N-2)
proc plots::dnl_points {path} {
    set result [code_density::linearity [code_density::read_histogram $path]]
    set code 0
    set points [lmap value [dict get $result dnl] {list [incr code] $value}]
    return [list $points [dict get $result mean]]
}

# Draw the DNL of a code-density run
proc plots::dnl {output histogram} {
    lassign [dnl_points [file join $histogram histogram.txt]] points mean
    set worst [tcl::mathfunc::max {*}[lmap point $points {expr {abs([lindex $point 1])}}]]
    puts [format "plots: DNL of %s, largest %.4f LSB at %.1f hits per code" $histogram $worst $mean]
    set path [write_data dnl $points]
    set name [run_name $histogram]
    draw $output [format "DNL of the code-density run, largest %.3f LSB" $worst] \
        "Model with the RTL: [dict get $name bench] bench at [dict get $name corner], [format %.1f $mean] hits per code" \
        "set xlabel \"Code\"
set xrange \[0:1023\]
set ylabel \"DNL, LSB\"
set key off
plot [quote $path] using 1:2 with impulses lw 1"
}

# Draw the array yield against each sigma, with the recorded sigmas marked
proc plots::yield_plot {output records} {
    set measured {}
    foreach path $records {
        foreach record [yield::read_records $path] {
            lappend measured [yield::evaluate $record]
        }
    }
    set limits [yield::sigma_limits]

    # each sigma alone, from zero to twice its limit
    set offset_curve {}
    set gain_curve {}
    for {set step 1} {$step <= 200} {incr step} {
        set offset [expr {$step * 0.004}]
        set gain [expr {$step * 0.002}]
        lappend offset_curve [list $offset [yield::array_yield [yield::column_failure $offset 0]]]
        lappend gain_curve [list $gain [yield::array_yield [yield::column_failure 0 $gain]]]
    }
    set offset_path [write_data yield-offset $offset_curve]
    set gain_path [write_data yield-gain $gain_curve]

    # recorded sigmas with their 95% intervals
    set marks [dict create]
    foreach record $measured {
        set key "[dict get $record run_count] samples"
        dict lappend marks $key [list [dict get $record offset] [dict get $record offset_low] [dict get $record offset_high] \
            [dict get $record gain] [dict get $record gain_low] [dict get $record gain_high] \
            [yield::array_yield [yield::column_failure [dict get $record offset] 0]] \
            [yield::array_yield [yield::column_failure 0 [dict get $record gain]]]]
    }
    set offset_marks {}
    set gain_marks {}
    set style 5
    dict for {key list} $marks {
        set path [write_data "yield-[string map {{ } -} $key]" $list]
        lappend offset_marks "[quote $path] using 1:7:2:3 with xerrorbars pt $style ps 1.2 title [quote $key]"
        lappend gain_marks "[quote $path] using 4:8:5:6 with xerrorbars pt $style ps 1.2 title [quote $key]"
        incr style 2
    }
    set runs [join [lmap path $records {file tail $path}] ", "]
    draw $output "Share of 2048-column arrays within 2 LSB and 1% of the mean" \
        "Normal model, each sigma alone, failed runs left out. Recorded sigmas with 95% intervals: $runs" \
        "unset title
set multiplot layout 1,2 title [quote "Share of 2048-column arrays within 2 LSB and 1% of the mean"]
set ylabel \"Arrays kept\"
set yrange \[0:1.05\]
set key bottom left
set xlabel \"Offset sigma, LSB\"
set xrange \[0:0.8\]
set arrow 1 from [dict get $limits offset_alone], graph 0 to [dict get $limits offset_alone], graph 1 nohead dt 2 lc black
plot [quote $offset_path] using 1:2 with lines lw 2 title \"offset\", NaN with lines dt 2 lc black title \"99.9% limit\", [join $offset_marks {, }]
unset label 100
set xlabel \"Gain sigma over mean, %\"
set xrange \[0:0.4\]
set arrow 1 from [dict get $limits gain_alone], graph 0 to [dict get $limits gain_alone], graph 1 nohead dt 2 lc black
plot [quote $gain_path] using 1:2 with lines lw 2 title \"gain\", NaN with lines dt 2 lc black title \"99.9% limit\", [join $gain_marks {, }]
unset multiplot"
}

# Take the options of the command line
proc plots::options {arguments} {
    set options [dict create out doc/plots linearity {} rows {} agreement "" transfer "" histogram "" records {}]
    if {[llength $arguments] % 2 != 0} {
        fail "option '[lindex $arguments end]' has no value"
    }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match --* $key] || ![dict exists $options $name]} {
            fail "unknown option '$key'"
        }
        dict set options $name $value
    }
    return $options
}

# Draw every plot whose runs are given
proc plots::main {arguments} {
    set options [options $arguments]
    set out [dict get $options out]
    file mkdir $out
    set drawn 0
    if {[llength [dict get $options records]] > 0} {
        yield_plot [file join $out yield.png] [dict get $options records]
        incr drawn
    }
    if {[llength [dict get $options linearity]] > 0 || [dict get $options agreement] ne ""} {
        inl [file join $out inl.png] [dict get $options linearity] [dict get $options agreement]
        incr drawn
    }
    foreach folder [dict get $options linearity] {
        report_conversion "linearity at [file tail $folder]" [list $folder]
    }
    foreach folder [dict get $options rows] {
        if {$folder in [dict get $options linearity]} {
            continue
        }
        set name [run_name $folder]
        report_conversion "[dict get $name bench] at [dict get $name corner]" [list $folder]
    }
    if {[llength [dict get $options rows]] > 0 || [dict get $options transfer] ne ""} {
        transfer [file join $out transfer.png] [dict get $options transfer] [dict get $options rows]
        incr drawn
    }
    if {[dict get $options histogram] ne ""} {
        dnl [file join $out dnl.png] [dict get $options histogram]
        incr drawn
    }
    if {$drawn == 0} {
        fail "no runs given, so no plot is drawn"
    }
    puts "plots: $drawn plots in $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
