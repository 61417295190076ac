# Lines of the new bias ports blocked

The core gained three ports for the column's bias filters: pbias_amp (the amplifier's PMOS bias diode), pbias_amp_f (the gate of the load XMp alone) and ibias_cmp_f (the gate of the comparator's first-stage sink alone). Each needs a Metal3 line of its own to the stripe's edge, beside ibias_amp or ibias_cmp and with vss lines between them, and two of these lines ran into lines that were already drawn.

pbias_amp_f has its track in channel 2, above the gain switches' channel, and its line to the bottom edge at x = 15.95 um crossed the c4 trunk, which rose from channel 1 at x = 15.99 um under the right column of plates. The four trunks under that column (col, c2, c3, c4) now lie 0.8 um apart instead of 1.2 um, from x = 19.59 down to 17.19 um, which leaves room for pbias_amp_f at 15.95 um and a vss line at 16.55 um. pbias_amp runs at x = 14.75 um, where the old inner pbias line joined channels 1 and 2, now down to the edge. The vss lines at 14.15 and 15.35 um reach the edge too.

ibias_cmp_f rises from channel 6 to the top edge at x = 15.95 um, where nbias already joined channels 5 and 6. Its track in channel 6 now lies above nbias's, so the two lines end apart. The vss line at 15.35 um, between ibias_cmp and ibias_cmp_f, reaches the top edge.

In the extracted core (`signoff run signoff/core.toml`), the three nets couple to no other net by more than 0.26 fF, apart from the supplies and the terminals of their own devices (pbias_amp_f to XMp's drain p1, 0.97 fF, and pbias_amp to pcas, 0.37 fF). The largest couplings are pbias_amp_f to col (0.26 fF), to c2, c3 and c4 (0.18 to 0.21 fF) and to out (0.15 fF), and ibias_cmp_f to x (0.13 fF).
