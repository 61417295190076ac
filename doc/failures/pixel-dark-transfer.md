# Pixel transfer and the photodiode model

The first photodiode model gated the conductance from pd into its charge well with a clipped function of the well voltage. When tx opened on a lit pixel, the solver stepped the well past the pinning voltage by up to 6 mV at ss_cold, and nothing in the model could bring it back. The extra 60 aC reached fd, and the charge check read 3.7 % high. The refill current is now limited to the charge that brings the well back to vpin within 1 ns, so an implicit step can approach vpin but never pass it.

A dark transfer then still moved fd by about 55 uV (0.38 LSB) at ss_cold. The falling edge of tx pulls pd below vpin, so the photodiode keeps a little charge after every transfer, and the amount follows the fd level at which tx closed. The bench's shutter closed tx while rst still held fd, about 3 mV above its level at the readout, and the difference of about 2 aC appeared as a dark step. The shutter now stays open until 50 ns after rst falls, so both closings see the same fd, and the dark step is below 0.15 LSB at tt, ss_cold, ss_hot and ff_hot.

With the default gmin of 1e-12, fd drifted by about -0.18 mV/us at tt and ss_cold while every device current into it stayed near 0.1 fA. The drift needs the series resistor of the cap_cmim model on the node, and it disappears with gmin set to 1e-15, so the pixel bench sets that option.
