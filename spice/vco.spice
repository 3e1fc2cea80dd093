* ============================================================================
* vco.spice   complementary LC VCO with band bank
* ============================================================================

.subckt vco VCOP VCON VCTRL BAND0 BAND1 PD VBN VBV VM VDD VSS

* ---- Power-down inverter ---------------------------------------------------
* minimum logic, long PMOS for standby leakage
XPDP  PDB   PD    VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XPDN  PDB   PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u

* ---- Cross-coupled pairs ---------------------------------------------------
XMP1  VCOP  VCON  VDD   VDD   sg13_lv_pmos  w=180u  l=0.13u  ng=90     $ gm/Id near 11 at 0.9 mA
XMP2  VCON  VCOP  VDD   VDD   sg13_lv_pmos  w=180u  l=0.13u  ng=90     $ matches XMP1
XMN1  VCOP  GN1   NS    VSS   sg13_lv_nmos  w=97.2u l=0.13u  ng=72     $ 36 x the bias replica device
XMN2  VCON  GN2   NS    VSS   sg13_lv_nmos  w=97.2u l=0.13u  ng=72     $ matches XMN1
XCN1  GN1   VCON              cap_cmim      w=20u   l=20u              $ 0.6 pF, gate swing ratio about 0.8
XCN2  GN2   VCOP              cap_cmim      w=20u   l=20u              $ matches XCN1
XRN1  GN1   VBN   VSS         rhigh         w=0.5u  l=1.58u            $ 5 kohm, 4 ns gate bias settling
XRN2  GN2   VBN   VSS         rhigh         w=0.5u  l=1.58u            $ matches XRN1

* ---- Source resistor and footer -------------------------------------------
* The gate swing raises the pair's mean current above the mirrored value.
* XRT holds it back, which also keeps the ff_hot swing off the 1.6 V limit;
* XCT bypasses XRT at 2f, and the bias replica carries the same drop. The
* footer opens in power-down, because the pair alone leaks about 13 nA/um at
* ff_hot with its gates at VSS.
XRT   NS    NT    VSS         rppd          w=10u   l=2.62u            $ 75 ohm, 0.13 V at 1.8 mA
XCT   NS    VSS               cap_cmim      w=26u   l=26u              $ 1 pF
XFT   NT    PDB   VSS   VSS   sg13_lv_nmos  w=32u   l=0.13u  ng=16     $ about 18 ohm; 48 um leaked 31 nA more at ff_hot

* ---- Varactors -------------------------------------------------------------
* Inversion-mode NMOS with the gate on the coupled node at VBV and source and
* drain on VCTRL, so the capacitance falls as VCTRL rises. The gate peaks at
* VBV plus the tank swing, the largest device voltage of the VCO.
XCV1  VGP   VCOP              cap_cmim      w=25.3u l=25.3u            $ 0.96 pF, 3.8 x the largest varactor C
XCV2  VGN   VCON              cap_cmim      w=25.3u l=25.3u            $ matches XCV1
XRV1  VGP   VBV   VSS         rppd          w=0.5u  l=4.6u             $ 2.5 kohm, 8 % of the tank loss; 4.5 nV/sqrt(Hz) on the gate mean
XRV2  VGN   VBV   VSS         rppd          w=0.5u  l=4.6u             $ matches XRV1
XMV1  VCTRL VGP   VCTRL VSS   sg13_lv_nmos  w=40.8u l=0.5u   ng=24     $ 250 fF in inversion; L = 0.5 um lowers the threshold
XMV2  VCTRL VGN   VCTRL VSS   sg13_lv_nmos  w=40.8u l=0.5u   ng=24     $ matches XMV1

* The longer varactor has less overlap capacitance, so each band spans more
* and the band tops rise. XCF1 and XCF2 move every band down by about 1 %
* into that room, which keeps BAND 3 below 5.15 GHz with bcs capacitors.
XCF1  VCOP  VSS               cap_cmim      w=4.4u  l=4.4u             $ 30 fF fixed
XCF2  VCON  VSS               cap_cmim      w=4.4u  l=4.4u             $ matches XCF1

