# Tests of the model's parameter fit

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_fit.tcl]

set ::env(SIGNOFF_VDDL) 1.2
set work [makeDirectory model_fit_work]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Write a table in wrdata's form from a dict of columns
proc write_columns {path columns} {
    set names [dict keys $columns]
    set handle [open $path w]
    puts $handle [join $names " "]
    set length [llength [dict get $columns [lindex $names 0]]]
    for {set i 0} {$i < $length} {incr i} {
        puts $handle [join [lmap name $names {lindex [dict get $columns $name] $i}] " "]
    }
    close $handle
    return $path
}

# Level of a logic phase output at a time, from the clock edges where it
# changes: it passes half swing 1.15 ns after each edge, over 0.1 ns
proc logic_level {edges start time} {
    set level $start
    foreach edge $edges {
        set middle [expr {$edge + 1.15e-9}]
        if {$time >= $middle + 0.05e-9} {
            set level [expr {1 - $level}]
        } elseif {$time > $middle - 0.05e-9} {
            set share [expr {($time - ($middle - 0.05e-9)) / 0.1e-9}]
            return [expr {1.2 * ($level + (1 - 2 * $level) * $share)}]
        }
    }
    return [expr {1.2 * $level}]
}

# Comparator output that the logic sees fall at each time given (0.4 vddl,
# 0.2 ns after the analog crossing) and that rises again at each rise time
proc comparator_level {falls rises time} {
    set level 1.2
    foreach fall $falls rise $rises {
        set crossing [expr {$fall - 0.2e-9}]
        set from [expr {$crossing - 0.06e-9}]
        set to [expr {$crossing + 0.04e-9}]
        if {$time >= $to && $time < $rise} {
            set level 0.0
        } elseif {$time > $from && $time < $to} {
            set level [expr {1.2 * ($to - $time) / 0.1e-9}]
        }
    }
    return $level
}

# Time points: a 1 ns grid with the points around every logic edge
proc time_points {end edges} {
    set points {}
    for {set step 0} {$step * 1e-9 <= $end} {incr step} {
        lappend points [expr {$step * 1e-9}]
    }
    foreach edge $edges {
        foreach offset {1.1e-9 1.2e-9 -0.26e-9 -0.16e-9} {
            lappend points [expr {$edge + $offset}]
        }
    }
    return [lsort -real -unique $points]
}

# A linear ramp of slope V/s from each start edge to its return edge
proc ramp_level {starts returns slope time} {
    foreach start $starts stop $returns {
        if {$time > $start && $time < $stop} {
            return [expr {1.8 - $slope * ($time - $start)}]
        }
    }
    return 1.8
}

test polynomial-quadratic {a quadratic's coefficients come back} -body {
    set xs {}
    set ys {}
    for {set x 100} {$x <= 900} {incr x 20} {
        lappend xs $x
        lappend ys [expr {0.3 - 2.5e-3 * $x + 4e-7 * $x * $x}]
    }
    lassign [fit::polynomial $xs $ys 2] c0 c1 c2
    list [near $c0 0.3 1e-9] [relative $c1 -2.5e-3 1e-7] [relative $c2 4e-7 1e-6]
} -result {1 1 1}

test polynomial-line {a line's slope and intercept come back} -body {
    lassign [fit::polynomial {1.0 1.2 1.4 1.6} {0.25 0.35 0.45 0.55} 1] c0 c1
    list [near $c0 -0.25 1e-12] [near $c1 0.5 1e-12]
} -result {1 1}

test follower-known {the follower's gain and bow come back, sign included} -body {
    set steps {0.00001 -0.03 -0.06 -0.09 -0.12 -0.15}
    set columns [lmap step $steps {expr {0.85 * $step + 0.006 * $step * $step}}]
    lassign [fit::follower $steps $columns] a b
    list [relative $a 0.85 1e-9] [relative $b 0.006 1e-6]
} -result {1 1}

test follower-too-few {two charges are not a fit} -body {
    fit::follower {-0.01 -0.02} {-0.0085 -0.017}
} -returnCodes error -match glob -result {*three or more*}

