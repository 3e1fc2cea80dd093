MC Change Inside the Step Window
================================

The first whole-macro run at tt (P = 4, S = 3) divided by 62 in place of 63. The selector takes MC during the last CK period of each FPRE period, while both TSPC stages are low. The co-simulated counters added the d_cosim default delay of 1 ns to the 1.2 ns MC delay of the counters, so MC changed 2.3 ns after FPRE rose, inside that CK period. MC was then seen high in two FPRE periods and the selector stepped twice per output cycle.

The d_cosim delay was set to 10 ps, so the bench's MC delay is the counters' own 1.2 ns. The core bench at ss_hot and 5.6 GHz shows that MC must settle within 1.65 ns of the FPRE rising edge, so the counters' budget leaves 0.45 ns. The next run at tt divided by 63 with a worst period error of 0.025 %.
