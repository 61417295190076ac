# Column model parameter fit

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 4e-9

    # The logic's phase outputs reach the analog side 1 ns after the clock
    # edge (d_cosim's delay) and pass half swing 0.15 ns later (0.3 ns bridge
    # edge). A falling cmp reaches the logic when it passes 0.4 vddl, 0.2 ns
    # after that (adc_bridge).
    variable output_delay 1.15e-9
    variable input_delay 0.2e-9

    # Pixel charges in units of the high-gain full scale: the high range takes
    # 0 to 1, the low range 0 and 1 to 4
    variable pixels {q000 0.0 q025 0.25 q050 0.5 q075 0.75 q100 1.0 q200 2.0 q300 3.0 q400 4.0}
    variable high_pixels {q000 q025 q050 q075 q100}
    variable low_pixels {q000 q100 q200 q300 q400}
    variable charge_pixel q050

    # Column line steps of the core runs: the high-gain step crosses near
    # 1000 counts at the slowest ramp, the low-gain step is half its range,
    # and the clamp step asks the amplifier for 1.1 V
    variable col_level_high 1.0
    variable step_high -0.110
    variable col_level_low 1.5
    variable step_low -0.400
    variable step_clamp -0.700

    # Ramp fit span in counts of the signal ramp. The comparator's input
    # loads x more as x nears its trip, which slows the ramp through Cr for
    # about 150 counts before a crossing, so the fit stops 200 counts short.
    variable ramp_first 12
    variable ramp_margin 200
    variable ramp_least 200

    # Read noise at the floating diffusion, the read-noise record's typical
    # figure. It is not fitted at each corner, because its .noise run of the
    # whole column in the hold state is no block run.
    variable noise_fd 132e-6

    variable names {c_fd dv_tx a_sf_high b_sf_high a_sf_low b_sf_low g_high g_low v_clamp
        k_out k_ramp v_az slope c_ramp t0 t_d dark_offset period noise_fd}
}

proc fit::fail {message} {
    error "model_fit: $message"
}

# Solve a small linear system by elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            fail "the fit's normal equations are singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $result
}

