Drawn Selector Over Its Wiring Budget
=====================================

The first drawn selector, from layout/selector.py and layout/gates.py, passes DRC and LVS, but its extraction carries 1181 fF on the 56 nets that the schematic gives floorplan wire loads, against 219 fF. The converter outputs carry 15 to 22 fF against 4 fF, their second outputs 26 to 52 fF against 10 fF, CKT 73 fF against 12 fF, and ADVE 52 fF against 6 fF. On that extraction the core gives no CK pulse at ss_hot and 5.6 GHz and miscounts every period at 4.5 GHz (signoff sim of the core bench on signoff/prescaler.toml, commit 0e373d5), while the same top cell with the selector's schematic in place of its extraction divides correctly at ss_hot and 5.6 GHz.

The cause is the routing scheme. Every gate output runs down to a track zone under its NMOS row and up to one over its PMOS row, so each output carries a Metal3 column about 15 um long, the rows are about 20 um tall, and the long Metal2 tracks sit at minimum pitch. Reordering gates inside the rows moved the total by about 5 %.

The fix is not made yet. The converter, multiplexer and pointer-clock paths need compact tiles with their outputs joined next to the devices, and the drivers must then be sized for the loads that the extraction of those tiles gives. Until then the macro's benches run on the schematic with the floorplan wire loads.
