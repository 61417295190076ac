# Filtered bias gates bent the transfer and kept the last row

The first bias filter of the comparator put 1 MOhm of rhigh and 2 pF between the reference diode and the gate of the first stage's sink (XMsink1). With the filter in, the end-point linearity at tt on the schematic core rose from 0.064 LSB to 0.76 LSB, and the conversion bench's mid-scale code moved by 1.3 codes.

The first stage's output swings between the rails whenever the comparator flips or sits saturated, and the sink's gate-drain overlap (about 0.5 fF) couples that swing onto the filtered gate. With the diode behind 1 MOhm, each kick decayed with the filter's 2 us time constant, so at the signal crossing the gate still held a tail whose size depended on how long the first stage had sat at its rail, that is, on the signal. The saved gate moved by 0.39 mV between the reset and the signal crossing of a mid-scale row. A run with only the comparator's filter bypassed gave 0.066 LSB, which located the cause.

The comparator's gate is now sampled instead: an lv NMOS switch ties it to the diode in every auto-zero, and 1 pF holds it over the row. At both crossings the first stage sits at its trip level, so the held gate carries the same coupled charge at both, and its sampled noise is frozen over the row and cancels in CDS. The linearity at tt is 0.010 LSB and the gate's spread over the crossings 1.5 uV (schematic core).

The amplifier's load gate (XMp) first had an RC filter as well. A first version of 2 pF moved the first rows. The bias diode settled that capacitor with a time constant near 0.3 us from start-up, so 4 mV of error was still on it when the bypass opened at the first start at 2.5 us, and the gate then drifted by 4 mV over the next rows. The amplifier's filter is now 1 pF behind 2 MOhm, which the diode settles before the first start; its gate moves by 28 uV over the conversion bench's crossings.

With 1 pF behind 2 MOhm, the history bench on the extracted core read the half-scale code 0.73 LSB higher after three bright low-gain rows than after a dark row at tt, against 0.010 LSB with every filter bypassed, 0.76 LSB with only the load's filter bypassed and 0.18 LSB with only the amplifier's. The saved gate jumped by 0.42 mV when the amplifier's reset pulled out down by 0.5 V from a bright row's level, through XMp's overlap, and the 2 us filter carried that kick into the measured row. The switch across the amplifier's filter resistor is now closed whenever az_amp is high, so the bias diode takes the kick out while the amplifier is still in reset, and the shift is 0.14 LSB.

A sampled gate for the amplifier, like the comparator's, gave 0.18 LSB as well, but the noise bench's hold state then failed to converge at ss_hot and ff_hot with any tie of the held gate that was tried (a source through 100 MOhm or 1 kOhm, 1 GOhm or 2 MOhm to the diode with 1 uF), so the filter with its switch was kept.
