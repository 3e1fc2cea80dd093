Bias Mirror Error from DIBL
===========================

The VCO current ratio came out 46 % high at ff_hot. The short-L IREF input device runs in weak inversion there, and drain-induced barrier lowering moved its copies. The same error put VBV at 1.15 V at ff_hot.

The IREF input became a long-L diode (the pin sits at 0.62 to 0.69 V), the VCO replica became a separate branch fed at IREF/2, and VBV now comes from a resistor ladder at 0.8 VDD.