# Least squares of ys on basis columns, one list of values a column
proc fit::least_squares {columns ys} {
    set size [llength $columns]
    foreach column $columns {
        if {[llength $column] != [llength $ys]} {
            fail "[llength $column] abscissas against [llength $ys] values"
        }
    }
    if {[llength $ys] < $size} {
        fail "$size coefficients need as many points, not [llength $ys]"
    }
    foreach value $ys {
        if {![string is double -strict $value] || $value != $value} {
            fail "'$value' is not a number"
        }
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach a [lindex $columns $i] b [lindex $columns $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach a [lindex $columns $i] y $ys {
            set sum [expr {$sum + $a * $y}]
        }
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

# Fit y = c0 + c1 x + c2 x^2 (order 1 or 2), or without c0 through the origin.
# x is centred and scaled inside, so that wide spans stay well conditioned.
# Returns the coefficients c0 c1 [c2] in x's own units.
proc fit::polynomial {xs ys order {through_origin 0}} {
    if {$order ni {1 2}} {
        fail "polynomial order $order"
    }
    foreach value $xs {
        if {![string is double -strict $value] || $value != $value} {
            fail "'$value' is not a number"
        }
    }
    if {$through_origin} {
        set columns {}
        for {set power 1} {$power <= $order} {incr power} {
            lappend columns [lmap x $xs {expr {$x ** $power}}]
        }
        return [list 0.0 {*}[least_squares $columns $ys]]
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high == $low} {
        fail "the abscissas span nothing"
    }
    set middle [expr {0.5 * ($high + $low)}]
    set half [expr {0.5 * ($high - $low)}]
    set us [lmap x $xs {expr {($x - $middle) / $half}}]
    set columns [list [lrepeat [llength $xs] 1.0] $us]
    if {$order == 2} {
        lappend columns [lmap u $us {expr {$u * $u}}]
    }
    set scaled [least_squares $columns $ys]
    lassign $scaled a b c
    if {$order == 1} {
        return [list [expr {$a - $b * $middle / $half}] [expr {$b / $half}]]
    }
    return [list [expr {$a - $b * $middle / $half + $c * $middle ** 2 / $half ** 2}] \
        [expr {$b / $half - 2.0 * $c * $middle / $half ** 2}] \
        [expr {$c / $half ** 2}]]
}

# Fit a falling ramp v(t) - rest = -slope (t - edge - t0) + c_ramp (t - edge - t0)^2
# over from..to counts after the clock edge
proc fit::ramp {times values edge rest from to} {
    variable period
    set taus {}
    set ys {}
    foreach time $times value $values {
        set tau [expr {($time - $edge) / $period}]
        if {$tau >= $from && $tau <= $to} {
            lappend taus $tau
            lappend ys [expr {$value - $rest}]
        }
    }
    if {[llength $taus] < 20} {
        fail "the ramp has [llength $taus] samples from $from to $to counts"
    }
    lassign [polynomial $taus $ys 2] a b c
    set b [expr {$b / $period}]
    set c [expr {$c / $period ** 2}]
    if {!($b < 0)} {
        fail "the ramp does not fall (slope [expr {-$b}] V/s)"
    }

    # start delay: the root of the fitted curve nearest the line's own
    set t0 [expr {-$a / $b}]
    if {$c != 0} {
        set discriminant [expr {$b * $b - 4.0 * $c * $a}]
        if {$discriminant < 0} {
            fail "the fitted ramp never starts from its rest level"
        }
        set t0 [expr {2.0 * $a / (-$b + sqrt($discriminant))}]
    }
    set slope [expr {-$b - 2.0 * $c * $t0}]
    set worst 0.0
    foreach tau $taus y $ys {
        set elapsed [expr {$tau * $period - $t0}]
        set worst [expr {max($worst, abs($y - (-$slope * $elapsed + $c * $elapsed ** 2)))}]
    }
    return [dict create slope $slope c_ramp $c t0 $t0 residual $worst]
}

# Depth of the ramp below its rest level at a time after the clock edge
proc fit::depth {ramp elapsed} {
    set time [expr {$elapsed - [dict get $ramp t0]}]
    if {$time <= 0} {
        return 0.0
    }
    return [expr {[dict get $ramp slope] * $time - [dict get $ramp c_ramp] * $time ** 2}]
}

# Fit dv_col = a dv_fd + b dv_fd^2 through the origin
proc fit::follower {steps columns} {
    if {[llength $steps] < 3} {
        fail "the follower fit needs three or more charges"
    }
    lassign [polynomial $steps $columns 2 1] zero a b
    return [list $a $b]
}

# Read a SPICE number with its scale suffix
# The high-gain full-scale charge of the row benches
proc fit::full_scale_charge {} {
    variable root
    set text [measure::read_text [file join $root benches charge.inc] "charge include"]
    if {![regexp -line {^\.param\s+q_fs\s*=\s*(\S+)\s*$} $text -> value]} {
        fail "benches/charge.inc sets no q_fs"
    }
    return [measure::spice_number $value]
}

# Times of the logic's edges, as the clock edges that launched them
proc fit::phase_edges {table name direction} {
    variable output_delay
    set threshold [expr {$::env(SIGNOFF_VDDL) / 2.0}]
    set found [measure::edges [measure::column $table time] [measure::column $table $name] $threshold $direction]
    return [lmap time $found {expr {$time - $output_delay}}]
}

# Times at which the logic sees the comparator fall
proc fit::comparator_falls {table} {
    variable input_delay
    set threshold [expr {0.4 * $::env(SIGNOFF_VDDL)}]
    set found [measure::edges [measure::column $table time] [measure::column $table cmp] $threshold fall]
    return [lmap time $found {expr {$time + $input_delay}}]
}

proc fit::sample {table name time} {
    return [measure::sample [measure::column $table time] [measure::column $table $name] $time]
}

proc fit::expect_count {list count what} {
    if {[llength $list] != $count} {
        fail "$what: [llength $list] found, not $count"
    }
}

# Deck parts shared by the block runs
proc fit::deck_head {title} {
    return "$title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
"
}

proc fit::supplies {} {
    return {
* supplies and references, as the row benches have them
.param ib_load=1.375u ib_amp=1u ib_cmp=1u iramp_ref=0.537u vramp0_ref=1.8
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5
Vddd vddd_src 0 {vddl}
Rddd vddd_src vddd 0.5
Vramp vramp_src 0 {vdd}
Rramp vramp_src vdd_ramp 0.5
Vrow vrow_src 0 {vdd}
Rrow vrow_src vrow 0.5
Iload vdda ibias_load {ib_load}
Rload_ref vdda ibias_load 1G
Cload_ref ibias_load 0 0.2p
Iamp vdda ibias_amp {ib_amp}
Ramp_ref vdda ibias_amp 1G
Camp_ref ibias_amp 0 0.2p
Icmp vdda ibias_cmp {ib_cmp}
Rcmp_ref vdda ibias_cmp 1G
Ccmp_ref ibias_cmp 0 0.2p
Iramp vdd_ramp iramp {iramp_ref}
Rramp_ref vdd_ramp iramp 1G
Cramp_ref iramp 0 0.2p
Vramp0 vramp0_src 0 {vramp0_ref}
Rvramp0 vramp0_src vramp0 1k
Cvramp0 vramp0 0 2p
.ic v(vdda)={vdd}
}
}

# The logic in Icarus, started at each time in us, as the row benches run it
proc fit::logic {starts gain} {
    variable root
    set cosim [file join $root build column_cosim.vvp]
    if {![file readable $cosim]} {
        fail "no $cosim (make cosim builds it)"
    }
    set pulses [join [lmap start $starts {
        format "%gu 0 %gu {vddl} %gu {vddl} %gu 0" $start [expr {$start + 0.0003}] [expr {$start + 0.04}] [expr {$start + 0.0403}]
    }] " "]
    return "
* logic in Icarus
Vstart start_a 0 pwl(0 0 $pulses)
Vgain gain_hi_a 0 $gain
Vrst_n rst_n_a 0 pwl(0 0 20n 0 20.3n {vddl})
Alogic_in \[rst_n_a start_a gain_hi_a cmp\] \[rst_n_d start_d gain_hi_dig cmp_dig\] logic_in
.model logic_in adc_bridge in_low={0.4*vddl} in_high={0.6*vddl} rise_delay=0.2n fall_delay=0.2n
Alogic \[rst_n_d start_d gain_hi_dig cmp_dig\] \[px_rst_dig px_flush_dig px_tx_dig az_amp_dig az_cmp_dig ramp_rst_dig gain_dig
+ bias_bypass_dig valid_dig over_dig under_dig c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$cosim\"\] delay=1n
Alogic_out \[px_rst_dig px_flush_dig px_tx_dig az_amp_dig az_cmp_dig ramp_rst_dig gain_dig bias_bypass_dig valid_dig over_dig
+ under_dig c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0\] \[px_rst_d px_flush_d px_tx_d az_amp_d az_cmp_d ramp_rst_d gain_d
+ bias_bypass_d valid over under code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0\] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
Cphase_az_amp az_amp_d 0 2f
Cphase_az_cmp az_cmp_d 0 2f
Cphase_ramp_rst ramp_rst_d 0 2f
Cphase_gain gain_d 0 2f
Cphase_flush px_flush_d 0 2f
"
}

# Pixels with their loads and lines on the row benches' row driver, one row
proc fit::pixel_deck {} {
    variable root
    variable pixels
    set text [deck_head "Model fit: pixels with their column loads"]
    append text ".include [file join $root benches photodiode.inc]\n"
    append text ".param q_fs=[full_scale_charge]\n"
    append text [supplies]
    set saves {}
    foreach {name level} $pixels {
        append text "
* pixel at $level of the high-gain full scale, collected before its transfer
Xpd_$name pd_$name 0 photodiode
Ipd_$name xpd_$name.well 0 pwl(0 0 2.56u 0 2.5605u {$level*q_fs/200n} 2.76u {$level*q_fs/200n} 2.7605u 0)
Xpixel_$name vdda pd_$name tx rst rd sel col_$name 0 pixel
Xload_$name col_$name ibias_$name vdda 0 vdda 0 colload
Iload_$name vdda ibias_$name {ib_load}
Rload_$name vdda ibias_$name 1G
Cload_$name ibias_$name 0 0.2p
Ccol_$name col_$name 0 2p
"
        lappend saves "let col_$name = v(col_$name)" "let fd_$name = v(xpixel_$name.fd)"
    }
    append text [logic {2.5} "{vddl}"]
    append text {
Vcmp cmp 0 0

* start-up shutter and row driver, as the row benches have them
Vshutter_rst shutter_rst_src 0 pwl(0 0 50n 0 50.3n {vddl} 1u {vddl} 1.0003u 0 1.3u 0 1.3003u {vddl} 1.44u {vddl} 1.4403u 0)
Rshutter_rst shutter_rst_src shutter_rst 1k
Vshutter_tx shutter_tx_src 0 pwl(0 0 50n 0 50.3n {vddl} 1.05u {vddl} 1.0503u 0 1.64u 0 1.6403u {vddl} 1.84u {vddl} 1.8403u 0)
Rshutter_tx shutter_tx_src shutter_tx 1k
Vshutter_flush shutter_flush_src 0 pwl(0 0 1.3u 0 1.3003u {vddl} 1.32u {vddl} 1.3203u 0)
Rshutter_flush shutter_flush_src shutter_flush 1k
Xshutter_rst rst_request px_rst_d shutter_rst vddd 0 sg13g2_or2_1
Xshutter_tx tx_request px_tx_d shutter_tx vddd 0 sg13g2_or2_1
Xshutter_flush rd_request px_flush_d shutter_flush vddd 0 sg13g2_nor2_1
Xrow_rst rst_request rst vddd vrow row_driver
Xrow_tx tx_request tx vddd vrow row_driver
Xrow_rd rd_request rd vddd vrow row_driver
Vsel sel_src 0 pwl(0 0 10n 0 10.5n {vdd})
Rsel1 sel_src sel_mid 1.6k
Csel1 sel_mid 0 2.5p
Rsel2 sel_mid sel 1.6k
Csel2 sel 0 2.5p

.subckt row_driver in line vddd vrow
Xbuf in_l in vddd 0 sg13g2_buf_1
Xshift in_l shifted shifted_b vddd vrow 0 levelshift
XMP1 drive shifted vrow vrow sg13_hv_pmos w=4u l=0.45u
XMN1 drive shifted 0 0 sg13_hv_nmos w=2u l=0.45u
XMP2 near drive vrow vrow sg13_hv_pmos w=24u l=0.45u ng=4
XMN2 near drive 0 0 sg13_hv_nmos w=12u l=0.45u ng=2
R1 near mid 1.6k
C1 mid 0 2.5p
R2 mid line 1.6k
C2 line 0 2.5p
.ends row_driver
}
    set vectors [lmap {name level} $pixels {list col_$name fd_$name}]
    append text "
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(az_amp_d) v(ramp_rst_d) [join [lmap {name level} $pixels {format "v(col_%s) v(xpixel_%s.fd)" $name $name}] " "]
tran 0.1n 4.3u 0 0.9n uic
let az_amp = v(az_amp_d)
let ramp_rst = v(ramp_rst_d)
[join $saves "\n"]
wrdata pixel.txt az_amp ramp_rst [join [concat {*}$vectors] " "]
rusage time
.endc
.end
"
    return $text
}

# The column with its pixel off and its line driven by the bench, and the
# ramp beside it. The line steps by its row's step in each transfer, by a
# further clamp step from the following signal ramp on, and returns in each
# pixel reset.
proc fit::core_deck {title table starts gain col_level steps clamp_step control} {
    variable root
    set text [deck_head $title]
    append text ".include [file join $root cells column.spice]\n"
    append text [supplies]
    set times [list 0 [lindex $steps 0]]
    foreach start [lrange $starts 1 end] previous [lrange $steps 0 end-1] step [lrange $steps 1 end] {
        lappend times [format %gu [expr {$start - 0.1}]] $previous [format %gu [expr {$start - 0.0999}]] $step
    }
    append text "
* column with its pixel off and its line driven
Xcol vdda vddl vddd 0 pd tx rst rd sel ibias_load ibias_amp ibias_cmp
+ az_amp_d az_cmp_d gain_d bias_bypass_d cmp col ramp column
Vpd pd 0 1.0
Vtx tx 0 0
Vrst rst 0 {vdd}
Vrd rd 0 {vdd}
Vsel sel 0 0
Vdelta delta 0 pwl([join $times " "])
Bhold 0 hold I = v(px_tx_d) > {vddl/2} ? 1e-4*(1 - v(hold)) : (v(px_rst_d) > {vddl/2} ? -1e-4*v(hold) : 0)
Chold hold 0 1p
Bclamp 0 clamp I = v(hold) > 0.5 && v(ramp_rst_d) < {vddl/2} ? 1e-4*(1 - v(clamp)) : (v(px_rst_d) > {vddl/2} ? -1e-4*v(clamp) : 0)
Cclamp clamp 0 1p
Bcol col 0 V = $col_level + v(delta)*v(hold) + $clamp_step*v(clamp)

* the array's ramp beside the column
Xramp iramp vramp0 ramp_rst ramp_rst_b ramp vdd_ramp 0 ramp
Xbuf_ramp_rst ramp_rst_l ramp_rst_d vddd 0 sg13g2_buf_1
Xls_ramp_rst ramp_rst_l ramp_rst ramp_rst_b vddd vdd_ramp 0 levelshift
Cw_ramp_rst ramp_rst 0 10f
Cw_ramp_rst_b ramp_rst_b 0 10f
"
    append text [logic $starts $gain]
    append text "
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(az_amp_d) v(az_cmp_d) v(ramp_rst_d) v(px_tx_d) v(cmp) v(col) v(ramp) v(xcol.xcore.x) v(xcol.xcore.out) v(clamp)
$control
let az_amp = v(az_amp_d)
let az_cmp = v(az_cmp_d)
let ramp_rst = v(ramp_rst_d)
let px_tx = v(px_tx_d)
let x = v(xcol.xcore.x)
let out = v(xcol.xcore.out)
wrdata $table az_amp az_cmp ramp_rst px_tx cmp col ramp x out
rusage time
.endc
.end
"
    return $text
}

# High gain: a row with the line step, then a dark row that ends 20 ns after
# its signal crossing. The dark row starts 6 us after the first, and its
# signal ramp starts 1.62 us into it, so the run pauses at the first
# comparator fall 1.3 us into that row.
proc fit::core_high_deck {} {
    variable col_level_high
    variable step_high
    set threshold [expr {0.4 * $::env(SIGNOFF_VDDL)}]
    set control "stop when time > 9.8u when v(cmp) < $threshold
tran 0.1n 14u 0 0.9n uic
let edge = time\[length(time) - 1\]
let run_end = edge + 20n
delete all
stop when time > \$&run_end
resume"
    return [core_deck "Model fit: core and ramp in high gain" core_high.txt {2.5 8.5} "{vddl}" \
        $col_level_high [list $step_high 0] 0 $control]
}

# Low gain: a row with the line step, then the clamp step from its signal
# ramp on, 400 ns of which the run keeps
proc fit::core_low_deck {} {
    variable col_level_low
    variable step_low
    variable step_clamp
    set control "stop when v(clamp) > 0.99
tran 0.1n 8u 0 0.9n uic
let edge = time\[length(time) - 1\]
let run_end = edge + 400n
delete all
stop when time > \$&run_end
resume"
    return [core_deck "Model fit: core and ramp in low gain" core_low.txt {2.5} 0 \
        $col_level_low [list $step_low] $step_clamp $control]
}

# Comparator delay at the ramp's slope, as the comparator bench takes it:
# x driven through Cr from a source after auto-zero, 32 counts up, then down
proc fit::comparator_deck {slope} {
    variable period
    set step [expr {32 * $slope * $period}]
    set end [expr {1.8 + $step - $slope * 200e-9}]
    set text [deck_head "Model fit: comparator delay at the ramp's slope"]
    append text [format {
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Vvddd vddd 0 {vddl}
Iref vdda ibias 1u
Iamp vdda ibias_amp 1u

* amplifier held in reset in high gain
Vaz_amp az_amp 0 {vdd}
Vaz_amp_b az_amp_b 0 0
Vgain gain 0 {vdd}
Vgain_b gain_b 0 0
Vcol col_src 0 1.1
Rcol col_src col 1k

* comparator auto-zero released at 300 ns
Vaz az_src 0 pwl(0 {vddl} 300n {vddl} 300.5n 0)
Vaz_b az_b_src 0 pwl(0 0 300n 0 300.5n {vddl})
Raz az_src az 100
Raz_b az_b_src az_b 100

Vramp ramp_src 0 pwl(0 1.8 320n 1.8 321n %.6f 340n %.6f 540n %.6f)
Rramp ramp_src ramp 1k

Xcore col ramp az_amp az_amp_b gain gain_b az az_b ibias_amp pbias_amp pbias_amp ibias ibias cmp_raw vdda vddl 0 core
Xbuf_cmp cmp cmp_raw vddd 0 sg13g2_buf_1
Cw_cmp cmp 0 5f
Cload cmp 0 2f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.x) v(cmp)
tran 0.05n 540n 0 0.2n
let x = v(xcore.x)
let cmp = v(cmp)
wrdata comparator.txt x cmp
rusage time
.endc
.end
} [expr {1.8 + $step}] [expr {1.8 + $step}] $end]
    return $text
}

# Write decks and run ngspice on them, jobs at a time. A run fails on a
# non-zero exit, an error in its log or a missing table.
proc fit::simulate {runs jobs} {
    set running {}
    set failed {}
    foreach run $runs {
        if {[llength $running] >= $jobs} {
            set running [finish $running failed]
        }
        puts "model_fit: ngspice $run.sp"
        lappend running [list $run [open "|ngspice -b $run.sp >& $run.log" w]]
    }
    while {[llength $running] > 0} {
        set running [finish $running failed]
    }
    if {[llength $failed] > 0} {
        fail "[join $failed {; }]"
    }
}

proc fit::finish {running failed_name} {
    upvar $failed_name failed
    lassign [lindex $running 0] run channel
    if {[catch {close $channel} message]} {
        lappend failed "ngspice on $run.sp failed ($message), see $run.log"
        return [lrange $running 1 end]
    }
    set log [measure::read_text $run.log "ngspice log"]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {error|abort|too small} $line]} {
            lappend failed "$run.log: [string trim $line]"
            break
        }
    }
    if {![file readable $run.txt]} {
        lappend failed "ngspice on $run.sp wrote no $run.txt"
    }
    return [lrange $running 1 end]
}

