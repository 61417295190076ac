# Column bench figures from a row table

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set period 4e-9
set signal_counts 1088
set gain_high 4.0
set lsb_high 122.07e-6

# Report a figure as signoff reads it
proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc fail {message} {
    puts stderr "column_post: $message"
    exit 1
}

# Sample a column at a time by linear interpolation
proc sample {table name time} {
    return [measure::sample [measure::column $table time] [measure::column $table $name] $time]
}

# Measure each row's column step, ramp slope and codes
#
# A row with no signal crossing fails unless allow_over is set. Such a row must
# carry the logic's over flag, which is latched at the end of its signal ramp,
# and its slope is taken over the whole ramp.
proc rows {table {allow_over 0}} {
    global period signal_counts
    set threshold [expr {$::env(SIGNOFF_VDDL) / 2.0}]
    set timing [measure::row_codes $table $period $threshold]
    set logic [measure::logged_codes [measure::read_text [file join $::folder run.log] log]]
    set times [measure::column $table time]
    set found {}
    foreach row $timing {
        set reset_start [dict get $row reset_start]
        set signal_start [dict get $row signal_start]

        # read the over flag where the run goes past its latch
        set latch [expr {$signal_start + ($signal_counts + 8) * $period}]
        set over ""
        if {$latch < [lindex $times end]} {
            set over [expr {[sample $table over $latch] > $threshold}]
        }
        dict set row over $over

        # drop a crossing after the end of the signal ramp, which is the next row's
        if {[dict exists $row code] && [dict get $row reset_count] + [dict get $row code] > $signal_counts} {
            dict unset row code
        }
        if {![dict exists $row code]} {
            if {!$allow_over} {
                fail "a row has no comparator crossing in one of its ramps"
            }
            if {![dict exists $row reset_count]} {
                fail "a row has no comparator crossing in its reset ramp"
            }
            if {$over ne "1"} {
                fail "a row has no signal crossing, and the logic did not flag it over"
            }
        }

        # column drift from the amplifier's release to the end of the reset ramp
        set release [measure::first_after [measure::edges $times [measure::column $table az_amp] $threshold fall] [expr {$reset_start - 60 * $period}]]
        if {$release eq "" || $release > $reset_start} {
            fail "no release of az_amp before a reset ramp"
        }
        set drift [expr {[sample $table col $release] - [sample $table col [expr {$reset_start + 63 * $period}]]}]
        dict set row col_settle [expr {abs($drift)}]

        # column step between the end of the reset ramp and the signal ramp
        set reset_level [sample $table col [expr {$reset_start + 63 * $period}]]
        set signal_level [sample $table col [expr {$signal_start - 2 * $period}]]
        dict set row col_step [expr {$reset_level - $signal_level}]
        dict set row reset_level $reset_level

        # column line's change between the comparator's two flips
        dict set row reset_flip [expr {$reset_start + [dict get $row reset_count] * $period}]
        if {[dict exists $row code]} {
            dict set row signal_flip [expr {$signal_start + ([dict get $row reset_count] + [dict get $row code]) * $period}]
            dict set row col_change [measure::change $times [measure::column $table col] \
                [dict get $row reset_flip] [dict get $row signal_flip]]
        }

        # ramp slope over the counts that this row converts
        if {[dict exists $row code]} {
            set flip [dict get $row signal_flip]
        } else {
            set flip [expr {$signal_start + $signal_counts * $period}]
        }
        set span_start [expr {$signal_start + 8 * $period}]
        set span_end [expr {max($flip - 4 * $period, $span_start + 16 * $period)}]
        set drop [expr {[sample $table ramp $span_start] - [sample $table ramp $span_end]}]
        dict set row slope [expr {$drop / (($span_end - $span_start) / $period)}]
        lappend found $row
    }

    # pair the logic's codes with the rows that crossed
    set crossed [llength [lsearch -all -inline -not [lmap row $found {dict exists $row code}] 0]]
    if {[llength $logic] != $crossed} {
        fail "[llength $logic] codes from the logic against $crossed rows that crossed"
    }
    set merged {}
    set index 0
    foreach row $found {
        if {![dict exists $row code]} {
            lappend merged $row
            continue
        }
        set codes [lindex $logic $index]
        incr index
        set interpolated [dict get $row code]
        set integer [dict get $codes code]
        if {[dict get $codes under]} {
            fail "a row is flagged under (code $integer)"
        }
        if {abs($integer - $interpolated) > 1.5} {
            fail "the logic's code $integer disagrees with the crossing times ($interpolated)"
        }
        dict set row code_interpolated $interpolated
        dict set row code $integer
        lappend merged $row
    }
    return $merged
}