test ramp-known {slope, curvature and start delay of a synthetic ramp} -body {
    set edge 1e-6
    set times {}
    set values {}
    for {set step -10} {$step <= 4400} {incr step} {
        set time [expr {$edge + $step * 1e-9}]
        set elapsed [expr {$time - $edge - 15e-9}]
        lappend times $time
        lappend values [expr {$elapsed > 0 ? 1.8 - 1.2e5 * $elapsed + 1e7 * $elapsed ** 2 : 1.8}]
    }
    set ramp [fit::ramp $times $values $edge 1.8 12 700]
    list [relative [dict get $ramp slope] 1.2e5 1e-6] [relative [dict get $ramp c_ramp] 1e7 1e-4] \
        [near [dict get $ramp t0] 15e-9 1e-13] [expr {[dict get $ramp residual] < 1e-9}]
} -result {1 1 1 1}

test ramp-rising {a rising ramp is refused} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        lappend times [expr {$step * 1e-9}]
        lappend values [expr {1.8 + 1.2e5 * $step * 1e-9}]
    }
    fit::ramp $times $values 0 1.8 12 700
} -returnCodes error -match glob -result {*does not fall*}

test depth-known {depth of a linear ramp after its start delay} -body {
    set ramp [dict create slope 1e5 c_ramp 0.0 t0 10e-9]
    list [near [fit::depth $ramp 110e-9] 0.01 1e-12] [fit::depth $ramp 5e-9]
} -result {1 0.0}

test comparator-delay {delay from x crossing its stored level to the logic seeing cmp fall} -body {
    set columns [dict create time {} x {} cmp {}]
    for {set step 0} {$step <= 5400} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set x [expr {$time < 340e-9 ? 0.7 : 0.7 + 60e3 * (468e-9 - $time)}]
        dict lappend columns time $time
        dict lappend columns x $x
        dict lappend columns cmp [comparator_level {494.2e-9} {1} $time]
    }
    set path [write_columns [file join $work comparator.txt] $columns]
    relative [fit::comparator_delay [measure::read_table $path]] 26.2e-9 1e-6
} -result 1

# Pixel row: az_amp falls once, ramp_rst three times, and each pixel's
# floating diffusion and line step at the transfer
proc pixel_table {path c_fd dv_tx a b} {
    set q_fs [fit::full_scale_charge]
    set ramp_edges {800e-9 900e-9 1100e-9 1300e-9 2000e-9}
    set release_edges {1050e-9}
    set columns [dict create time {} az_amp {} ramp_rst {}]
    foreach {name level} $fit::pixels {
        dict set columns col_$name {}
        dict set columns fd_$name {}
        set fd($name) [expr {-$level * $q_fs / $c_fd + $dv_tx}]
        set col($name) [expr {$a * $fd($name) + $b * $fd($name) ** 2}]
    }
    foreach time [time_points 2100e-9 [concat $ramp_edges $release_edges]] {
        dict lappend columns time $time
        dict lappend columns az_amp [logic_level $release_edges 1 $time]
        dict lappend columns ramp_rst [logic_level $ramp_edges 1 $time]
        set moved [expr {$time > 1500e-9}]
        foreach {name level} $fit::pixels {
            dict lappend columns fd_$name [expr {2.4 + $moved * $fd($name)}]
            dict lappend columns col_$name [expr {1.4 + $moved * $col($name)}]
        }
    }
    return [write_columns $path $columns]
}

test pixel-known {c_fd, dv_tx and both ranges' follower terms of a synthetic row} -body {
    set path [pixel_table [file join $work pixel.txt] 32e-15 10e-6 0.85 0.006]
    set result [fit::pixel_parameters [measure::read_table $path]]
    list [relative [dict get $result c_fd] 32e-15 1e-6] [near [dict get $result dv_tx] 10e-6 1e-9] \
        [relative [dict get $result a_sf_high] 0.85 1e-6] [relative [dict get $result b_sf_high] 0.006 1e-3] \
        [relative [dict get $result a_sf_low] 0.85 1e-6] [relative [dict get $result b_sf_low] 0.006 1e-3]
} -result {1 1 1 1 1 1}

