Varactor Device and Bias
========================

An accumulation-mode PMOS varactor, with its well on VCTRL and its gate at VBV, was expected to switch near VCTRL = VBV. A C-V run of sg13_lv_pmos showed its accumulation edge near VGB = +0.85 V and its inversion edge near -0.35 V, so at VCTRL = VBV it sits in depletion and barely tunes.

An inversion-mode NMOS varactor was kept, with its gate on the AC-coupled node and source and drain on VCTRL. Its bias VBV is 0.8 VDD from a ladder, which the bias can give at 1.08 V and -40 C. Coverage holds at every corner (vco_tuning), but above 0.8 V the slope flattens at the slow corners because VBV is only 0.86 V there.
