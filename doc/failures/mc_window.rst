MC Change Inside the Step Window
================================

The first whole-macro run at tt (P = 4, S = 3) divided by 62 in place of 63. The selector takes MC during the last CK period of each FPRE period, while both TSPC stages are low. The co-simulated counters added the d_cosim default delay of 1 ns to the 1.2 ns MC delay of the counters, so MC changed 2.3 ns after FPRE rose, inside that CK period. MC was then seen high in two FPRE periods and the selector stepped twice per output cycle.

The d_cosim delay was set to 10 ps, so the bench's MC delay is the counters' own 1.2 ns, which settles before the window opens. The counters were changed to an MC latency of zero: MC set at an FPRE rising edge sets the length of the FPRE period that this edge starts.
