# Logic pins beside the straps

Once the margins at the stripe's ends were cut to 1.26 um, the pin placer put az_amp, az_cmp and ramp_rst on the bottom edge and rst_n on the top edge under the TopMetal1 straps. The straps reach the end rows' Metal1 rails through via stacks, and the stacks' Metal2 came within the spacing rule of the pins' Metal2 leads. Detailed routing kept 3 to 6 Metal2 spacing violations and a short to VSS for 20 iterations and took 172 s before it ended clean, in a flow of 3 min 52 s.

The pins are now kept out of 3 to 7 um and 17.5 to 21.5 um along both ends, around the straps centred at 4.96 and 19.52 um. Detailed routing ends clean after 5 iterations in 46 s, and the whole flow takes 103 s.
