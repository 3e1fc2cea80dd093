Quad Bench Run Time
===================

With a 0.5 ps time step, one run of the quad bench took 2.5 CPU-minutes, and the mismatch row needs 20 runs.

The bench runs 12.5 ns with a 4 ps step and measures from 6 ns to its last I and Q edges, near 12.1 ns. Smaller steps moved phase_error_deg by less than 0.01 deg. One run takes about 23 s at tt.