# High-gain run: a stepped row and a dark row. Each row's ramp_rst falls for
# the auto-zero fall, the reset ramp and the signal ramp; the comparator is
# released 42 counts into the fall and the transfer starts 10 counts after
# the reset ramp. The ramp is linear (1.2e5 V/s), starts as the logic's
# edge passes half swing (1.15 ns after the clock edge), and x follows it by
# half.
set period 4e-9
proc row_edges {fall} {
    global period
    set release [expr {$fall + 42 * $period}]
    set reset [expr {$release + 65 * $period}]
    set transfer [expr {$reset + 74 * $period}]
    set signal [expr {$reset + 214 * $period}]
    return [list $fall $release $reset $transfer $signal]
}

proc high_table {path {signal_crossing 900.0}} {
    global period
    lassign [row_edges 200e-9] fall1 release1 reset1 transfer1 signal1
    set fall2 [expr {$signal1 + 1100 * $period}]
    lassign [row_edges $fall2] fall2 release2 reset2 transfer2 signal2
    set end [expr {$signal2 + 60 * $period}]
    set ramp_starts [list $fall1 $reset1 $signal1 $fall2 $reset2 $signal2]
    set ramp_returns [list [expr {$fall1 + 44 * $period}] [expr {$reset1 + 64 * $period}] [expr {$signal1 + 1088 * $period}] \
        [expr {$fall2 + 44 * $period}] [expr {$reset2 + 64 * $period}] 1.0]
    set ramp_edges {}
    foreach start $ramp_starts stop $ramp_returns {
        lappend ramp_edges $start
        if {$stop < 1.0} {
            lappend ramp_edges $stop
        }
    }
    set falls [list [expr {$reset1 + 32.5 * $period}] [expr {$signal1 + $signal_crossing * $period}] \
        [expr {$reset2 + 32.5 * $period}] [expr {$signal2 + 32.25 * $period}]]
    set rises [list [expr {$reset1 + 64 * $period}] [expr {$signal1 + 1088 * $period}] \
        [expr {$reset2 + 64 * $period}] 1.0]
    set transfer_edges [list $transfer1 [expr {$transfer1 + 50 * $period}] $transfer2 [expr {$transfer2 + 50 * $period}]]
    set columns [dict create time {} az_cmp {} ramp_rst {} px_tx {} cmp {} col {} out {} ramp {} x {}]
    foreach time [time_points $end [concat $ramp_edges $transfer_edges [list $release1 $release2] $falls]] {
        set ramp [ramp_level $ramp_starts [lmap stop $ramp_returns {expr {$stop + 1.15e-9}}] 1.2e5 [expr {$time - 1.15e-9}]]
        set first [expr {$time < $fall2}]
        set moved [expr {$time > $transfer1 + 5e-9 && $first}]
        set drift [expr {$time > $transfer1 + 5e-9 && $first || $time > $transfer2 + 5e-9}]
        dict lappend columns time $time
        dict lappend columns az_cmp [logic_level [list $release1 [expr {$reset1 + 1300 * $period}] $release2] 1 $time]
        dict lappend columns ramp_rst [logic_level $ramp_edges 1 $time]
        dict lappend columns px_tx [logic_level $transfer_edges 0 $time]
        dict lappend columns cmp [comparator_level $falls $rises $time]
        dict lappend columns col [expr {1.0 - 0.11 * $moved}]
        dict lappend columns out [expr {0.66 + 0.44 * $moved - 0.004 * $drift}]
        dict lappend columns ramp $ramp
        dict lappend columns x [expr {0.6 + 0.5 * ($ramp - 1.8)}]
    }
    return [write_columns $path $columns]
}

proc low_table {path} {
    global period
    lassign [row_edges 500e-9] fall release reset transfer signal
    set end [expr {$signal + 120 * $period}]
    set ramp_edges [list $fall [expr {$fall + 44 * $period}] $reset [expr {$reset + 64 * $period}] $signal]
    set transfer_edges [list $transfer [expr {$transfer + 50 * $period}]]
    set columns [dict create time {} ramp_rst {} px_tx {} col {} out {}]
    foreach time [time_points $end [concat $ramp_edges $transfer_edges]] {
        set moved [expr {$time > $transfer + 5e-9}]
        set clamped [expr {$time > $signal + 10e-9}]
        dict lappend columns time $time
        dict lappend columns ramp_rst [logic_level $ramp_edges 1 $time]
        dict lappend columns px_tx [logic_level $transfer_edges 0 $time]
        dict lappend columns col [expr {1.5 - 0.4 * $moved - 0.7 * $clamped}]
        dict lappend columns out [expr {$clamped ? 1.5 : 0.66 + (0.3984 - 0.004) * $moved}]
    }
    return [write_columns $path $columns]
}

