VCO Pair Leakage in Standby
===========================

With PD pulling VBN to VSS, the first VCO drew 6.5 uA at ff_hot with PD high. The NMOS pair leaks about 13 nA/um at VGS = 0 there, and the kit's model leaks more at longer L, so a longer pair does not help.

A 48 um NMOS footer, opened by PD, was placed under the pair's sources, and the power-down logic uses long-L PMOS devices. A scratch run at ff_hot then gave 126 nA for the VCO and 119 nA for the bias at every band code.
