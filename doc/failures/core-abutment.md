# Core columns side by side

The core is a stripe that sets the column pitch, so two cores must pass the deck when they abut and when one is mirrored. In the first stripe of 24.54 um the side dummies' top plates came 0.78 um from the stripe's edges, so abutted cores had TopMetal1 1.56 um apart, and the deck found 102 violations of TM1.b (1.64 um). A rim of 0.03 um still left 22, because the capacitor generator widens the TopMetal1 of a 2 um dummy to 1.64 um, 0.02 um beyond its Vmim.

The array now keeps a rim of 0.05 um on both sides, and the Metal5 frame of the dummies runs to the edge so that the frames of neighbouring cores merge. The rows start 0.95 um from the edges, so each NWell keeps 0.33 um from the edge, and the clamp's own well on out sits between two vdda wells in its row, away from the next core's vdda well. Three cores (two abutted, one mirrored) at the pitch of 24.64 um pass the deck.