# Report the spread of each filtered bias gate over the crossings of the rows.
# Each gate is read two counts before a crossing, because the comparator's
# flip kicks the gates through their devices' overlap.
proc gate_drift {table found} {
    global period
    set times {}
    foreach row $found {
        foreach flip {reset_flip signal_flip} {
            if {[dict exists $row $flip]} {
                lappend times [expr {[dict get $row $flip] - 2 * $period}]
            }
        }
    }
    foreach gate {gate_amp gate_cmp gate_load} {
        set levels [lmap time $times {sample $table $gate $time}]
        figure ${gate}_drift_uv [expr {1e6 * ([tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels])}]
    }
}

# Report the dark and mid-scale rows against their measured transfer
proc conversion {table} {
    global gain_high lsb_high
    set found [rows $table]
    if {[llength $found] != 2} {
        fail "conversion needs a dark and a mid-scale row, found [llength $found]"
    }
    lassign $found dark mid
    set slope [dict get $mid slope]
    set errors {}
    foreach row $found {
        lappend errors [expr {[dict get $row code] - $gain_high * [dict get $row col_step] / $slope}]
    }
    set expected_mid [expr {$gain_high * [dict get $mid col_step] / $slope}]
    if {$expected_mid < 100} {
        fail "the mid-scale row converts only $expected_mid codes"
    }
    set worst 0.0
    foreach error $errors {
        set worst [expr {max($worst, abs($error))}]
    }
    figure error_pct [expr {100.0 * $worst / $expected_mid}]
    figure code_dark [dict get $dark code]
    figure code_mid [dict get $mid code]
    figure expected_mid [expr {$expected_mid}]
    foreach row $found {
        figure reset_count [dict get $row reset_count]
    }
    foreach row $found {
        figure col_settle_lsb [expr {[dict get $row col_settle] / $lsb_high}]
    }
    figure slope_uv_per_count [expr {1e6 * $slope}]
    figure full_scale_mv [expr {1e3 * 1024 * $slope / $gain_high}]
    figure col_step_mv [expr {1e3 * [dict get $mid col_step]}]
    figure dark_col_change_uv [expr {1e6 * [dict get $dark col_change]}]
    figure dark_col_change_lsb [expr {abs([dict get $dark col_change]) / $lsb_high}]
    gate_drift $table $found
}

# Report the end-point linearity of rows at rising levels
proc linearity {table} {
    global lsb_high
    set found [rows $table]
    if {[llength $found] != 5} {
        fail "linearity needs five rows, found [llength $found]"
    }
    set levels [lmap row $found {dict get $row col_step}]
    set codes [lmap row $found {dict get $row code_interpolated}]
    figure inl_lsb [measure::endpoint_inl $levels $codes]
    foreach row $found {
        figure reset_count [dict get $row reset_count]
    }
}

