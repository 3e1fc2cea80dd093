Flip-Flop Node Y Not Precharged
===============================

In a scratch core run at ss_hot during the selector rebuild (before commit e87865b), wider clocked devices in the target flip-flops doubled the load on node Y, and the 0.5 um precharge PMOS left Y at 0.62 V when CKT rose 230 ps after falling at 5.6 GHz. Y then discharged part way, Z hung near 0.7 V, and the bit was lost.

The precharge PMOS of every selector flip-flop is now 1.2 um, which charges Y within one input period of the clock falling.
