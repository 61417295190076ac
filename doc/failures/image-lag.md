# Image lag from the transfer gate's pd side

A dark row after a row at five times the high-gain full scale read about 14 LSB above a dark row, and a high-gain row after a low-gain row read 9 LSB high. The kit's MOS model gives the transfer gate a drain diffusion on pd (w × 0.34 um of area and its perimeter, about 0.13 fF), which the photodiode model does not have, because an empty pinned photodiode floats with almost no capacitance. When tx falls, pd first follows fd and then the gate, and once it passes the pinning voltage the well takes the rest of the gate's push. The charge left in the well therefore follows the fd level at which tx closed, by about that junction's capacitance, which is 0.3 % of the previous row's signal at a C_FD of 32 fF.

The photodiode forms the transfer gate's source in a 4T pixel, so the pixel now gives the gate no diffusion of its own on pd (ad = pd = 0, with the kit's own area and perimeter on the fd side), and the gate is 0.3 um wide. Its overlap and gate-edge junction on pd are what is left. tx still goes to vdd, so the channel conducts on both sides and pd equals fd when tx closes. The dark row after the over-exposed row reads 0.47 to 0.60 LSB above the dark row before it (0.50 LSB at tt, 0.60 at ss_hot), in the over-exposure bench of the CI run on the extracted core. At tt that is about 2.2 aC: when tx closes over the bright row's floating diffusion, 0.7 V below a dark row's, the gate returns that much more of its channel charge to the photodiode, and the next row transfers it. Each attempt is recorded in Image lag attempts.
