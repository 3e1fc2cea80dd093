* ============================================================================
* alnair.spice   analog top: bias, VCO and prescaler
* ============================================================================

.subckt alnair IREF PD VCTRL BAND0 BAND1 MC FPRE VDD VSS

* ---- bias and oscillator ----------------------------------------------------
Xbias   IREF PD VBN VBV VBC1 VBC2 VM VDD VSS                    bias
Xvco    VCOP VCON VCTRL BAND0 BAND1 PD VBN VBV VM VDD VSS       vco
Xind    VCOP VCON                                               ind_lumped

* ---- prescaler core ---------------------------------------------------------
Xcore   VCOP VCON MC PD VBC1 VBC2 FPRE VDD VDD VDD VSS          prescaler

* ---- estimated wire loads ---------------------------------------------------
* tank to core: about 60 um of top metal each side
Xw_vcop  VCOP VSS cparasitic c=6f
Xw_vcon  VCON VSS cparasitic c=6f
* bias lines run across the macro, about 150 um each
Xw_vbn   VBN  VSS cparasitic c=10f
Xw_vbv   VBV  VSS cparasitic c=10f
Xw_vbc1  VBC1 VSS cparasitic c=10f
Xw_vbc2  VBC2 VSS cparasitic c=10f
Xw_vm    VM   VSS cparasitic c=10f

.ends alnair
