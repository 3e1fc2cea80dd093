* ============================================================================
* bias.spice   mirror bias for the VCO, dividers and band bank
* ============================================================================

.subckt bias IREF PD VBN VBV VBC1 VBC2 VM VDD VSS

* ---- Power-down inverter ---------------------------------------------------
* minimum logic, long PMOS for standby leakage
XIP   PDB   PD    VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XIN   PDB   PD    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u

* ---- Reference input -------------------------------------------------------
XMIN  NIN   IREF  VSS   VSS   sg13_lv_nmos  w=4u    l=2u     ng=4      $ long, so its copy matches at any drain voltage
XSIN  IREF  PDB   NIN   VSS   sg13_lv_nmos  w=4u    l=0.13u  ng=4      $ matches XSM1's drop
XDIN  IREF  PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down
XM1   NM1   IREF  VSS   VSS   sg13_lv_nmos  w=1u    l=2u               $ one finger of four, IREF/4
XSM1  NPG   PDB   NM1   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ stacks XM1 off, which leaks 27 nA alone

* ---- PMOS mirror -----------------------------------------------------------
XMP0  NP0   NPG   VDD   VDD   sg13_lv_pmos  w=6u    l=0.5u   ng=3      $ IREF/4 slews the shared gates in a few ns
XMPU  NPG   PDB   VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u             $ PD turns the mirror off
XMP1  NP1   NPG   VDD   VDD   sg13_lv_pmos  w=6u    l=0.5u   ng=3      $ IREF/4 to the VBC1 replica
XMP2  NP2   NPG   VDD   VDD   sg13_lv_pmos  w=6u    l=0.5u   ng=3      $ IREF/4 to the VBC2 replica
XMP4  NP4   NPG   VDD   VDD   sg13_lv_pmos  w=10u   l=0.5u   ng=5      $ 5/12 IREF to the VCO replica

* ---- PD switches in the mirror ----------------------------------------------
* Each mirror output would leak into its PD pull-down with the full supply
* across it. A series switch stacks a second off device, and the diode side
* carries the same drop, so the copies keep their ratio.
XSP0  NPG   PD    NP0   VDD   sg13_lv_pmos  w=4u    l=0.3u   ng=2          $ stacks a second off device on the diode side
XSP1  VBC1  PD    NP1   VDD   sg13_lv_pmos  w=4u    l=0.3u   ng=2          $ same drop as XSP0, so the copies keep their ratio
XSP2  VBC2  PD    NP2   VDD   sg13_lv_pmos  w=4u    l=0.3u   ng=2          $ same drop as XSP0, so the copies keep their ratio
XSP4  VBNR  PD    NP4   VDD   sg13_lv_pmos  w=6.6u  l=0.3u   ng=3      $ 5/3 of XSP0 for its current

* ---- VCO pair replica ------------------------------------------------------
* Two fingers against 72 in each VCO pair device, at 5/12 IREF, give the
* pair 30 x IREF. XRR and XRS copy the VCO source resistor and footer,
* scaled. The tank is voltage-limited at the fast corners, where more
* current only adds harmonics and pulls the frequency down.
XMR   VBNR  VBNR  RR    VSS   sg13_lv_nmos  w=2.7u  l=0.13u  ng=2      $ finger of the VCO NMOS pair
XRR   RR    RS    VSS         rppd          w=0.5u  l=10.25u           $ 72 x the VCO source resistor
XRS   RS    PDB   VSS   VSS   sg13_lv_nmos  w=0.44u l=0.13u            $ 1/72 of the footer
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
* VBV is a diode-connected replica of the varactors, a varactor threshold
* above VCV. The ladder ratio rises about 30 % from -40 to 125 C (rsil foot,
* rhigh head), so VCV is high enough for the lowest band hot and slow while
* the varactor gates stay under 1.5 V cold at 1.32 V. The rppd part of the
* head evens out the passive corners. Small rhigh units carried most of the
* flicker on VBV, so every unit is large.
XMPL  VLT   PD    VDD   VDD   sg13_lv_pmos  w=30u   l=0.5u   ng=6      $ PD opens both ladders; long for leakage
XRV1  VLT   VLA   VSS         rhigh         w=8u    l=3.9u             $ 0.69 kohm, the falling part of the head
XRV3  VLA   VBV   VSS         rppd          w=2u    l=7.5u             $ 1.0 kohm, balances rhigh against rsil over corners
XMVR  VBV   VBV   VCV   VSS   sg13_lv_nmos  w=244.8u l=0.5u  ng=144    $ six varactors, so the current density is near theirs
XRV2  VCV   VSS   VSS         rsil          w=0.5u  l=162u             $ 2.2 kohm, 0.45 V and 0.2 mA at tt
XCV   VBV   VSS               cap_cmim      w=10u   l=10u              $ 0.15 pF
XDV   VBV   PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u            $ PD pull-down

* Ten equal units give VM at 0.5 VDD. The falling tank drags VM through the
* band capacitors at wake, so it comes from a ladder rather than a mirror.
XRL1  VLT   VL1   VSS         rppd          w=0.5u  l=4.23u            $ 2.3 kohm unit, about 50 uA at 1.2 V
XRL2  VL1   VL2   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL3  VL2   VL3   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL4  VL3   VL4   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL5  VL4   VM    VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL6  VM    VL6   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL7  VL6   VL7   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL8  VL7   VL8   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL9  VL8   VL9   VSS         rppd          w=0.5u  l=4.23u            $ unit
XRL10 VL9   VSS   VSS         rppd          w=0.5u  l=4.23u            $ unit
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
