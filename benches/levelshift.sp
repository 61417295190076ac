Level shifter delay and static current

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* input from the logic supply, high from 20 ns to 40 ns
Vin in_src 0 PULSE(0 {vddl} 20n 0.2n 0.2n 20n 100n)
Rin in_src in 1k

Xdut in out out_b vddl vdda 0 levelshift

* switch gates and wire on each output
Cout out 0 30f
Cout_b out_b 0 30f

.control
save v(in) v(out) v(out_b) v(vdda) v(vddl) i(vdda) i(vddl)
tran 0.01n 80n 0 0.05n

* delays to the later of out and out_b
let in_mid = v(vddl)[0] / 2
let out_mid = v(vdda)[0] / 2
meas tran t_in_rise when v(in)=$&in_mid rise=1
meas tran t_in_fall when v(in)=$&in_mid fall=1
meas tran t_out_rise when v(out)=$&out_mid rise=1
meas tran t_outb_fall when v(out_b)=$&out_mid fall=1
meas tran t_out_fall when v(out)=$&out_mid fall=1
meas tran t_outb_rise when v(out_b)=$&out_mid rise=1
let delay_rise_ns = (max(t_out_rise, t_outb_fall) - t_in_rise) * 1e9
let delay_fall_ns = (max(t_out_fall, t_outb_rise) - t_in_fall) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* supply current settled in each state
meas tran i_high_a avg i(vdda) from=35n to=40n
meas tran i_high_l avg i(vddl) from=35n to=40n
meas tran i_low_a avg i(vdda) from=75n to=80n
meas tran i_low_l avg i(vddl) from=75n to=80n
let static_high = abs(i_high_a) + abs(i_high_l)
let static_low = abs(i_low_a) + abs(i_low_l)
let ls_static_na = max(static_high, static_low) * 1e9
echo "ls_static_na = $&ls_static_na"
.endc
.end
