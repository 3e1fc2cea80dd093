Drawn Selector Over Its Wiring Budget
=====================================

The first drawn selector, from layout/selector.py and layout/gates.py, passes DRC and LVS, but its extraction carries 1181 fF on the 56 nets that the schematic gives floorplan wire loads, against 219 fF. The converter outputs carry 15 to 22 fF against 4 fF, their second outputs 26 to 52 fF against 10 fF, CKT 73 fF against 12 fF, and ADVE 52 fF against 6 fF. On that extraction the core gives no CK pulse at ss_hot and 5.6 GHz and miscounts every period at 4.5 GHz (signoff sim of the core bench on signoff/prescaler.toml, commit 0e373d5), while the same top cell with the selector's schematic in place of its extraction divides correctly at ss_hot and 5.6 GHz.

The cause is the routing scheme. Every gate output runs down to a track zone under its NMOS row and up to one over its PMOS row, so each output carries a Metal3 column about 15 um long, the rows are about 20 um tall, and the long Metal2 tracks sit at minimum pitch. Reordering gates inside the rows moved the total by about 5 %.

A compact redraw in tiles, on branch selector-compact (commit f2a6086, not merged), brought the 55 budgeted nets to 793 fF. The fast nets still carry 2 to 6 times their budget (CKT 59 fF, CKA 22 fF, the second converter outputs 23 to 34 fF), and about 3 to 4 fF of every net is metal over its own transistors and gate links, so the 1 to 2 fF budgets cannot be met. The largest single loss was outside the selector's own nets: the input lines between grounded shields put 28 to 30 fF on each I/Q output of div2_quad, which cut the converter input swing from 0.48 V to 0.29 V peak to peak. Spreading the lines on Metal5 without shields took I to 17.6 fF. On that extraction at ss_hot the core divides correctly at 4.5 GHz with MC at 0 and 1, and misses every period at 5.05 and 5.6 GHz with MC = 1, because CKA to ADVQ takes 219 ps against 124 ps and ADVE another 212 ps, so TN0 falls only 115 ps before CKT against 325 ps on the schematic (signoff sim of the core bench on signoff/prescaler.toml).

The fix is not complete. The step-request flip-flops, their NAND2 and NOR2 and the four OAI22 gates must sit within one row of each other and of the target register, and their drivers must then be sized for the loads that extraction gives. Until then the macro's benches run on the schematic with the floorplan wire loads.
