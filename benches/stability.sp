Loop gain of the column amplifier and the comparator's auto-zero loop
.include cells/core.spice

* Each loop is measured as a two-port between its two nodes (g and out, or x and first) in two copies of the core.
* One copy holds the first node through a large capacitor from a test source, the other holds the second node.
* The responses and the test currents give the two-port's admittances, and the loop gain is the return ratio
* of its nonreciprocal part: y12 (y12 - y21) / (y11 y22 - y12^2). A node split alone misreads the comparator's
* loop, because the switch between x and first conducts more than the first stage's gm.
* A large inductor from out to g sets the DC level of the virtual ground while the reset switch is open.

.param big_l=1e9 big_c=1

* supplies and controls
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Vhigh on_a 0 {vdd}
Vlow off_a 0 0
Von_l on_l 0 {vddl}
Voff_l off_l 0 0
Vcol col_src 0 0.75
Vramp ramp_src 0 1.5
Vtrip trip 0 0.6

* amplifier, high gain, g held
Xg_high col1 ramp1 off_a on_a on_a off_a off_l on_l ib1 pb1 pb1 ibc1 ibc1 cmp1 vdda vddl 0 core
Rcol1 col_src col1 1k
Rramp1 ramp_src ramp1 1k
Iamp1 vdda ib1 1u
Icmp1 vdda ibc1 1u
Rx1 xg_high.x trip 1e9
Ldc1 xg_high.out xg_high.xamp.g {big_l}
Vtest1 test1 0 dc 0 ac 1
Cac1 test1 xg_high.xamp.g {big_c}

* amplifier, high gain, out held
Xo_high col2 ramp2 off_a on_a on_a off_a off_l on_l ib2 pb2 pb2 ibc2 ibc2 cmp2 vdda vddl 0 core
Rcol2 col_src col2 1k
Rramp2 ramp_src ramp2 1k
Iamp2 vdda ib2 1u
Icmp2 vdda ibc2 1u
Rx2 xo_high.x trip 1e9
Ldc2 xo_high.out xo_high.xamp.g {big_l}
Vtest2 test2 0 dc 0 ac 1
Cac2 test2 xo_high.out {big_c}

* amplifier, low gain, g held
Xg_low col3 ramp3 off_a on_a off_a on_a off_l on_l ib3 pb3 pb3 ibc3 ibc3 cmp3 vdda vddl 0 core
Rcol3 col_src col3 1k
Rramp3 ramp_src ramp3 1k
Iamp3 vdda ib3 1u
Icmp3 vdda ibc3 1u
Rx3 xg_low.x trip 1e9
Ldc3 xg_low.out xg_low.xamp.g {big_l}
Vtest3 test3 0 dc 0 ac 1
Cac3 test3 xg_low.xamp.g {big_c}

* amplifier, low gain, out held
Xo_low col4 ramp4 off_a on_a off_a on_a off_l on_l ib4 pb4 pb4 ibc4 ibc4 cmp4 vdda vddl 0 core
Rcol4 col_src col4 1k
Rramp4 ramp_src ramp4 1k
Iamp4 vdda ib4 1u
Icmp4 vdda ibc4 1u
Rx4 xo_low.x trip 1e9
Ldc4 xo_low.out xo_low.xamp.g {big_l}
Vtest4 test4 0 dc 0 ac 1
Cac4 test4 xo_low.out {big_c}

* comparator auto-zero, x held, both blocks in reset
Xx_cmp col5 ramp5 on_a off_a on_a off_a on_l off_l ib5 pb5 pb5 ibc5 ibc5 cmp5 vdda vddl 0 core
Rcol5 col_src col5 1k
Rramp5 ramp_src ramp5 1k
Iamp5 vdda ib5 1u
Icmp5 vdda ibc5 1u
Vtest5 test5 0 dc 0 ac 1
Cac5 test5 xx_cmp.x {big_c}

* comparator auto-zero, first stage output held
Xf_cmp col6 ramp6 on_a off_a on_a off_a on_l off_l ib6 pb6 pb6 ibc6 ibc6 cmp6 vdda vddl 0 core
Rcol6 col_src col6 1k
Rramp6 ramp_src ramp6 1k
Iamp6 vdda ib6 1u
Icmp6 vdda ibc6 1u
Vtest6 test6 0 dc 0 ac 1
Cac6 test6 xf_cmp.xcmp.first {big_c}

.control
save xg_high.out xo_high.xamp.g xg_low.out xo_low.xamp.g xx_cmp.xcmp.first xf_cmp.x
+ vtest1#branch vtest2#branch vtest3#branch vtest4#branch vtest5#branch vtest6#branch
ac dec 40 1k 10g

* two-port of each loop
let d_high = 1 - v(xg_high.out)*v(xo_high.xamp.g)
let y11_high = -i(vtest1)/d_high
let y22_high = -i(vtest2)/d_high
let y12_high = -y11_high*v(xo_high.xamp.g)
let y21_high = -y22_high*v(xg_high.out)
let d_low = 1 - v(xg_low.out)*v(xo_low.xamp.g)
let y11_low = -i(vtest3)/d_low
let y22_low = -i(vtest4)/d_low
let y12_low = -y11_low*v(xo_low.xamp.g)
let y21_low = -y22_low*v(xg_low.out)
let d_cmp = 1 - v(xx_cmp.xcmp.first)*v(xf_cmp.x)
let y11_cmp = -i(vtest5)/d_cmp
let y22_cmp = -i(vtest6)/d_cmp
let y12_cmp = -y11_cmp*v(xf_cmp.x)
let y21_cmp = -y22_cmp*v(xx_cmp.xcmp.first)

* loop gains
let loop_high = y12_high*(y12_high - y21_high)/(y11_high*y22_high - y12_high*y12_high)
let loop_low = y12_low*(y12_low - y21_low)/(y11_low*y22_low - y12_low*y12_low)
let loop_cmp = y12_cmp*(y12_cmp - y21_cmp)/(y11_cmp*y22_cmp - y12_cmp*y12_cmp)
let mag_high = db(loop_high)
let mag_low = db(loop_low)
let mag_cmp = db(loop_cmp)
let phase_high = 180/pi*cph(loop_high)
let phase_low = 180/pi*cph(loop_low)
let phase_cmp = 180/pi*cph(loop_cmp)

* phase at unity loop gain
meas ac f_high when mag_high=0 fall=1
meas ac f_low when mag_low=0 fall=1
meas ac f_cmp when mag_cmp=0 fall=1
meas ac ph_high find phase_high at=f_high
meas ac ph_low find phase_low at=f_low
meas ac ph_cmp find phase_cmp at=f_cmp
let pm_high_deg = 180 + ph_high
let pm_low_deg = 180 + ph_low
let pm_cmp_az_deg = 180 + ph_cmp

* open-loop gain at 1 kHz
let forward = db(v(xg_high.out))
meas ac open_loop_db find forward at=1k

echo "pm_high_deg = $&pm_high_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "pm_cmp_az_deg = $&pm_cmp_az_deg"
.endc
.end
