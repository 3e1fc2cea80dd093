Selector Switch Layout Rules
============================

The first drawing of sel_switch failed the kit's DRC in four ways. The Via1 columns in the side rails were 0.35 um apart, which leaves 0.16 um between cuts against 0.22 um (V1.b). The NWell ties under and over the header were 1 um ntap1 squares every 2 um, and their buried layers came 0.52 um apart against 1.5 um (NBL.b). The PMOS devices of the reset and driver row, drawn as separate PCells, left 0.24 um notches in pSD against 0.31 um (pSD.b). The Metal1 pad of the PD poly contact, met only by a via stack, was under the 0.09 um2 minimum area (M1.d).

The rail vias now sit on a 0.45 um column pitch, each tie row is one 8.8 um ntap1, one pSD box covers the whole PMOS row, and the PD pad is drawn 0.4 um tall. The cell then passed DRC and LVS with signoff run --only drawn on a scratch configuration of this cell alone.
