# Column measurements

package require Tcl 8.6

namespace eval measure {
    namespace export read_text read_table column edges row_codes logged_codes endpoint_inl cds_noise kt_over_c ramp_noise
    namespace export extent overshoot ring read_raw noise_sources change code_ratio spice_number
}

# Read a whole file, naming what it should hold if it is missing
proc measure::read_text {path what} {
    if {![file readable $path]} {
        error "measure: no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read a SPICE number with its scale suffix
proc measure::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $word -> value suffix]} {
        error "measure: '$word' is not a SPICE number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Read a table written by ngspice wrdata with wr_vecnames and wr_singlescale
proc measure::read_table {path} {
    set lines [split [string trim [measure::read_text $path table]] "\n"]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $number has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || $word != $word} {
                error "measure: $path line $number: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
    }
    return $columns
}

# Look up a column by a name that ngspice may have written in another case
proc measure::column {table name} {
    foreach key [dict keys $table] {
        if {[string equal -nocase $key $name]} {
            return [dict get $table $key]
        }
    }
    error "measure: the table has no column $name (it has [dict keys $table])"
}

# Find interpolated threshold crossings, direction rise or fall
proc measure::edges {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $threshold && $value >= $threshold}]
        set down [expr {$previous > $threshold && $value <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($threshold - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Return the first element of a sorted list that lies after a time
proc measure::first_after {list time} {
    foreach item $list {
        if {$item > $time} {
            return $item
        }
    }
    return {}
}

# Take the codes of each row from the logic's ramp_rst and the comparator output
#
# Every row has three falling edges of ramp_rst: the fall during auto-zero, the
# reset ramp and the signal ramp. A row whose comparator never flips in a ramp
# gets an empty crossing, and the caller decides whether that is an error.
proc measure::row_codes {table period threshold} {
    set times [column $table time]
    set ramp_rst [column $table ramp_rst]
    set comparator [column $table cmp]
    set starts [edges $times $ramp_rst $threshold fall]
    set flips [edges $times $comparator $threshold fall]
    if {[llength $starts] == 0 || [llength $starts] % 3 != 0} {
        error "measure: ramp_rst fell [llength $starts] times, not three times a row"
    }

    set rows {}
    foreach {fall reset_start signal_start} $starts {
        set reset_flip [first_after $flips $reset_start]
        set signal_flip [first_after $flips $signal_start]
        if {$reset_flip ne "" && $reset_flip > $signal_start} {
            set reset_flip ""
        }
        set row [dict create reset_start $reset_start signal_start $signal_start]
        if {$reset_flip ne ""} {
            dict set row reset_count [expr {($reset_flip - $reset_start) / $period}]
        }
        if {$reset_flip ne "" && $signal_flip ne ""} {
            set up [expr {($signal_flip - $signal_start) / $period}]
            dict set row code [expr {$up - [dict get $row reset_count]}]
        }
        lappend rows $row
    }
    return $rows
}

# Read the codes that the logic reported at each signal crossing
proc measure::logged_codes {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^row_code = (\S+) row_under = (\S+)\s*$} $line -> code under]} {
            if {![string is integer -strict $code] || $under ni {0 1}} {
                error "measure: garbled code line '$line'"
            }
            lappend found [dict create code $code under $under]
        } elseif {[string match *row_code* $line]} {
            error "measure: garbled code line '$line'"
        }
    }
    return $found
}

# Largest distance of codes from the line through the first and the last
proc measure::endpoint_inl {levels codes} {
    if {[llength $levels] != [llength $codes] || [llength $levels] < 3} {
        error "measure: end-point linearity needs three or more level and code pairs"
    }
    set first_level [lindex $levels 0]
    set last_level [lindex $levels end]
    if {$first_level == $last_level} {
        error "measure: the end levels are equal"
    }
    set slope [expr {([lindex $codes end] - [lindex $codes 0]) / double($last_level - $first_level)}]
    set worst 0.0
    foreach level $levels code $codes {
        set line [expr {[lindex $codes 0] + $slope * ($level - $first_level)}]
        set worst [expr {max($worst, abs($code - $line))}]
    }
    return $worst
}

