Ring Step Path Through CKS
==========================

The first select ring took its step from two STEP flip-flops clocked by CKS, the OR over k of converter k-1 and S(k), which rises one input period before the selected phase. The step must be at the ring gate of S(k-1) before converter k+1 rises, two input periods after CKS. At ss_hot CKS rose 160 ps after its converter, through the term gate and a NAND4 loaded by three flip-flop clocks, and STEP 155 ps after CKS, so STEP reached the ring gate 40 ps before the clock at 5.6 GHz, and the ring took the step four input periods late (trials of the core bench at ss_hot, 5.6 GHz, MC = 1, on the schematic before commit 0cedfe4).

The TSPC outputs were too late for a step request decoded from them. CK follows its phase by about 190 ps at ss_hot, and Q2 falls about 600 ps after CK, so a request of Q1 high and Q2 low settled after the CKS edge of the same CK period.

The ring now takes its step from four step flip-flops, one per converter, with no gate between converter and clock.

- T(j) is taken on converter j, one input period before phase j+1, from ADV(j), S(j+1) and not S(j+2). S(j) takes T(j) on converter j+2, and S(j+1) clears on the next edge because T(j) qualifies its hold term. T(j) is reloaded on every edge, so no STEP state is left to end the step or to stick after an upset.
- ADV(j) takes the state of the last CK period (Q1 and Q2 low) and MC on converter j+1, which starts phase j+1, and is high through the first CK period of the next FPRE period. Only Q1 changes before that edge.

A step out of S0 passed four PMOS in series while the empty term of S0 stood in its pull-up, and at 6.2 GHz S0 was still set when S3 had been, so CK merged two phases. The empty term now sits behind the hold term of S0, and the step out of every select passes three PMOS.

ADV was first one flip-flop clocked by CK, high in the third CK period, so that the step shortened the last one. Its clock pins doubled the load on CK, whose edges slowed until the CK pulse of the shortened period left CK low for only 169 ps. The first TSPC stage then missed that edge, and three of four mismatch samples miscounted at 5.6 GHz (signoff sim of the core bench, ss_hot, four samples, on the schematic of commit 0cedfe4 with wider ring and ADV devices). The four ADV flip-flops on the converters leave CK to the first TSPC stage alone.

With ADV off CK, one mismatch sample still miscounted twice at 5.6 GHz, and every sample at 6.2 GHz (signoff sim of the core bench, ss_hot, four samples, commit 65f9808, and again with wider select flip-flops). The FPRE periods ran from 14.6 to 15.8 input periods. The CK edge that starts each FPRE period followed the shortened CK period, whose CK low time was 180 to 250 ps, and the first TSPC stage then took 516 to 694 ps from CK to FPRE, against 516 ps after a whole CK period. The step now shortens the second CK period, so the edges that start FPRE periods follow whole CK periods and only the falling FPRE edge sees a short one. ADV reads MC at the first CK edge of the FPRE period after the one that MC was set in, which is the latency of one FPRE period that the real-number model already gives the prescaler.