# Fit the pixel and the follower
proc fit::pixel_parameters {table} {
    variable period
    variable pixels
    variable high_pixels
    variable low_pixels
    variable charge_pixel
    set falls [phase_edges $table ramp_rst fall]
    set releases [phase_edges $table az_amp fall]
    expect_count $falls 3 "ramp_rst falls of the pixel row"
    expect_count $releases 1 "amplifier releases of the pixel row"
    set sampled [expr {[lindex $releases 0] + 3e-9}]
    set signal [expr {[lindex $falls 2] - 2 * $period}]
    set q_fs [full_scale_charge]

    foreach {name level} $pixels {
        set fd($name) [expr {[sample $table fd_$name $signal] - [sample $table fd_$name $sampled]}]
        set col($name) [expr {[sample $table col_$name $signal] - [sample $table col_$name $sampled]}]
        set charge($name) [expr {$level * $q_fs}]
    }
    set dv_tx $fd(q000)
    set moved [expr {-($fd($charge_pixel) - $dv_tx)}]
    if {!($moved > 0)} {
        fail "the floating diffusion did not fall with charge ($moved V)"
    }
    set c_fd [expr {$charge($charge_pixel) / $moved}]

    # Fit against the pixel equation's own dv_fd, so that the floating
    # diffusion's nonlinearity is taken up by b_sf
    set result [dict create c_fd $c_fd dv_tx $dv_tx]
    foreach range {high low} names [list $high_pixels $low_pixels] {
        set steps [lmap name $names {expr {-$charge($name) / $c_fd + $dv_tx}}]
        set lines [lmap name $names {set col($name)}]
        lassign [follower $steps $lines] a b
        dict set result a_sf_$range $a
        dict set result b_sf_$range $b
    }
    foreach {name level} $pixels {
        puts [format "model_fit: pixel %s fd %.6f V col %.6f V" $name $fd($name) $col($name)]
    }
    return $result
}