# Integrate a noise density through the CDS transfer 4 sin^2(pi f T)
#
# density is in V^2/Hz at each frequency. The transfer swings faster than a
# logarithmic sweep resolves, so each interval takes the mean density times the
# exact integral of the transfer over it. With interval 0 the transfer is left
# out, which gives the plain integrated noise. Returns the rms in volts.
proc measure::cds_noise {frequencies density interval} {
    if {[llength $frequencies] != [llength $density] || [llength $frequencies] < 2} {
        error "measure: the noise density needs two or more points"
    }
    set pi [expr {acos(-1)}]
    set total 0.0
    set previous_frequency ""
    foreach frequency $frequencies value $density {
        if {![string is double -strict $value] || ![string is double -strict $frequency]
                || $value != $value || $frequency != $frequency} {
            error "measure: '$value' at '$frequency' is not a number"
        }
        if {$value < 0 || $frequency < 0} {
            error "measure: negative noise density or frequency ($value at $frequency Hz)"
        }
        if {$previous_frequency ne ""} {
            if {$frequency <= $previous_frequency} {
                error "measure: frequencies do not rise at $frequency Hz"
            }
            if {$interval > 0} {
                set weight [expr {2.0 * ($frequency - $previous_frequency)
                    - (sin(2 * $pi * $frequency * $interval) - sin(2 * $pi * $previous_frequency * $interval)) / ($pi * $interval)}]
            } else {
                set weight [expr {$frequency - $previous_frequency}]
            }
            set total [expr {$total + 0.5 * ($value + $previous_value) * $weight}]
        }
        set previous_frequency $frequency
        set previous_value $value
    }
    return [expr {sqrt($total)}]
}

# Give kT/C in V^2, the sampled noise of a capacitor
proc measure::kt_over_c {capacitance kelvin} {
    return [expr {1.380649e-23 * $kelvin / $capacitance}]
}

# Integrate a ramp's noise current into its two conversions
#
# density is the current noise in A^2/Hz. Each ramp integrates it on the ramp
# capacitance for window seconds before the crossing, and the second ramp
# starts interval seconds after the first, so the transfer to the code is
# (sin(pi f T) / (pi f C))^2 4 sin^2(pi f D). The transfer swings too fast for
# the sweep's own points, so the density is interpolated, log against log, on
# a linear grid of 64 points a period of the faster swing, up to 1 GHz or the
# sweep's end. Returns the rms in volts at the ramp.
proc measure::ramp_noise {frequencies density window interval capacitance} {
    if {[llength $frequencies] != [llength $density] || [llength $frequencies] < 2} {
        error "measure: the noise density needs two or more points"
    }
    if {!($window > 0) || !($interval > $window) || !($capacitance > 0)} {
        error "measure: ramp noise needs 0 < window < interval and a positive capacitance"
    }
    set previous ""
    foreach frequency $frequencies value $density {
        if {![string is double -strict $value] || ![string is double -strict $frequency]
                || $value != $value || $frequency != $frequency} {
            error "measure: '$value' at '$frequency' is not a number"
        }
        if {$value <= 0 || $frequency <= 0} {
            error "measure: a noise density or frequency that is not positive ($value at $frequency Hz)"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "measure: frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
        lappend log_frequencies [expr {log($frequency)}]
        lappend log_density [expr {log($value)}]
    }

    set pi [expr {acos(-1)}]
    set step [expr {1.0 / (64.0 * $interval)}]
    set first [lindex $frequencies 0]
    set last [expr {min([lindex $frequencies end], 1e9)}]
    set count [expr {int(ceil(($last - $first) / $step))}]
    set step [expr {($last - $first) / $count}]
    set index 0
    set total 0.0
    for {set point 0} {$point <= $count} {incr point} {
        set frequency [expr {$first + $point * $step}]
        set logf [expr {log($frequency)}]
        while {$index < [llength $log_frequencies] - 2 && $logf > [lindex $log_frequencies $index+1]} {
            incr index
        }
        set f0 [lindex $log_frequencies $index]
        set f1 [lindex $log_frequencies $index+1]
        set d0 [lindex $log_density $index]
        set d1 [lindex $log_density $index+1]
        set value [expr {exp($d0 + ($d1 - $d0) * ($logf - $f0) / ($f1 - $f0))}]
        set window_gain [expr {sin($pi * $frequency * $window) / ($pi * $frequency * $capacitance)}]
        set difference [expr {4.0 * sin($pi * $frequency * $interval) ** 2}]
        set weight [expr {($point == 0 || $point == $count) ? 0.5 : 1.0}]
        set total [expr {$total + $weight * $value * $window_gain ** 2 * $difference * $step}]
    }
    return [expr {sqrt($total)}]
}

# Return the lowest and highest value between two times
proc measure::extent {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "measure: '$value' at $time s is not a number"
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "measure: no sample between $from and $to s"
    }
    return [list $low $high]
}

# Give the overshoot of a step in percent of the step
#
# The step runs from the value at start to the value at end, and the overshoot
# is the farthest excursion past the end value, in the step's own direction,
# between the two times. A step that never passes its end value gives 0.
proc measure::overshoot {times values start end} {
    if {$end <= $start} {
        error "measure: the step ends at $end s, not after $start s"
    }
    lassign [extent $times $values $start $end] low high
    set first [sample $times $values $start]
    set last [sample $times $values $end]
    set step [expr {$last - $first}]
    if {$step == 0} {
        error "measure: the step from $start to $end s is zero"
    }
    if {$step > 0} {
        set beyond [expr {$high - $last}]
    } else {
        set beyond [expr {$last - $low}]
    }
    return [expr {100.0 * max(0.0, $beyond) / abs($step)}]
}

