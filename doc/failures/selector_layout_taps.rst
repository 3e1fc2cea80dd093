Selector Well Taps
==================

The first drawing of phase_sel failed the kit's DRC on its well taps in three ways. An ntap1 whose buried layer came within 0.26 um of the row's NWell edge broke the buried-layer width rule (NBL.a). A 1 um ntap1 under a 0.8 um VDD rail left Metal1 notches of 0.12 um against the PMOS source straps next to it (M1.b). One tap at each end of a 70 um row left PMOS diffusion more than 20 um from any tie (LU.a).

Each row now holds its end taps 1.5 um inside the well edge, and the row inserts a tap slot clear of any strip every 13 um along its length. The replica capacitor's TopMetal1 strap is kept inside the plate, since a strap crossing the plate edge leaves a sliver under the 1.64 um minimum width (TM1.a). The cell then passed DRC and LVS with signoff run --only drawn on a scratch configuration of this cell alone.
