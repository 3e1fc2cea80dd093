* ============================================================================
* bias.spice   mirror bias for the VCO, dividers and band bank
* ============================================================================

.subckt bias IREF PD VBN VBV VBC1 VBC2 VM VDD VSS

* ---- Power-down inverter ---------------------------------------------------
* minimum logic, long PMOS for standby leakage
XIP   PDB   PD    VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XIN   PDB   PD    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u

* ---- Reference input -------------------------------------------------------
XMIN  IREF  IREF  VSS   VSS   sg13_lv_nmos  w=4u    l=2u     ng=4      $ long, so its copy matches at any drain voltage
XDIN  IREF  PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down
XM1   NPG   IREF  VSS   VSS   sg13_lv_nmos  w=1u    l=2u               $ one finger of four, IREF/4

* ---- PMOS mirror -----------------------------------------------------------
XMP0  NPG   NPG   VDD   VDD   sg13_lv_pmos  w=6u    l=0.5u   ng=3      $ IREF/4 slews the shared gates in a few ns
XMPU  NPG   PDB   VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u             $ PD turns the mirror off
XMP1  VBC1  NPG   VDD   VDD   sg13_lv_pmos  w=6u    l=0.5u   ng=3      $ IREF/4 to the VBC1 replica
XMP2  VBC2  NPG   VDD   VDD   sg13_lv_pmos  w=6u    l=0.5u   ng=3      $ IREF/4 to the VBC2 replica
XMP4  VBNR  NPG   VDD   VDD   sg13_lv_pmos  w=12u   l=0.5u   ng=6      $ IREF/2 to the VCO replica

* ---- VCO pair replica ------------------------------------------------------
* Two fingers against 72 in each VCO pair device, at IREF/2, give the pair
* 36 x IREF. XRR and XRS copy the VCO source resistor and footer, scaled.
XMR   VBNR  VBNR  RR    VSS   sg13_lv_nmos  w=2.7u  l=0.13u  ng=2      $ finger of the VCO NMOS pair
XRR   RR    RS    VSS         rppd          w=0.5u  l=10.25u           $ 72 x the VCO source resistor
XRS   RS    PDB   VSS   VSS   sg13_lv_nmos  w=0.67u l=0.13u            $ 1/72 of the footer
XDR   VBNR  PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down
XRBN  VBNR  VBN   VSS         rhigh         w=4u    l=0.5u             $ 0.5 kohm, low so VBN can feed the gates at wake
XCBN  VBN   VSS               cap_cmim      w=14u   l=14u              $ 0.3 pF
XDBN  VBN   PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down

* ---- Divider clock biases --------------------------------------------------
XMC1  VBC1  VBC1  VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u            $ about 20 uA/um, just above threshold
XDC1  VBC1  PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down
XMC2  VBC2  VBC2  VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u            $ about 20 uA/um, just above threshold
XDC2  VBC2  PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down

* ---- Varactor bias and band-driver mid rail --------------------------------
* One ladder of ten equal rhigh units gives VBV at 0.8 VDD and VM at 0.5 VDD.
* The falling tank drags both lines through the varactor and band capacitors
* at wake, so they come from about 4 kohm rather than from a mirror. At 0.8
* VDD the varactor gates stay below 1.6 V at the ff_hot swing.
XMPL  VLT   PD    VDD   VDD   sg13_lv_pmos  w=20u   l=0.3u   ng=4      $ PD opens the ladder; 0.5 kohm, long for leakage
XRL1  VLT   VL1   VSS         rhigh         w=0.5u  l=0.81u            $ 2.7 kohm unit, 22 uA at 1.2 V
XRL2  VL1   VBV   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL3  VBV   VL3   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL4  VL3   VL4   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL5  VL4   VM    VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL6  VM    VL6   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL7  VL6   VL7   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL8  VL7   VL8   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL9  VL8   VL9   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XRL10 VL9   VSS   VSS         rhigh         w=0.5u  l=0.81u            $ unit
XCV   VBV   VSS               cap_cmim      w=10u   l=10u              $ 0.15 pF
XDV   VBV   PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down
XCM   VM    VSS               cap_cmim      w=10u   l=10u              $ 0.15 pF
XDM   VM    PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down

* ---- Wake helper -----------------------------------------------------------
* At PD release the VCO tank falls from VDD to its running level, and the
* coupling capacitors drag the pair gates down with it; IREF/2 alone
* recharges them in 60 to 90 ns. For about 20 ns after release (PD delayed
* through XRD and XCD) XHLP feeds the replica node from VDD and overdrives
* the pair until the tank has settled.
XRD   PD    PDR   VSS         rhigh         w=0.5u  l=50u              $ 150 kohm, 30 ns with XCD at tt
XCD   PDR   VSS               cap_cmim      w=11.5u l=11.5u            $ 0.2 pF
* minimum logic, long PMOS for standby leakage
XQ1P  PDRB  PDR   VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XQ1N  PDRB  PDR   VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XQ2P  PDD   PDRB  VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XQ2N  PDD   PDRB  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XNAP  HB    PDB   VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XNBP  HB    PDD   VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XNAN  HB    PDB   HN    VSS   sg13_lv_nmos  w=1u    l=0.13u
XNBN  HN    PDD   VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
XHLP  VBNR  HB    VDD   VDD   sg13_lv_pmos  w=2u    l=0.5u             $ 70 to 115 uA while HB is low
.ends bias