# Fit the ramp from the high-gain run's stepped row, which crosses late in
# its signal ramp
proc fit::ramp_parameters {table} {
    variable period
    variable ramp_first
    variable ramp_margin
    variable ramp_least
    set falls [phase_edges $table ramp_rst fall]
    expect_count $falls 6 "ramp_rst falls of the high-gain run"
    set edge [lindex $falls 2]
    set crossing [measure::first_after [comparator_falls $table] $edge]
    if {$crossing eq "" || $crossing > [lindex $falls 3]} {
        fail "the stepped row has no signal crossing"
    }
    set last [expr {($crossing - $edge) / $period - $ramp_margin}]
    if {$last - $ramp_first < $ramp_least} {
        fail "the stepped row crosses [format %.1f [expr {$last + $ramp_margin}]] counts into its ramp, too early for the ramp fit"
    }
    set rest [sample $table ramp [expr {$edge - 2e-9}]]
    set times [measure::column $table time]
    set ramp [ramp $times [measure::column $table ramp] $edge $rest $ramp_first $last]

    # x against the ramp over the same span
    set ramps {}
    set xs {}
    foreach time $times value [measure::column $table ramp] x [measure::column $table x] {
        set tau [expr {($time - $edge) / $period}]
        if {$tau >= $ramp_first && $tau <= $last} {
            lappend ramps $value
            lappend xs $x
        }
    }
    lassign [polynomial $ramps $xs 1] offset k_ramp
    dict set ramp k_ramp $k_ramp
    puts [format "model_fit: ramp %.3f uV/count, curvature %.4g V/s2, start %.3f ns, fit %d to %.0f counts, residual %.1f uV" \
        [expr {1e6 * [dict get $ramp slope] * $period}] [dict get $ramp c_ramp] [expr {1e9 * [dict get $ramp t0]}] \
        $ramp_first $last [expr {1e6 * [dict get $ramp residual]}]]
    return $ramp
}