# Give the ringing of a step as its swing back past the end value
#
# The swing back is the farthest excursion past the value at end, against the
# step's direction, after the first extreme in its direction. The result is in
# percent of the step, 0 for a step that never passes its end value.
proc measure::ring {times values start end} {
    if {[overshoot $times $values $start $end] == 0} {
        return 0.0
    }
    set first [sample $times $values $start]
    set last [sample $times $values $end]
    set rising [expr {$last > $first}]

    # find the time of the first extreme
    set peak_time $start
    set peak $last
    foreach time $times value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        if {($rising && $value > $peak) || (!$rising && $value < $peak)} {
            set peak $value
            set peak_time $time
        }
    }

    # take the farthest swing back past the end value after it
    lassign [extent $times $values $peak_time $end] low high
    if {$rising} {
        set back [expr {$last - $low}]
    } else {
        set back [expr {$high - $last}]
    }
    return [expr {100.0 * max(0.0, $back) / abs($last - $first)}]
}

# Interpolate a waveform at one time inside it
proc measure::sample {times values time} {
    set index [lsearch -bisect -real $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "measure: no sample at $time s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Read the vectors of an ngspice raw file written with filetype=ascii.
# Returns a dict of vector name to its list of values.
proc measure::read_raw {path} {
    set text [measure::read_text $path "raw file"]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "measure: $path has no variable or point count"
    }
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < 0 || $values < $start} {
        error "measure: $path has no variable list or values"
    }

    # names are tab-separated and may hold spaces
    set names {}
    foreach line [lrange [split [string range $text $start [expr {$values - 1}]] "\n"] 2 end] {
        set fields [split [string trimleft $line "\t "] "\t"]
        if {[llength $fields] >= 2 && [string is integer -strict [lindex $fields 0]]} {
            lappend names [lindex $fields 1]
        }
    }
    if {[llength $names] != $count} {
        error "measure: $path lists [llength $names] variables, not $count"
    }

    set words [regexp -all -inline {\S+} [string range $text [expr {$values + 8}] end]]
    if {[llength $words] != $points * ($count + 1)} {
        error "measure: $path holds [llength $words] values, not $points points of $count variables"
    }
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $words $base] != $point} {
            error "measure: $path point $point is numbered [lindex $words $base]"
        }
        foreach name $names word [lrange $words [expr {$base + 1}] [expr {$base + $count}]] {
            if {![string is double -strict $word] || $word != $word} {
                error "measure: $path point $point: '$word' is not a number"
            }
            dict lappend vectors $name $word
        }
    }
    return $vectors
}

# Weight each noise source of a summary run (its output density in V/rtHz)
# by the CDS transfer, refer it to the input through gain, and return a list
# of {source variance} pairs, largest first. Part vectors (flicker, thermal,
# the resistor body and ends) and the total spectrum are left out, so the
# sources add up to the whole.
proc measure::noise_sources {vectors gain interval} {
    if {![dict exists $vectors frequency]} {
        error "measure: the noise vectors have no frequency"
    }
    if {![string is double -strict $gain] || $gain <= 0} {
        error "measure: the gain '$gain' is not positive"
    }
    set frequencies [dict get $vectors frequency]
    set sources {}
    dict for {name density} $vectors {
        if {![regexp {^onoise_(.+)$} $name -> source] || $source eq "spectrum"
                || [string match "* *" $source]
                || [regexp {_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|thermal|1overf)$} $source]} {
            continue
        }
        set squared [lmap value $density {expr {$value * $value}}]
        set rms [measure::cds_noise $frequencies $squared $interval]
        lappend sources [list $source [expr {($rms / $gain) ** 2}]]
    }
    if {[llength $sources] == 0} {
        error "measure: the noise vectors hold no source"
    }
    return [lsort -real -decreasing -index 1 $sources]
}

# Give the change of a waveform from one time to a later one
proc measure::change {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {![string is double -strict $from] || ![string is double -strict $to] || !($to > $from)} {
        error "measure: a change needs a time after '$from', not '$to'"
    }
    set levels {}
    foreach time [list $from $to] {
        if {[catch {sample $times $values $time} value] || ![string is double -strict $value] || $value != $value} {
            error "measure: no level at $time s ($value)"
        }
        lappend levels $value
    }
    return [expr {[lindex $levels 1] - [lindex $levels 0]}]
}

# Give the ratio of two ranges' codes per charge
#
# Each range converts the same charge once and a dark row once, so the ratio
# is that of the two codes less their dark codes.
proc measure::code_ratio {high high_dark low low_dark} {
    foreach code [list $high $high_dark $low $low_dark] {
        if {![string is double -strict $code] || $code != $code} {
            error "measure: code '$code' is not a number"
        }
    }
    set low_signal [expr {double($low) - $low_dark}]
    if {$low_signal == 0} {
        error "measure: the low range's code equals its dark code"
    }
    return [expr {(double($high) - $high_dark) / $low_signal}]
}
