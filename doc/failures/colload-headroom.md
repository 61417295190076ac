# Column load headroom at 0.25 V

Both column-load devices were to keep 50 mV above Vdsat down to col = 0.20 V at ss_cold. The kit's PSP model gives an hv NMOS a saturation voltage (vdss) of at least 85 mV at -20 C, about four thermal voltages even in deep weak inversion, and about 130 mV at 85 C. Two stacked devices therefore need at least 0.27 V at ss_cold and 0.36 V at 85 C for 50 mV each, so no sizing holds that margin at 0.25 V or 0.20 V.

The cascode gate is made from the reference current by a long triode device (W/L of 1/44, gate at vdda) in the reference branch. Its drop rises with temperature and falls with supply, so the sink's drain sits near 0.20 V at tt, 0.24 V at ss_cold, 0.34 V at ss_hot and 0.19 V at ff_hot. It was sized so that the sink still keeps 50 mV at ff_hot.

The pixel's follower runs near weak inversion, and its large fd capacitance keeps the reset feedthrough near 10 mV. The column line after reset is therefore 1.06 V at ss_cold, and the low-gain full scale is 0.56 V. The column-load bench takes the margin at that level, 500 mV below the reset level that a pixel on the same kind of load reaches at each corner, and it still prints the margins at 0.25 V and 0.20 V.