# Comparator delay from x crossing its stored level to the logic seeing cmp fall
proc fit::comparator_delay {table} {
    variable input_delay
    set times [measure::column $table time]
    set stored [sample $table x 299e-9]
    set crossings [measure::edges $times [measure::column $table x] $stored fall]
    set crossing [measure::first_after $crossings 345e-9]
    set fall [measure::first_after [comparator_falls $table] 345e-9]
    if {$crossing eq "" || $fall eq ""} {
        fail "the comparator run has no crossing"
    }
    set delay [expr {$fall - $crossing}]
    if {!($delay > 0 && $delay < 100e-9)} {
        fail "comparator delay [expr {1e9 * $delay}] ns"
    }
    return $delay
}

# Fit the core from both runs, with the ramp and the comparator delay known
proc fit::core_parameters {high low ramp t_d} {
    variable period
    set k_ramp [dict get $ramp k_ramp]
    set falls [phase_edges $high ramp_rst fall]
    set releases [phase_edges $high az_cmp fall]
    set transfers [phase_edges $high px_tx rise]
    set flips [comparator_falls $high]
    expect_count $releases 2 "comparator releases of the high-gain run"
    expect_count $transfers 2 "transfers of the high-gain run"

    # x's level before each ramp, from its crossing: the ramp's depth t_d
    # before the logic sees cmp fall
    foreach row {0 1} {
        lassign [lrange $falls [expr {3 * $row}] [expr {3 * $row + 2}]] fall reset signal
        set next [expr {$row == 0 ? [lindex $falls 3] : 1.0}]
        foreach name {reset signal} edge [list $reset $signal] {
            set flip [measure::first_after $flips $edge]
            if {$flip eq "" || ($row == 0 && $flip > $next) || ($name eq "reset" && $flip > $signal)} {
                fail "row [expr {$row + 1}] of the high-gain run has no $name crossing"
            }
            set level($row,$name) [expr {$k_ramp * [depth $ramp [expr {$flip - $edge - $t_d}]]}]
            set count($row,$name) [expr {($flip - $edge) / $period}]
        }
        set counts [expr {([lindex $releases $row] - $fall) / $period}]
        set fall_counts($row) [expr {round($counts)}]
        if {abs($counts - $fall_counts($row)) > 0.01} {
            fail "the comparator release lies $counts counts after the ramp's fall"
        }

        # column, output and x from before the transfer to the signal ramp
        set before [expr {[lindex $transfers $row] - 2 * $period}]
        set after [expr {$signal - 2 * $period}]
        foreach name {col out x} {
            set change($row,$name) [expr {[sample $high $name $after] - [sample $high $name $before]}]
        }
        set out_before($row) [sample $high out $before]
    }
    foreach row {0 1} {
        puts [format "model_fit: row %d crossings %.4f %.4f counts, x levels %.6f %.6f V, col %.6f out %.6f x %.6f V" \
            [expr {$row + 1}] $count($row,reset) $count($row,signal) $level($row,reset) $level($row,signal) \
            $change($row,col) $change($row,out) $change($row,x)]
    }
    if {$fall_counts(0) != $fall_counts(1)} {
        fail "the rows' auto-zero falls differ"
    }

    # release step and dark offset from the dark row
    set fall_level [expr {$k_ramp * [depth $ramp [expr {$fall_counts(1) * $period}]]}]
    set v_az [expr {$level(1,reset) - $fall_level}]
    set dark_offset [expr {($level(1,signal) - $level(1,reset)) / ($k_ramp * [dict get $ramp slope] * $period)}]

    # Take the gain and the summing node from the stepped row, less the dark
    # row's drift. k_out comes from the crossing levels, not from x itself:
    # the comparator's input capacitance changes with x, which reads Ca/Cr
    # about 0.2 % low from x, while both crossings find x at its trip.
    set out_step [expr {$change(0,out) - $change(1,out)}]
    set col_step [expr {$change(0,col) - $change(1,col)}]
    if {abs($col_step) < 10e-3} {
        fail "the high-gain run stepped the line by only $col_step V"
    }
    set g_high [expr {-$out_step / $col_step}]
    set k_out [expr {($level(0,signal) - $level(1,signal)) / $out_step}]
    puts [format "model_fit: k_out %.6f from the crossings, %.6f from x itself" $k_out \
        [expr {($change(0,x) - $change(1,x)) / $out_step}]]

    # low gain and the clamp
    set falls [phase_edges $low ramp_rst fall]
    set transfers [phase_edges $low px_tx rise]
    expect_count $falls 3 "ramp_rst falls of the low-gain run"
    expect_count $transfers 1 "transfers of the low-gain run"
    set before [expr {[lindex $transfers 0] - 2 * $period}]
    set after [expr {[lindex $falls 2] - 2 * $period}]
    set col_low [expr {[sample $low col $after] - [sample $low col $before]}]
    set out_low [expr {[sample $low out $after] - [sample $low out $before] - $change(1,out)}]
    if {abs($col_low) < 10e-3} {
        fail "the low-gain run stepped the line by only $col_low V"
    }
    set g_low [expr {-$out_low / $col_low}]
    set times [measure::column $low time]
    set end [lindex $times end]
    if {$end < [lindex $falls 2] + 300e-9} {
        fail "the low-gain run ended [expr {1e9 * ($end - [lindex $falls 2])}] ns into its signal ramp"
    }
    set v_clamp [expr {[sample $low out [expr {$end - 2e-9}]] - [sample $low out $before]}]
    if {$v_clamp < 0.3} {
        fail "the clamp held the output only $v_clamp V above its reset level"
    }

    return [dict create g_high $g_high g_low $g_low v_clamp $v_clamp k_out $k_out k_ramp $k_ramp \
        v_az $v_az dark_offset $dark_offset]
}

