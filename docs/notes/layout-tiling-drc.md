# Layout: rules met only once the unit was tiled or checked

Three rule families failed in the kit's KLayout deck on the first drawing (run_drc.py, one thread,
density off). The unit alone had 59 errors: the tap rings' contacts overlapped at the corners, where
the sides met, and formed contact bars (CntB.a, CntB.a1, CntB.b2, M1.c1), and the gate-contact
pads of 0.30 x 0.26 um were below the metal1 minimum area (M1.d). Fix: the sides of a ring leave
its corners to the top and bottom rows of contacts, and the pads are 0.40 um wide.

The unit was then clean, but the tiled slice had 12 pSD.b errors: the p+ implants of two
neighbouring rings stood 0.2 um apart across the tile boundary. Fix: the rings' implant reaches
the tile's edge, so that neighbours merge. The unit, the slice and the array are now clean.
