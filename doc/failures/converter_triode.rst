Converter Input Pair in Triode
==============================

The first CML-to-CMOS converter was a four-input current-steering stage with PMOS mirror loads. At ss_hot and 1.08 V its input pair sat in triode, with its output nodes at 0.36 V, and it gave no usable swing.

Each CML node now drives its own AC-coupled inverter, biased at VTRIP from a replica inverter, so the converter slices the swing at its switching point. One converter sits on each of I, IB, Q and QB, which keeps I and Q loaded alike.