# Write the parameter file
proc fit::write {path parameters} {
    variable names
    set handle [open $path.new w]
    puts $handle "# Column model parameters at $::env(SIGNOFF_CORNER), written by scripts/model_fit.tcl"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $handle
            file delete $path.new
            fail "no value for $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || $value != $value} {
            close $handle
            file delete $path.new
            fail "$name is '$value'"
        }
        puts $handle [format "%-12s %.9g" $name $value]
    }
    close $handle
    file rename -force $path.new $path
}

# Run the block simulations in the working folder and fit
proc fit::run {output jobs} {
    variable period
    variable noise_fd
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDDL} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set decks [dict create pixel [pixel_deck] core_high [core_high_deck] core_low [core_low_deck]]
    dict for {name text} $decks {
        file delete $name.txt
        set handle [open $name.sp w]
        puts -nonewline $handle $text
        close $handle
    }
    simulate [dict keys $decks] $jobs

    set high [measure::read_table core_high.txt]
    set ramp [ramp_parameters $high]
    file delete comparator.txt
    set handle [open comparator.sp w]
    puts -nonewline $handle [comparator_deck [dict get $ramp slope]]
    close $handle
    simulate comparator 1
    set t_d [comparator_delay [measure::read_table comparator.txt]]
    puts [format "model_fit: comparator delay %.3f ns" [expr {1e9 * $t_d}]]

    set parameters [pixel_parameters [measure::read_table pixel.txt]]
    set parameters [dict merge $parameters [core_parameters $high [measure::read_table core_low.txt] $ramp $t_d]]
    dict set parameters slope [dict get $ramp slope]
    dict set parameters c_ramp [dict get $ramp c_ramp]
    dict set parameters t0 [dict get $ramp t0]
    dict set parameters t_d $t_d
    dict set parameters period $period
    dict set parameters noise_fd $noise_fd
    write $output $parameters
    dict for {name value} $parameters {
        puts [format "model_fit: %-12s %.9g" $name $value]
    }
}

# Run as a script; another script may source this file for its procs
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[llength $argv] != 1} {
    puts stderr "usage: model_fit.tcl OUTPUT"
    exit 1
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "model_fit: SIGNOFF_DIR is not set"
    exit 1
}
set output [file normalize [lindex $argv 0]]
cd $env(SIGNOFF_DIR)
if {[catch {fit::run $output 3} message]} {
    puts stderr $message
    exit 1
}
