TSPC Internal Node Pulled Down
==============================

In the first tspc_div2 the internal X node was pulled down through the gate capacitance of the data device, and the stage lost its state at speed.

The clocked device was moved to the top of the stack. The stage then divided at every corner of the core bench.