test core-known {ramp, release step, dark offset, gains, summing node and clamp of synthetic runs} -body {
    set high [measure::read_table [high_table [file join $work core_high.txt]]]
    set low [measure::read_table [low_table [file join $work core_low.txt]]]
    set ramp [fit::ramp_parameters $high]
    set core [fit::core_parameters $high $low $ramp 26e-9]

    # x levels t_d before each crossing: 0.5 * 1.2e5 V/s * (T * 4 ns - 26 ns)
    set reset_level [expr {6e4 * (130e-9 - 26e-9)}]
    set dark_level [expr {6e4 * (129e-9 - 26e-9)}]
    set step_level [expr {6e4 * (3600e-9 - 26e-9)}]
    set fall_level [expr {6e4 * 168e-9}]
    list [relative [dict get $ramp slope] 1.2e5 1e-6] [near [dict get $ramp t0] 1.15e-9 1e-12] \
        [relative [dict get $ramp k_ramp] 0.5 1e-6] \
        [relative [dict get $core v_az] [expr {$reset_level - $fall_level}] 1e-4] \
        [relative [dict get $core dark_offset] -0.25 1e-3] \
        [relative [dict get $core g_high] 4.0 1e-6] \
        [relative [dict get $core k_out] [expr {($step_level - $dark_level) / 0.44}] 1e-5] \
        [relative [dict get $core g_low] 0.996 1e-6] [relative [dict get $core v_clamp] 0.84 1e-6]
} -result {1 1 1 1 1 1 1 1 1}

test core-no-crossing {a stepped row without its signal crossing fails} -body {
    set high [measure::read_table [high_table [file join $work core_early.txt] 1200.0]]
    fit::ramp_parameters $high
} -returnCodes error -match glob -result {*no signal crossing*}

test core-garbled {a garbled simulator table fails} -body {
    set path [file join $work garbled.txt]
    set handle [open $path w]
    puts $handle "time ramp_rst cmp\n0 1.2 1.2\n1e-9 nan 1.2"
    close $handle
    fit::ramp_parameters [measure::read_table $path]
} -returnCodes error -match glob -result {*not a number*}

test core-missing {a missing simulator table fails} -body {
    measure::read_table [file join $work none.txt]
} -returnCodes error -match glob -result {*no table*}

# A stand-in for ngspice that fails as its deck's name says
set bin [makeDirectory model_fit_bin]
set fake [open [file join $bin ngspice] w]
puts $fake {#!/bin/sh
deck=$(basename "$2" .sp)
case $deck in
    crash) echo "ngspice: fatal"; exit 1 ;;
    error) echo "Error: v(clamp): no such node"; echo "0 0" > error.txt ;;
    silent) echo "done" ;;
    *) echo "done"; echo "0 0" > "$deck.txt" ;;
esac
}
close $fake
file attributes [file join $bin ngspice] -permissions 0755

proc simulate_in {runs} {
    global work bin
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set here [pwd]
    cd $work
    set status [catch {fit::simulate $runs 2} message]
    cd $here
    set ::env(PATH) $path
    return -code [expr {$status ? "error" : "ok"}] $message
}

test simulate-good {runs that end well pass} -body {
    simulate_in {good other}
} -result {}

test simulate-crash {a non-zero exit fails} -body {
    simulate_in {good crash}
} -returnCodes error -match glob -result {*crash.sp failed*}

test simulate-error {an error in the log fails} -body {
    simulate_in {error}
} -returnCodes error -match glob -result {*no such node*}

test simulate-silent {a run that writes no table fails} -body {
    simulate_in {silent}
} -returnCodes error -match glob -result {*wrote no silent.txt*}

test write-missing {a parameter file with a value missing is not written} -body {
    set ::env(SIGNOFF_CORNER) tt
    set path [file join $work partial.params]
    list [catch {fit::write $path [dict create c_fd 32e-15]} message] $message [file exists $path]
} -result {1 {model_fit: no value for dv_tx} 0}

# cleanupTests clears the counts, so keep the failures for the exit code
set failures $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures != 0}]
