Ring Step Path Through CKS
==========================

The first select ring took its step from two STEP flip-flops clocked by CKS, the OR over k of converter k-1 and S(k), which rises one input period before the selected phase. The step must be at the ring gate of S(k-1) before converter k+1 rises, two input periods after CKS. At ss_hot the CKS term gate took 95 ps, the CKS NAND4 with three flip-flop clocks 120 ps and the STEP flip-flop 155 to 195 ps, so STEP reached the ring gate 40 ps before the clock at 5.6 GHz, and the ring took the step four input periods late (trials of the core bench at ss_hot, 5.6 GHz, MC = 1, on the schematic before commit 0cedfe4).

The TSPC outputs were too late for a step request decoded from them. CK follows its phase by about 190 ps at ss_hot, and Q2 falls about 600 ps after CK, so a request of Q1 high and Q2 low settled after the CKS edge of the same CK period.

The ring now takes its step from four step flip-flops, one per converter, with no gate between converter and clock.

- T(j) is taken on converter j, one input period before phase j+1, from ADV, MC, S(j+1) and not S(j+2). S(j) takes T(j) on converter j+2, and S(j+1) clears on the next edge because T(j) qualifies its hold term. T(j) is reloaded on every edge, so no STEP state is left to end the step or to stick after an upset.
- ADV is a flip-flop on CK that takes the second CK period's state (Q1 low, Q2 high) and is high through the third. It settles about 380 ps after the phase that starts the third CK period, against the three input periods (484 ps at 6.2 GHz) to the step flip-flop's clock.

A step out of S0 passed four PMOS in series while the empty term of S0 stood in its pull-up, and at 6.2 GHz S0 was still set when S3 had been, so CK merged two phases. The empty term now sits behind the hold term of S0, and the step out of every select passes three PMOS.