# Report the ratio of the gains from a high-gain and a low-gain row, and the
# reset crossings of the rows after each change of range
proc gain_ratio {table} {
    set found [rows $table]
    if {[llength $found] != 3} {
        fail "gain_ratio needs a high-gain, a low-gain and a dark high-gain row, found [llength $found]"
    }
    lassign $found high low after
    figure reset_count_down [dict get $low reset_count]
    figure reset_count_up [dict get $after reset_count]
    foreach row [list $high $low] {
        if {abs([dict get $row col_step]) < 10e-3} {
            fail "a gain_ratio row moves the column by only [dict get $row col_step] V"
        }
    }
    set gain_high [expr {[dict get $high code_interpolated] / [dict get $high col_step]}]
    set gain_low [expr {[dict get $low code_interpolated] / [dict get $low col_step]}]
    figure ratio [expr {$gain_high / $gain_low}]
    figure col_step_low_mv [expr {1e3 * [dict get $low col_step]}]
}

# Report one mismatch sample's dark offset and its gain
proc fpn {table} {
    set found [rows $table]
    if {[llength $found] != 2} {
        fail "fpn needs a dark and a half-scale row, found [llength $found]"
    }
    lassign $found dark half
    figure offset_lsb [dict get $dark code_interpolated]
    figure gain [expr {[dict get $half code_interpolated] - [dict get $dark code_interpolated]}]
    figure code_dark [dict get $dark code]
    figure code_half [dict get $half code]
}

# Report whether the nominal full scale converts, and the full scale that the ramp gives
proc full_scale {table} {
    global gain_high
    set found [rows $table 1]
    if {[llength $found] != 1} {
        fail "full_scale needs one row, found [llength $found]"
    }
    set row [lindex $found 0]
    if {[dict get $row over] eq ""} {
        fail "the run ended before the logic latched over"
    }
    set slope [dict get $row slope]
    set step [dict get $row col_step]
    if {$step < 10e-3} {
        fail "the full-scale row moves the column by only $step V"
    }
    figure over_flag [dict get $row over]
    figure full_scale_mv [expr {1e3 * 1024 * $slope / $gain_high}]
    figure slope_uv_per_count [expr {1e6 * $slope}]
    figure col_step_mv [expr {1e3 * $step}]
    figure fill_pct [expr {100.0 * $gain_high * $step / $slope / 1024}]
    figure reset_count [dict get $row reset_count]
    if {[dict exists $row code]} {
        figure code_full [dict get $row code]
    }
}

# Report the over-exposed row, x's margin to its rails and the next dark row's lag
proc overexposure {table} {
    global period
    set found [rows $table 1]
    if {[llength $found] != 4} {
        fail "overexposure needs two dark rows, a bright row and a dark row, found [llength $found]"
    }
    lassign $found first second bright after
    foreach row [list $first $second $after] {
        if {![dict exists $row code]} {
            fail "a dark row of the over-exposure run did not convert"
        }
    }
    if {[dict get $bright over] eq "" || [dict get $second over] eq ""} {
        fail "the run ended before the logic latched over for the bright row"
    }
    figure steady_lsb [expr {abs([dict get $second code_interpolated] - [dict get $first code_interpolated])}]
    figure lag_lsb [expr {abs([dict get $after code_interpolated] - [dict get $second code_interpolated])}]
    figure code_before [dict get $second code]
    figure code_after [dict get $after code]
    figure over_bright [dict get $bright over]
    figure over_dark [dict get $second over]
    figure col_step_bright_mv [expr {1e3 * [dict get $bright col_step]}]
    gate_drift $table $found

    # take x against its rails from the first row's reset to the end of the run
    set times [measure::column $table time]
    set from [expr {[dict get $first reset_start] - 160 * $period}]
    lassign [measure::extent $times [measure::column $table x] $from [lindex $times end]] low high
    set rail 0.3
    set margin [expr {min($low + $rail, $::env(SIGNOFF_VDDL) + $rail - $high)}]
    figure x_margin_mv [expr {1e3 * $margin}]
    figure x_min_v $low
    figure x_max_v $high

    # the photodiode's well above its pinning voltage over the whole run, which
    # a transfer that moves exactly the collected charge never gives
    set well [lindex [measure::extent $times [measure::column $table well_over_pin] [lindex $times 0] [lindex $times end]] 1]
    figure well_over_pin_uv [expr {1e6 * max($well, 0.0)}]

    # follow the amplifier's output from the bright row's transfer to its signal ramp
    set start [expr {[dict get $bright reset_start] + 64 * $period}]
    set end [dict get $bright signal_start]
    set output [measure::column $table amp_out]
    figure clamp_overshoot_pct [measure::overshoot $times $output $start $end]
    figure clamp_ring_pct [measure::ring $times $output $start $end]
    figure clamp_step_mv [expr {1e3 * ([sample $table amp_out $end] - [sample $table amp_out $start])}]
}

