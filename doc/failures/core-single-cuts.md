# Single cuts at the core's plates, exits and supplies

The drawn core hung on single cuts. Every via that the layout script drew was one cut (180 Via1, 276 Via2, 18 Via3, 24 Via4 and 3 TopVia1), including the stacks on every capacitor plate, the exits of x and g and the one stack that tied the dummy frame and the shields to vss. One open cut on a Cf half doubles the column's gain, one on a Cin half costs 12.5% of it, and an open exit of x or g leaves the column dead. The script drew every track and via area 0.3 um wide, which holds one cut, and it packed the tracks at a 0.6 um pitch, which leaves no room to widen a track at its via.

`layout/rules.py` now traces the nets of the metal stack and counts the cuts of each joint, a joint being one piece of the overlap of the metal below and the metal above. Every joint of vss, vdda, vddl, x, xamp_g, out, col, and of every net on a capacitor plate (c2 to c4 and ramp too) must hold two cuts or more. On the previous core it finds 373 single cuts on these nets.

The tracks of these nets are now 0.64 um wide, with 0.26 um to their neighbours (Mn.e asks 0.24 um beside a line wider than 0.39 um), so two Via1 or Via2 cuts fit across them. The plates' via stacks, the exits, the lane jumpers, the corner links and the frame ties draw via areas for two cuts, and the frame is tied to the vss lines at four places instead of one. The exits of x and g moved 0.5 um into their blocks, so that TopMetal1 still encloses their two TopVia1 cuts by 0.42 um. The lane jumpers and the links moved 0.1 um into their plates, so that their wider via areas stay inside the Metal5. The wider tracks make the stripe 404.9 um high instead of 388.9 um.

| Layer | Cuts before | Cuts now | Single cuts on the paired nets now |
|---|---|---|---|
| Via1 | 180 | 276 | 0 |
| Via2 | 276 | 584 | 0 |
| Via3 | 18 | 42 | 0 |
| Via4 | 24 | 54 | 0 |
| TopVia1 | 3 | 12 | 0 |
| TopVia2 | 0 | 20 | 0 |

The counts come from `make layout-check`. The MIM contacts are left out of the count, because the kit's generator draws them as one array over each plate, and each 2 um corner dummy gets a single one.
