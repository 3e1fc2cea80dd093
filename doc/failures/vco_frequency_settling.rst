VCO Frequency Settling in Short Runs
====================================

The pair gates of the VCO take their bias from VBN through XRN1 and XRN2, and VBN comes from the replica (XMR, XRR and XRS) through XRBN. Once the VCO runs, no DC current flows in these resistors and VBN sits at the replica's operating point. At ss_cold the frequency nevertheless kept rising for about 100 ns after the tank amplitude had settled, and at ff_hot it fell.

The figures below come from scratch runs of the vco_tuning deck at commit 0a1d5f3, with zero-volt sources in series with the bias and pair devices and the run stretched to 40 or 120 ns. Each window average spans whole periods.

1. Cause
--------

Nothing sinks current from VBN. Every run of the tuning deck starts from an operating point with the tank at rest, and the tank's mean voltage at rest is not its mean voltage while it swings. When the oscillation builds up, within 2 ns, the tank's mean steps, and XCN1 and XCN2 carry the step onto the pair gates. The gates then discharge through XRN1 and XRN2 into VBN, and the whole network can return to its operating point only through the replica. The replica's resistance is the 1/gm of XMR plus XRR, 11 kohm at ss_cold (VBNR fell 28 mV while the replica current fell 2.5 uA). Against the 2.3 pF on the network (XCN1, XCN2, the pair gates and XCBN) this gives the 26 ns time constant.

The step for each corner is given in the following table, at the point that sets a coverage end. The settled frequency is taken at 114 to 120 ns (36 to 40 ns at tt).

=======  =============  ===============  ==================  =========  ============  ============  ==========
Corner   Point          Tank mean, rest  Tank mean, running  VBN, rest  VBN, extreme  f, 4 to 8 ns  f, settled
=======  =============  ===============  ==================  =========  ============  ============  ==========
tt       BAND 0, 1.0 V  0.695 V          0.703 V             0.677 V    0.680 V       5.654 GHz     5.653 GHz
ss_cold  BAND 0, 1.0 V  0.489 V          0.588 V             0.745 V    0.789 V       5.660 GHz     5.722 GHz
ff_hot   BAND 3, 0.2 V  0.930 V          0.856 V             0.590 V    0.553 V       4.899 GHz     4.872 GHz
=======  =============  ===============  ==================  =========  ============  ============  ==========

At ss_cold the replica carried 21.4 uA at 3 to 4 ns against the 17.5 uA that XMP4 delivers, and the excess drained away as VBN fell. This is the 13 % fall of the drop across XRR seen earlier. VBN returns to its operating-point value (0.7445 V at rest, 0.7454 V at 114 to 120 ns). The earlier runs that started VBN, the gates and the other slow nodes at their 120 ns values (.ic) started the tank at rest as well, so the same step charged the gates again.

The zero-volt sources ruled out the other paths. XHLP, XDR and XDBN carry under 20 nA, the substrate terminals of the resistors carry only charging current, and once settled no DC current flows into the pair gates. The varactor gates see the same step through XCV1 and XCV2, but VBV is driven through the 2.2 kohm of XRV2 and returns with a time constant of about 6 ns.

A bench-only hold confirmed the cause. Switches held VBN, VBV, the pair gates, the varactor gates and the band-switch nodes at their operating-point values (50 ohm on VBN and VBV, 300 ohm elsewhere) and opened at 3 ns. At ss_cold the frequency was then 5.7196 GHz at 4 to 6 ns and 5.7223 GHz at 38 to 40 ns. At ff_hot the tank starts more slowly, the hold held its amplitude at 0.75 V instead of 1.04 V, and the step came after release. A softer hold (1.5 kohm on the gates, released at 6 ns) left 0.1 % at ff_hot and 0.2 % at ss_cold.

2. Effect
---------

The chip meets its wake time. In the macro bench at ss_cold (signoff sim at commit 0a1d5f3) wake is 75 ns, and the tank frequency still rises from 5.218 GHz at 50 to 60 ns to 5.264 GHz at 130 to 140 ns, a drift of 0.9 % that the loop must track.

vco_tuning measured 13.6 to 22.7 ns after start. The following table compares its coverage ends at commit 0a1d5f3 (signoff sim at ss_cold, ss_hot, ff_hot and the fast, cold crossing) with the same points run to 120 ns, and with vco_tuning at commit 5687aa6, which holds the bias rails as described in section 3.

=====================  =============  ==========  =============  =============
Row                    Point          At 0a1d5f3  Run to 120 ns  With the hold
=====================  =============  ==========  =============  =============
cover low, ss_cold     BAND 3, 0.2 V  4.898 GHz   4.933 GHz      4.933 GHz
cover low, ss_hot      BAND 3, 0.2 V  4.938 GHz   4.952 GHz      4.952 GHz
cover high, ss_cold    BAND 0, 1.0 V  5.683 GHz   5.722 GHz      5.722 GHz
cover high, ff_hot     BAND 0, 1.0 V  5.621 GHz   5.593 GHz      5.593 GHz
cover high, fast cold  BAND 0, 1.0 V  5.439 GHz   5.418 GHz      5.418 GHz
=====================  =============  ==========  =============  =============

At 0a1d5f3 two of the errors favoured their rows, because the low end was read 0.7 % low at ss_cold and the high end 0.4 to 0.5 % high at the fast corners. Every settled value still meets its limit, the closest being 5.418 GHz against 5.35 GHz at the fast, cold crossing. The model bench then fitted and checked in a 5 to 9 ns window, so its rows compared like with like, but at ss_cold its model lay about 1 % below the settled frequency (section 4).

3. Fix
------

