Target Register Setup
=====================

ADVE and ADVB each drive six AOI22 inputs and a flip-flop. With small drivers they settled too late for the target flip-flops.

Their drivers were made stronger (NAND2 4/3 um, inverter 2/4 um).