# Report a half-scale row after bright rows against the same row after a dark row
#
# The rows are low-gain dark, low gain at the high-gain half-scale charge,
# three low-gain rows at 90 % of their range, high-gain half scale, high-gain
# dark and high-gain half scale again. The ratio of the two ranges' codes per
# charge comes from the rows that carry the half-scale charge.
proc history {table} {
    set found [rows $table]
    if {[llength $found] != 8} {
        fail "history needs eight rows, found [llength $found]"
    }
    lassign $found low_dark low_half bright1 bright2 bright3 after_bright high_dark after_dark
    foreach row [list $bright1 $bright2 $bright3] {
        if {[dict get $row col_step] < 0.3} {
            fail "a bright row moves the column by only [dict get $row col_step] V"
        }
    }
    set bright_shift [expr {[dict get $after_bright reset_level] - [dict get $after_dark reset_level]}]
    set code_shift [expr {[dict get $after_bright code_interpolated] - [dict get $after_dark code_interpolated]}]
    figure col_reset_shift_mv [expr {1e3 * abs($bright_shift)}]
    figure code_shift_lsb [expr {abs($code_shift)}]
    figure col_reset_bright_v [dict get $after_bright reset_level]
    figure col_reset_dark_v [dict get $after_dark reset_level]
    figure code_after_bright [dict get $after_bright code_interpolated]
    figure code_after_dark [dict get $after_dark code_interpolated]
    figure code_dark_high [dict get $high_dark code_interpolated]
    figure code_dark_low [dict get $low_dark code_interpolated]
    figure code_ratio [measure::code_ratio [dict get $after_dark code_interpolated] [dict get $high_dark code_interpolated] \
        [dict get $low_half code_interpolated] [dict get $low_dark code_interpolated]]
    foreach row [list $bright1 $bright2 $bright3] {
        figure code_bright [dict get $row code]
    }
}