* ---- Band bank -------------------------------------------------------------
* Each switch floats between its two capacitors, whose inner nodes return
* through rppd to the driver: VM while off, VSS while on.
XCB0P D0P   VCOP              cap_cmim      w=8u    l=8u               $ 96 fF, LSB step of about 3 %
XCB0N D0N   VCON              cap_cmim      w=8u    l=8u               $ matches XCB0P
XSW0  D0P   G0    D0N   VSS   sg13_lv_nmos  w=48u   l=0.13u  ng=24     $ branch Q near 40
XRB0P D0P   DRV0  VSS         rppd          w=0.5u  l=38u              $ 20 kohm, 2 ns against the step capacitor
XRB0N D0N   DRV0  VSS         rppd          w=0.5u  l=38u              $ matches XRB0P

XCB1P D1P   VCOP              cap_cmim      w=11.4u l=11.4u            $ 195 fF, twice the LSB
XCB1N D1N   VCON              cap_cmim      w=11.4u l=11.4u            $ matches XCB1P
XSW1  D1P   G1    D1N   VSS   sg13_lv_nmos  w=96u   l=0.13u  ng=48     $ twice XSW0
XRB1P D1P   DRV1  VSS         rppd          w=0.5u  l=38u              $ 20 kohm
XRB1N D1N   DRV1  VSS         rppd          w=0.5u  l=38u              $ matches XRB1P

XDR0  BAND0 PD    G0    DRV0  VM    VDD   VSS   vco_band_driver
XDR1  BAND1 PD    G1    DRV1  VM    VDD   VSS   vco_band_driver

* ---- Bottom plates and wiring ----------------------------------------------
* capacitor bottom plates face the tank, about 0.008 fF/um2 to substrate
XPCV1 VCOP  VSS               cparasitic    c=5f
XPCV2 VCON  VSS               cparasitic    c=5f
XPCN1 VCON  VSS               cparasitic    c=3f
XPCN2 VCOP  VSS               cparasitic    c=3f
XPCB0 VCOP  VSS               cparasitic    c=0.5f
XPCB1 VCON  VSS               cparasitic    c=0.5f
XPCB2 VCOP  VSS               cparasitic    c=1f
XPCB3 VCON  VSS               cparasitic    c=1f
* tank straps across the core, about 100 um of top metal a side
XWTP  VCOP  VSS               cparasitic    c=8f
XWTN  VCON  VSS               cparasitic    c=8f
.ends vco

* ---- Band-switch driver ----------------------------------------------------
* G is BAND and not PD, from VDD. DRV follows VM through a transmission gate
* while G is low, and is at VSS while G or PD is high; in power-down VM is at
* VSS as well. The NMOS half pulls DRV back quickly when the falling tank
* drags the switch nodes below VSS at wake.
.subckt vco_band_driver BAND PD G DRV VM VDD VSS

* minimum logic, long PMOS for standby leakage
XIBP  BB    BAND  VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XIBN  BB    BAND  VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XGPA  GA    BB    VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XGPB  G     PD    GA    VDD   sg13_lv_pmos  w=1u    l=0.3u
XGNA  G     BB    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XGNB  G     PD    VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u
XGIP  GB    G     VDD   VDD   sg13_lv_pmos  w=1u    l=0.3u
XGIN  GB    G     VSS   VSS   sg13_lv_nmos  w=0.5u  l=0.13u

* output, loaded only by two rppd and the switch junctions
XTN   DRV   GB    VM    VSS   sg13_lv_nmos  w=2u    l=0.13u
XTP   DRV   G     VM    VM    sg13_lv_pmos  w=4u    l=0.13u            $ own well at VM
XDN   DRV   G     VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
XDPD  DRV   PD    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u
.ends vco_band_driver
