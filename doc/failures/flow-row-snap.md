# Logic stripe's first row

The first floorplan of the logic stripe put the core 1.26 um inside a die that started at the origin. OpenROAD snaps the core's lower edge to a multiple of the 3.78 um row height, counted from the origin and not from the die (IFP-0028), so the core started at 3.78 um. The stripe lost one of its 100 rows and had a 3.78 um margin at its bottom end.

The die now starts at 2.52 um. The first row sits 1.26 um above the die's lower edge, and the stripe keeps margins of 1.26 um at its ends and 0.96 and 1.12 um at its sides.
