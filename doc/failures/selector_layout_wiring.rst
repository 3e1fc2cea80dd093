Drawn Selector Over Its Wiring Budget
=====================================

The first drawn selector, from layout/selector.py and layout/gates.py, passes DRC and LVS, but its extraction carries 1181 fF on the 56 nets that the schematic gives floorplan wire loads, against 219 fF. The converter outputs carry 15 to 22 fF against 4 fF, their second outputs 26 to 52 fF against 10 fF, CKT 73 fF against 12 fF, and ADVE 52 fF against 6 fF. On that extraction the core gives no CK pulse at ss_hot and 5.6 GHz and miscounts every period at 4.5 GHz (signoff sim of the core bench on signoff/prescaler.toml, commit 0e373d5), while the same top cell with the selector's schematic in place of its extraction divides correctly at ss_hot and 5.6 GHz.

The cause is the routing scheme. Every gate output runs down to a track zone under its NMOS row and up to one over its PMOS row, so each output carries a Metal3 column about 15 um long, the rows are about 20 um tall, and the long Metal2 tracks sit at minimum pitch. Reordering gates inside the rows moved the total by about 5 %.

A compact redraw in tiles, on branch selector-compact (commit f2a6086, not merged), brought the 55 budgeted nets to 793 fF. The fast nets still carry 2 to 6 times their budget (CKT 59 fF, CKA 22 fF, the second converter outputs 23 to 34 fF), and about 3 to 4 fF of every net is metal over its own transistors and gate links, so the 1 to 2 fF budgets cannot be met. The largest single loss was outside the selector's own nets: the input lines between grounded shields put 28 to 30 fF on each I/Q output of div2_quad, which cut the converter input swing from 0.48 V to 0.29 V peak to peak. Spreading the lines on Metal5 without shields took I to 17.6 fF. On that extraction at ss_hot the core divides correctly at 4.5 GHz with MC at 0 and 1, and misses every period at 5.05 and 5.6 GHz with MC = 1, because CKA to ADVQ takes 219 ps against 124 ps and ADVE another 212 ps, so TN0 falls only 115 ps before CKT against 325 ps on the schematic (signoff sim of the core bench on signoff/prescaler.toml).

The fix is not complete. The step-request flip-flops, their NAND2 and NOR2 and the four OAI22 gates must sit within one row of each other and of the target register, and their drivers must then be sized for the loads that extraction gives. Until then the macro's benches run on the schematic with the floorplan wire loads.

Step Path on the Compact Tiles
------------------------------

The wire between the step-request gates is not the largest part of the delay. Every TSPC flip-flop of the selector is a tile about 10 um wide whose inner nets X, Y and Z carry 8 to 16 fF each, because its NMOS widths differ and break the diffusion into four or five pieces, each strapped across the tile to its gap columns. With that wire removed from XFAD, XFAN and CKA in the extracted netlist, CKA to ADVQ fell from 219 to 106 ps and CKA to ADVQN from 312 to 141 ps (debug copy of the core bench deck, ss_hot, 5.6 GHz, MC = 1, commit a8991a5).

A trial on branch selector-speed-trial (commits 29c34f5 and 08348d1) took ADVE from ADVB and STEPQ through one NOR2 in place of XFAN, put ADVE on the OAI22 pair next to TN, and placed the step gates, XFAD and the CKA NAND2 in one row. CKA fell from 21.8 to 11.7 fF and ADVE from 34.7 to 15.8 fF, and TN then settled 200 to 250 ps before CKT. Four further faults appeared once steps reached the target register.

- With phase 2 selected alone, every CK pulse peaked at 0.47 V and the TSPC stages stopped. XB2 carries 13.5 fF against 7.3 fF on XB0, and it couples to CIB, which starts the same phase. The runs at commit f2a6086 never held phase 2 alone, so the fault was hidden there. NAND3s with 2.5 um NMOS gave whole pulses on the extraction, but on the schematic they widen CK to 285 ps at 6.2 GHz, where this commit's schematic with only that change misses 6 of 10 periods, so XB2 must be shortened in the layout.
- The select flip-flops released their selects 380 ps after their clocks, later than the two input periods before their phases, so two phases passed to CK together. Wider Y, Z and output stages in the select and target flip-flops cured that, but T still arrived within 13 ps of the select clocks.
- An inverter from ADVB alone put STEPQ three gates from ADVE, and at 6.2 GHz the early CKT edge of the shortened period took a second step.
- With XFAN gone, the tile router placed PD's free Metal4 column 0.14 um from the column that VTRIP's island fixes, and LVS found the two shorted. The trial places columns at a fixed x first.

The trial's schematic, with the floorplan wire loads, divides correctly at ss_hot with MC = 1, with a step margin of 149 ps at 5.6 GHz and 89 ps at 6.2 GHz. Its extraction still misses 10 of 10 periods at 5.6 GHz. The flip-flop tile is the next fix. Equal NMOS widths inside each flip-flop, or a tile in which two widths share a diffusion strip, would join its devices into one or two chains and take most of the wire off X, Y and Z.
