# Core transistors placed off their slots

The first drawing of the core failed the kit's deck at three well ties (pSD.c, pSD.f, CntB.a, Cnt.g1 and more) and placed XMp and XMpc with 4 um fingers. The layout script spaces the parts of a row by their diffusion and poly, but Magic's `getcell` puts a cell's whole bounding box at the box corner, and the box of an hv PMOS includes its NWell, 0.62 um beyond the diffusion. Each PMOS therefore landed 0.62 um to the right of its slot, on its neighbouring tie. The finger width was the total width divided by the finger count in Tcl's integer arithmetic, so 9 um over two fingers gave 4 um.

The script now places a cell by its whole box and spaces it by the box without wells, and divides in floating point. The first placement of a row after the capacitor cells are made also sets the box with `box values`, because Magic keeps the box in the last generated cell until then, and `getcell` refused to place the first row.
