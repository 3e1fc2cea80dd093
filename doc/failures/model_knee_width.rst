Model Gain Past the Knee
========================

The first form of the VCO model had one knee of fixed width (a softplus of 50 mV) and a small residual slope above it, fitted through VCTRL 0.2, 0.6 and 1.0 V. In scratch fits to sweeps of BAND 0 and BAND 3 in 0.1 V steps at the four corners, it met the frequency row within 0.21 %, but its gain from 0.8 to 1.0 V was 31 to 34 % high at ss_cold and 28 to 35 % low at ss_hot. A knee shaped as the describing function of an abrupt C-V step, with a fixed swing of 0.5 V, was 59 % low at ss_hot.

The knee is sharp when cold and soft when hot, because the varactor leaves inversion over a few kT/q. The width of both edges was made n kT/q with n = 2.1, and a lower edge 0.85 V below the knee stops the curve from rising below the range as the transistors do at ff_hot. On the same sweeps the worst segment gain error fell to 12.6 %. The model bench at commit 59b60d8 gave 13.6 % at tt and less at the other corners. Since the model is fitted on the settled VCO, n is 2.05, the lower edge 0.8 V below the knee and the residual slope 0.018 (design note VCO Frequency Settling in Short Runs).