No change was made to the circuit. The time constant is the replica's resistance times the coupling capacitors, and both are set elsewhere. XCN1 and XCN2 set the gate swing, and XRR copies the pair's source resistor. In scratch runs at ss_cold a replica four times as large (XMP4 of 20 fingers, 56 uA more) only halved the time constant to 12 ns, because XRN1 and XRN2 then set the pace. Eight times the replica with XRN1 and XRN2 halved gave 7 ns, and still read 0.6 % low at 4 to 8 ns, with the varactor bias settling at the same rate. Each adds current, a larger replica changes the balance between XHLP and the replica at wake, and smaller gate resistors load the tank. None of this is worth it for a drift that fails no row.

vco_tuning now starts from the running state instead. VBN and VBV run at their operating-point values and are AC grounds for the tank, so vco_tuning holds them there through bench switches (50 ohm) until 25 ns, while the pair gates drain through XRN1 and XRN2, and measures from 27.3 ns. Its runs grow from 22.7 to 36.4 ns. phase_noise tunes through the same runs and gives -109.9 dBc/Hz at tt on commit 5687aa6. With the hold released at 12 ns, 0.2 % was left at ss_cold, where the gates drain with a time constant of about 8 ns. Holding the pair gates or the varactor gates as well loads the tank and does not serve ff_hot.

The planted band fault leaves a narrower hole with the hold. At ff_hot BAND 0 now starts 20 MHz above 5.25 GHz (5.2696 GHz), where it started 41 MHz above before. The fault leaves BAND 0 as it is, and with the fault planted vco_tuning at ff_hot still misses both coverage rows (see Band Fault Hole Too Narrow).

The model bench kept its 5 to 9 ns window at first. The same hold tried in it, with the fit and check at 27 to 31 ns (signoff sim of the model bench at the four corners, not committed), met model_agreement everywhere (0.15 % at worst) and model_gain at tt (13.1 %), ss_cold (7.6 %) and ff_hot (12.4 %). At ss_hot model_gain read 31.5 % against the limit of 25 %, on the 0.8 to 1.0 V segment of BAND 2. The settled curve flattens there more than the fixed shape (EDGE_SLOPE, SPAN_V and RESIDUAL) allowed. Section 4 gives the refit that let the model bench take the hold.

4. Model Refit
--------------

The specification's model row is judged against the transistors' settled frequency, while the model bench fitted and checked the model 5 to 9 ns after start, without the hold, where VBN is still returning at ss_cold. Commit c1ea565 checked model_agreement against runs with the hold of vco_tuning, read over its window of 27.3 to 36.4 ns, and kept the fit on the short runs. The model then missed the settled VCO by -1.486 % (BAND 0, 0.4 V) to -0.974 % (BAND 3, 0.8 V) at ss_cold and by +0.576 to +0.979 % (BAND 0, 0.4 V) at ff_hot (signoff sim of the model bench at commit c1ea565). Commit 1534a2e listed model_agreement in signoff/pending with these figures.

Fitted on the held runs with the old shape (n = 2.1, S = 0.85 V, r = 0.022), the model met model_agreement within 0.156 % and model_gain within 21.2 %, the worst being BAND 3 from 0.8 to 1.0 V at ss_hot (signoff sim of the model bench at the four corners on commit 1534a2e, with the bench change of commit c8a982c but the old shape, uncommitted). Past the knee the settled curve is flatter than r = 0.022 gives. The shape was then searched over n, S and r on the transistor frequencies of these runs, for close to the least worst segment gain error over the corners, and set to n = 2.05, S = 0.8 V and r = 0.018. As a check, BAND 0 and BAND 3 were run on the same deck at 0.3, 0.5, 0.7 and 0.9 V at the four corners (scratch runs, not committed). Against these points the old shape was within 0.134 % and its gain on the 0.2 V segments between them within 16.3 %, and the new shape within 0.093 % and 11.4 %.

Commit c8a982c fits and checks the model on the held runs with the new shape, and the row left signoff/pending. The figures of the model bench follow, from signoff sim at each corner. At c1ea565 only ss_cold and ff_hot were run.

=======  ===================  ===================  ===================  ===================
Corner   50d2e94, 5 to 9 ns   c1ea565, settled     old shape, settled   c8a982c
                              check                fit                  
=======  ===================  ===================  ===================  ===================
tt       0.103 %, 13.2 %                           0.085 %, 11.4 %      0.088 %, 15.0 %
ss_hot   0.031 %, 16.2 %                           0.030 %, 21.2 %      0.020 %, 14.5 %
ss_cold  0.082 %, 7.0 %       1.486 %, 7.0 %       0.115 %, 8.3 %       0.119 %, 14.7 %
ff_hot   0.169 %, 13.3 %      0.979 %, 13.3 %      0.156 %, 13.5 %      0.121 %, 10.6 %
=======  ===================  ===================  ===================  ===================

Each cell gives model_error_pct and gain_error_pct. The model coverage at tt is 4.904 to 5.661 GHz at c8a982c, the transistors' own coverage in vco_tuning (signoff sim of vco_tuning at tt on commit 5c9c73b), since the model passes through the frequencies at 0.2 and 1.0 V. With the planted band fault in a copy of commit c8a982c, the model bench at tt reads 5.25 GHz for both coverage ends and misses model_coverage_low and model_coverage_high. The committed tt parameters were written by the model bench at tt on commit c8a982c, and make model then counts 1171 VCO edges per output period at P = 78 and S = 1 (commit 5c9c73b).

The held runs last 36.4 ns instead of 9 ns. The wall time of the model bench, with two ngspice processes, rose from 59 to 83 s per corner at commit 50d2e94 to 233 to 294 s at commit c8a982c, on a machine shared with other runs. At tt its CPU time rose from 140 s (commit 50d2e94) to 506 s (commit c8a982c with the band fault planted, whose runs are as long).