# Report the read noise at the floating diffusion from a .noise run's folder
#
# The dark row's two crossings lie 214 counts apart: the rest of the reset ramp
# after count 32, the 150-count transfer and 32 counts of the signal ramp.
# Quantization adds one uniform error for each of the two counts. The ramp is
# reset between its two ramps, so CDS cancels none of its own noise: each ramp
# starts from a new kT/C sample and integrates its sink's noise current for
# the 32 counts to a dark crossing. A ramp error e reads as e / (4 sf_gain)
# at the floating diffusion, because Ca equals Cr.
proc noise {folder} {
    global period lsb_high gain_high
    set table [measure::read_table [file join $folder density.txt]]
    set frequencies [measure::column $table frequency]
    set text [measure::read_text [file join $folder run.log] log]
    foreach name {sf_gain hold_gain} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value] || $value <= 0} {
            fail "the log gives no $name"
        }
        set gains($name) $value
    }
    # output noise at the first stage, referred to the floating diffusion
    set density [lmap value [measure::column $table onoise_spectrum] {expr {($value / $gains(hold_gain)) ** 2}}]
    set analog [measure::cds_noise $frequencies $density [expr {214 * $period}]]
    set lsb_fd [expr {$lsb_high / $gains(sf_gain)}]
    set quantization [expr {$lsb_fd * sqrt(2.0 / 12.0)}]

    # ramp capacitance from its reset noise, then both ramps' noise
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set reset [measure::read_table [file join $folder ramp_reset.txt]]
    set reset_density [lmap value [measure::column $reset onoise_spectrum] {expr {$value ** 2}}]
    set reset_rms [measure::cds_noise [measure::column $reset frequency] $reset_density 0]
    set capacitance [expr {1.380649e-23 * $kelvin / $reset_rms ** 2}]
    set sink [measure::read_table [file join $folder ramp_sink.txt]]
    set sink_density [lmap value [measure::column $sink onoise_spectrum] {expr {$value ** 2}}]
    set sink_rms [measure::ramp_noise [measure::column $sink frequency] $sink_density [expr {32 * $period}] [expr {214 * $period}] $capacitance]
    set ramp_rms [expr {sqrt(2 * $reset_rms ** 2 + $sink_rms ** 2)}]
    set ramp [expr {$ramp_rms / ($gain_high * $gains(sf_gain))}]

    figure read_noise_uv [expr {1e6 * sqrt($analog ** 2 + $quantization ** 2 + $ramp ** 2)}]
    figure row_noise_uv [expr {1e6 * $ramp}]
    figure analog_noise_uv [expr {1e6 * $analog}]
    figure quantization_uv [expr {1e6 * $quantization}]
    figure ramp_noise_uv [expr {1e6 * $ramp}]
    figure ramp_capacitance_pf [expr {1e12 * $capacitance}]
    figure ramp_reset_uv [expr {1e6 * $reset_rms}]
    figure ramp_sink_uv [expr {1e6 * $sink_rms}]

    # share of each block in the analog noise, from the summary run
    set sources [measure::noise_sources [measure::read_raw [file join $folder sources.raw]] \
        $gains(hold_gain) [expr {214 * $period}]]
    set total 0.0
    foreach source $sources {
        set total [expr {$total + [lindex $source 1]}]
    }
    set shares [dict create pixel 0.0 load 0.0 amplifier 0.0 comparator 0.0 core 0.0 filters 0.0 ramp 0.0 bench 0.0]
    foreach source $sources {
        lassign $source name variance
        set group [noise_group $name]
        dict set shares $group [expr {[dict get $shares $group] + 100.0 * $variance / $total}]
    }
    dict for {group share} $shares {
        figure noise_${group}_pct $share
    }
    foreach source [lrange $sources 0 7] {
        lassign $source name variance
        puts [format "noise source %5.1f%% %6.1f uV  %s" [expr {100.0 * $variance / $total}] [expr {1e6 * sqrt($variance)}] $name]
    }
}

# Name the block of a noise source from its instance path. The extracted core
# numbers its devices, so there the comparator's are told by their lv model.
proc noise_group {source} {
    set path [string tolower $source]
    foreach {pattern group} {
        *xcol.xfilter.* filters *xcol.xload.xrfilter* filters *xcol.xload.* load *xcol.xpixel.* pixel
        *xcol.xcore.xamp* amplifier *xcol.xcore.xcmp* comparator *xcol.xcore.*sg13_lv_* comparator
        *xcol.xcore.*sg13_hv_* amplifier *xcol.xcore.* core *xramp.* ramp
    } {
        if {[string match $pattern $path]} {
            return $group
        }
    }
    return bench
}

# Run as a script; another script may source this file for its procs
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set usage "usage: column_post.tcl conversion|linearity|gain_ratio|fpn|full_scale|overexposure|history|noise FOLDER"
if {[llength $argv] != 2 || [lindex $argv 0] ni {conversion linearity gain_ratio fpn full_scale overexposure history noise}} {
    fail $usage
}
foreach name {SIGNOFF_VDDL SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
lassign $argv bench folder
puts "column_post: $bench from $folder"
if {$bench eq "noise"} {
    set status [catch {noise $folder} message]
} else {
    set status [catch {$bench [measure::read_table [file join $folder rows.txt]]} message]
}
if {$status} {
    fail $message
}
