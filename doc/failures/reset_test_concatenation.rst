Unknown Count on a Concatenation
================================

The first run of the counter reset test counted 42 unknown samples, every one of them while PD was high, although MC, FDIV and VALID all printed as 0 at the first of them. The sample tested ``$isunknown({mc, fdiv, valid})``, and Icarus Verilog 13.0 returns 1 for ``$isunknown`` of any concatenation, known or not. On a single signal or a declared vector it answers correctly.

The test now asks ``$isunknown`` of each output on its own, and the prescaler model only asks it of single signals and declared vectors. The same run then counted no unknown sample, and the copy with VALID left out of the PD reset (the pytest case) counts 44.
