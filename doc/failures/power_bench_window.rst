Power Bench Ran Out Before Its Last Crossing
============================================

After the VCO pair current was cut, band 1 at VCTRL 0.35 V no longer ran near 5.25 GHz at tt, and the 300th tank crossing that the power bench measures fell after its 70 ns stop, so active_power had no value.

The bench now runs band 1 at VCTRL 0.25 V, where the macro runs at 5.22 GHz, and stops at 80 ns. The CI run of commit 488a578 gives 7.27 mW.

The longer varactors and the fixed tank capacitors of commit dbee77f moved band 1 down, and at VCTRL 0.25 V the macro ran at 5.16 GHz. At VCTRL 0.32 V, where phase_noise tunes the VCO alone to 5.25 GHz, the loaded macro ran at 5.20 GHz (7.41 mW in the CI run of commit 1749767), so the power bench ran 1 % below the frequency of its row. It now runs at VCTRL 0.44 V, where the macro runs at 5.252 GHz and draws 7.42 mW (signoff sim of the power bench at tt, with the change that set 0.44 V).
