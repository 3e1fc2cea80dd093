Quarter-Duty Pointer Clock Collapsed
====================================

The pointer clock was first built from the quarter-duty phases. Under the load of seven flip-flop clock pins its pulses collapsed at ss_hot.

CKP is now built from the half-duty converter outputs, whose two-period pulse survives that load.
