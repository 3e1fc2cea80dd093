* ============================================================================
* phase_sel.spice   25 % phase selector with one-hot select ring
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt phase_sel_inv A Y VDD VSS SUB wn=0.4u wp=0.8u
XP    Y     A     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XN    Y     A     VSS   SUB   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_inv

.subckt phase_sel_nor2 A B Y VDD VSS SUB wn=0.4u wp=1.6u
XPA   Y     A     M     VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance, A is the late input
XPB   M     B     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA   Y     A     VSS   SUB   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB   Y     B     VSS   SUB   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_nor2

* A starts the phase and sits next to the output, so the stack below it is
* already discharged when it rises.
.subckt phase_sel_nand3 A B C Y VDD VSS SUB wn=1.2u wp=0.8u
XPA   Y     A     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB   Y     B     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPC   Y     C     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA   Y     A     M1    SUB   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB   M1    B     M2    SUB   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNC   M2    C     VSS   SUB   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_nand3

.subckt phase_sel_nand4s A B C D Y VP VDD VSS SUB wn=2u wp=1.5u
XPA   Y     A     VP    VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPB   Y     B     VP    VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPC   Y     C     VP    VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPD   Y     D     VP    VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XNA1  Y     A     M1    SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNB1  M1    B     M2    SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNC1  M2    C     M3    SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XND1  M3    D     VSS   SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XND2  Y     D     N1    SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNC2  N1    C     N2    SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNB2  N2    B     N3    SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNA2  N3    A     VSS   SUB   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
.ends phase_sel_nand4s

* ----------------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------------

* Each flip-flop is an input stage, which gives X = not D while CK is low,
* and the TSPC back end below. The reset device on Z sits in phase_sel.

* Back end taken on the rising edge of CK: Z = not D and Q = D. Z floats
* while CK is low, which is safe because every clock here runs at fin/4
* whenever PD is low.
.subckt phase_sel_tspc X CK Z Q VDD VSS SUB wy=1.2u wz=1.2u wq=1.2u wqn=0.6u
XP3   Y     CK    VDD   VDD   sg13_lv_pmos  w={wy}      l=0.13u   $ per instance, precharges Y within one input period
XN3   Y     CK    B     SUB   sg13_lv_nmos  w={wy}      l=0.13u   $ clocked device on top keeps X from being pulled down
XN2   B     X     VSS   SUB   sg13_lv_nmos  w={wy}      l=0.13u   $ matches XN3
XP4   Z     Y     VDD   VDD   sg13_lv_pmos  w={wz*5/3}  l=0.13u   $ as fast as XN4 and XN5
XN4   Z     CK    C     SUB   sg13_lv_nmos  w={wz}      l=0.13u   $ per instance
XN5   C     Y     VSS   SUB   sg13_lv_nmos  w={wz}      l=0.13u   $ matches XN4
XQP   Q     Z     VDD   VDD   sg13_lv_pmos  w={wq}      l=0.13u   $ per instance
XQN   Q     Z     VSS   SUB   sg13_lv_nmos  w={wqn}     l=0.13u   $ per instance
Xw_y  Y     SUB   cparasitic c=2f
Xw_z  Z     SUB   cparasitic c=2f
.ends phase_sel_tspc

* Second output stage for the ring wiring: R = D and RB = not D.
.subckt phase_sel_drive Z R RB VDD VSS SUB
XRP   R     Z     VDD   VDD   sg13_lv_pmos  w=1u        l=0.13u   $ two ring inputs, an inverter and 6 fF
XRN   R     Z     VSS   SUB   sg13_lv_nmos  w=0.5u      l=0.13u   $ half the PMOS
XBP   RB    R     VDD   VDD   sg13_lv_pmos  w=1u        l=0.13u   $ up to five ring inputs and 6 fF
XBN   RB    R     VSS   SUB   sg13_lv_nmos  w=0.5u      l=0.13u   $ half the PMOS
.ends phase_sel_drive

* Ring gates. Each is the input stage of one select flip-flop. S(k) is set
* by a step into it (T(k)) and otherwise holds, unless it steps out (T(k-1))
* or a lower-numbered select is set. The PMOS network is the dual, behind
* the clocked device.

* S0 = T0 + T3B (S0 + S1B S2B S3B), set when the ring is empty. The empty
* term waits for T3 to clear, so a step out of S0 passes three PMOS.
.subckt phase_sel_ring0 CK T0 T3B R0 RB1 RB2 RB3 X VDD VSS SUB
XPK   X     CK    A     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ step out through three in series
XPT   A     T0    B     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XPH   B     T3B   VDD   VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XP0   B     R0    C     VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group, static
XPE1  C     RB1   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group, static
XPE2  C     RB2   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group, static
XPE3  C     RB3   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group, static
XNT   X     T0    VSS   SUB   sg13_lv_nmos  w=0.8u   l=0.13u   $ step into S0, timed
XNH   X     T3B   N1    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN0   N1    R0    VSS   SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XNE1  N1    RB1   N2    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ empty leg, static
XNE2  N2    RB2   N3    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ empty leg, static
XNE3  N3    RB3   VSS   SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ empty leg, static
.ends phase_sel_ring0

* S1 = T1 + T0B S1 S0B
.subckt phase_sel_ring1 CK T1 T0B R1 RB0 X VDD VSS SUB
XPK   X     CK    A     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ step out through three in series
XPT   A     T1    B     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XPH   B     T0B   VDD   VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XP1   B     R1    VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XP0   B     RB0   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XNT   X     T1    VSS   SUB   sg13_lv_nmos  w=0.8u   l=0.13u   $ step into S1, timed
XNH   X     T0B   N1    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN1   N1    R1    N2    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN0   N2    RB0   VSS   SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
.ends phase_sel_ring1

* S2 = T2 + T1B S2 S0B S1B
.subckt phase_sel_ring2 CK T2 T1B R2 RB0 RB1 X VDD VSS SUB
XPK   X     CK    A     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ step out through three in series
XPT   A     T2    B     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XPH   B     T1B   VDD   VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XP2   B     R2    VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XP0   B     RB0   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XP1   B     RB1   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XNT   X     T2    VSS   SUB   sg13_lv_nmos  w=0.8u   l=0.13u   $ step into S2, timed
XNH   X     T1B   N1    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN2   N1    R2    N2    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN0   N2    RB0   N3    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN1   N3    RB1   VSS   SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
.ends phase_sel_ring2

* S3 = T3 + T2B S3 S0B S1B S2B
.subckt phase_sel_ring3 CK T3 T2B R3 RB0 RB1 RB2 X VDD VSS SUB
XPK   X     CK    A     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ step out through three in series
XPT   A     T3    B     VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XPH   B     T2B   VDD   VDD   sg13_lv_pmos  w=1.6u   l=0.13u   $ matches XPK
XP3   B     R3    VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XP0   B     RB0   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XP1   B     RB1   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XP2   B     RB2   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u   $ hold group
XNT   X     T3    VSS   SUB   sg13_lv_nmos  w=0.8u   l=0.13u   $ step into S3, timed
XNH   X     T2B   N1    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN3   N1    R3    N2    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN0   N2    RB0   N3    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN1   N3    RB1   N4    SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
XN2   N4    RB2   VSS   SUB   sg13_lv_nmos  w=0.4u   l=0.13u   $ hold leg, static
.ends phase_sel_ring3

* Input stage X = not (A and B and C) of the ADV and step flip-flops. A
* comes last and sits next to X.
.subckt phase_sel_and3 CK A B C X VDD VSS SUB
XPK   X     CK    P1    VDD   sg13_lv_pmos  w=0.5u   l=0.13u   $ per instance
XPA   P1    A     VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u   $ per instance
XPB   P1    B     VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u   $ per instance
XPC   P1    C     VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u   $ per instance
XNA   X     A     N1    SUB   sg13_lv_nmos  w=0.6u   l=0.13u   $ per instance
XNB   N1    B     N2    SUB   sg13_lv_nmos  w=0.6u   l=0.13u   $ per instance
XNC   N2    C     VSS   SUB   sg13_lv_nmos  w=0.6u   l=0.13u   $ per instance
.ends phase_sel_and3

* ----------------------------------------------------------------------------
* CML-to-CMOS converter
* ----------------------------------------------------------------------------

* The input is AC-coupled and biased at VTRIP, the switching point of a
* replica of XI1, so XI1 slices the CML swing at its middle. OUT follows IN
* and is held low while PD is high.
.subckt phase_sel_conv IN VTRIP PD OUT OUTS VDD VSS SUB
XCC   IN    G     cap_cmim      w=5u     l=5u      $ 38 fF, about five times the XI1 gate
XRB   VTRIP G     SUB   rhigh         w=0.5u   l=4u      $ about 12 kohm, tau 0.6 ns for a fast wake
XI1   G     A     VDD   VSS   SUB   phase_sel_inv  wn=2u  wp=4u       $ offset to the replica moves the phase edges, copied four times there
XG2   A     PD    B     VDD   VSS   SUB   phase_sel_nor2  wn=0.6u  wp=2.4u   $ one inverter
XO1   B     BN    VDD   VSS   SUB   phase_sel_inv  wn=1.2u  wp=2.4u    $ taper into both drivers
XO2   BN    OUT   VDD   VSS   SUB   phase_sel_inv  wn=2.4u  wp=4.8u   $ two NAND3 inputs and 3 fF, 50 ps edges at ss_hot
XO3   BN    OUTS  VDD   VSS   SUB   phase_sel_inv  wn=2u    wp=4u      $ three flip-flop clocks and 5 fF
.ends phase_sel_conv

* ----------------------------------------------------------------------------
* Phase selector
* ----------------------------------------------------------------------------

.subckt phase_sel I IB Q QB MC Q1B Q2B PD CK VDD VSS

* ---- selector ground switch --------------------------------------------------
* Every NMOS source of the selector sits on VSSW, behind the footer, while its
* NMOS bulks stay on VSS. The devices of this group and the CK stage are on
* VDD and VSS, so they keep working with the footer off.
XFIP  FG    PD    VDD   VDD   sg13_lv_pmos  w=0.8u   l=0.13u         $ weak, spreads the footer turn-on to hold the wake inrush
XFIN  FG    PD    VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u         $ turns the footer off at once
XFT   VSSW  FG    VSS   VSS   sg13_lv_nmos  w=40u    l=0.13u  ng=20  $ 1.06 mA at ss_hot in 26 mV, 0.3 uA off at ff_hot
XCD   VDD   VSSW  cap_cmim      w=36.5u  l=36.5u   $ 2.0 pF, holds the peak drop near the mean at fin/4

* PDR is PD or PD delayed. It rises with PD and falls about 3 ns after it at
* ss_hot, once VSSW is down, so the ring leaves reset from a full supply.
XRD   PD    PDD   VSS   rhigh         w=0.5u   l=4u      $ about 11 kohm, as long as the row allows
XCR   PDD   VSS   cap_cmim      w=10u    l=10u     $ 150 fF, 1.6 ns with XRD
XRP1  RP    PD    VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u         $ stacked with XRP2, off in standby
XRP2  PDRB  PDD   RP    VDD   sg13_lv_pmos  w=0.5u   l=0.13u         $ stacked with XRP1, off in standby
XRN1  PDRB  PD    VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u   $ off in standby, so narrow
XRN2  PDRB  PDD   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u   $ off in standby, so narrow
XROP  PDR   PDRB  VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u         $ reset wiring and four converter gates
XRON  PDR   PDRB  VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u         $ off in standby, so narrow

* CK is held low for the TSPC stages, whose reset assumes a low clock. Its
* NAND4 sits on VSS, because on VSSW its NMOS stack would carry VSSW down to
* the clamp. The header cuts the 0.11 uA that its PMOS leak into the clamp.
XCKC  CK    PDR   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u         $ only holds CK against leakage
XCKH  VCK   PDR   VDD   VDD   sg13_lv_pmos  w=24u    l=0.13u  ng=12  $ eight times an input PMOS

* ---- power-down and converter bias -----------------------------------------
XPDB  PDR   PDB   VDD   VSSW  VSS   phase_sel_inv  wn=0.4u  wp=0.8u    $ eleven reset devices, not timed
* The replica is four converter inverters in parallel, so that VTRIP and the
* converter inputs settle within 8 ns of PD release even at ss_cold.
XSWT  VT    PD    VDD   VDD   sg13_lv_pmos  w=16u    l=0.13u  ng=4  $ wide, so the replica sees nearly VDD
XRPT  VTRIP VTRIP VT    VDD   sg13_lv_pmos  w=16u    l=0.13u  ng=8  $ four times the converter XI1
XRNT  VTRIP VTRIP VSSW  VSS   sg13_lv_nmos  w=8u     l=0.13u  ng=8  $ four times the converter XI1
XPDT  VTRIP PD    VSSW  VSS   sg13_lv_nmos  w=1u     l=0.13u   $ takes every converter input to VSSW in standby
XCT   VTRIP VSS   cap_cmim      w=4u     l=4u      $ 24 fF, the four coupled input currents cancel

* ---- converters ------------------------------------------------------------
* Converter k rises at input period k of every four and is high for two.
XCVI  I     VTRIP PDR   CI    CIS   VDD   VSSW  VSS   phase_sel_conv
XCVQ  Q     VTRIP PDR   CQ    CQS   VDD   VSSW  VSS   phase_sel_conv
XCVIB IB    VTRIP PDR   CIB   CIBS  VDD   VSSW  VSS   phase_sel_conv
XCVQB QB    VTRIP PDR   CQB   CQBS  VDD   VSSW  VSS   phase_sel_conv

* ---- multiplexer -----------------------------------------------------------
* Phase k is the overlap of converter k and converter k-1, and the output
* that starts it is on pin A. XB(k) is low during phase k while S(k) is set.
* A phase lasts 179 ps at 5.6 GHz, too short for CK to reach the rail at
* ss_cold through two gates of equal edges. The NAND3 pull-down and the NAND4
* pull-up, which start CK, are therefore wide, and the narrower paths that end
* it stretch CK to 1.3 to 1.8 input periods. A longer CK leaves the first TSPC
* stage too little low time in the period that a step shortens.
XMX0  CI    CQB   S0    XB0   VDD   VSSW  VSS   phase_sel_nand3  wn=3u    wp=1.2u   $ fast fall, a NAND4 input and 2 fF
XMX1  CQ    CI    S1    XB1   VDD   VSSW  VSS   phase_sel_nand3  wn=3u    wp=1.2u   $ fast fall, a NAND4 input and 2 fF
XMX2  CIB   CQ    S2    XB2   VDD   VSSW  VSS   phase_sel_nand3  wn=3u    wp=1.2u   $ fast fall, a NAND4 input and 2 fF
XMX3  CQB   CIB   S3    XB3   VDD   VSSW  VSS   phase_sel_nand3  wn=3u    wp=1.2u   $ fast fall, a NAND4 input and 2 fF
* The NMOS stack is split into two halves in opposite order, so CK charges
* the same internal nodes whichever input falls.
XMXO  XB0   XB1   XB2   XB3   CK    VCK   VDD   VSS   VSS   phase_sel_nand4s  wn=2.4u  wp=3u   $ fast rise into the TSPC clock pins and 6 fF

* ---- select ring -----------------------------------------------------------
* S(k) is taken on converter k-2, two input periods before phase k starts.
XRG0  CIBS  T0    T3B   R0    RB1   RB2   RB3   X0    VDD   VSSW  VSS   phase_sel_ring0
XRG1  CQBS  T1    T0B   R1    RB0   X1    VDD   VSSW  VSS   phase_sel_ring1
XRG2  CIS   T2    T1B   R2    RB0   RB1   X2    VDD   VSSW  VSS   phase_sel_ring2
XRG3  CQS   T3    T2B   R3    RB0   RB1   RB2   X3    VDD   VSSW  VSS   phase_sel_ring3
XFS0  X0    CIBS  Z0    S0    VDD   VSSW  VSS   phase_sel_tspc  wy=1.6u  wz=1.6u  wqn=1u   $ a select clears within two input periods
XFS1  X1    CQBS  Z1    S1    VDD   VSSW  VSS   phase_sel_tspc  wy=1.6u  wz=1.6u  wqn=1u   $ a select clears within two input periods
XFS2  X2    CIS   Z2    S2    VDD   VSSW  VSS   phase_sel_tspc  wy=1.6u  wz=1.6u  wqn=1u   $ a select clears within two input periods
XFS3  X3    CQS   Z3    S3    VDD   VSSW  VSS   phase_sel_tspc  wy=1.6u  wz=1.6u  wqn=1u   $ a select clears within two input periods
XDR0  Z0    R0    RB0   VDD   VSSW  VSS   phase_sel_drive
XDR1  Z1    R1    RB1   VDD   VSSW  VSS   phase_sel_drive
XDR2  Z2    R2    RB2   VDD   VSSW  VSS   phase_sel_drive
XDR3  Z3    R3    RB3   VDD   VSSW  VSS   phase_sel_drive
* PDR sets S0 and clears the others while every clock is held low.
XZS0  Z0    PDR   VSSW  VSS   sg13_lv_nmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZC1  Z1    PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZC2  Z2    PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZC3  Z3    PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage

* ---- step request ----------------------------------------------------------
* ADV(j) is high in the first CK period of each FPRE period while phase j+1
* is selected and MC is high. It takes the state of the last CK period
* (Q1 and Q2 low) on converter j+1, which starts phase j+1 and so the CK
* period itself, because the TSPC outputs of the first period settle too
* late. Q1 alone changes before that edge, one full CK period earlier. A
* clock from the converters keeps these flip-flops off CK.
XAV0  CQS   Q1B   Q2B   MC    XV0   VDD   VSSW  VSS   phase_sel_and3
XAV1  CIBS  Q1B   Q2B   MC    XV1   VDD   VSSW  VSS   phase_sel_and3
XAV2  CQBS  Q1B   Q2B   MC    XV2   VDD   VSSW  VSS   phase_sel_and3
XAV3  CIS   Q1B   Q2B   MC    XV3   VDD   VSSW  VSS   phase_sel_and3
XFV0  XV0   CQS   ZV0   ADV0  VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wz=0.8u  wq=0.8u   $ one step input, three input periods ahead
XFV1  XV1   CIBS  ZV1   ADV1  VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wz=0.8u  wq=0.8u   $ one step input, three input periods ahead
XFV2  XV2   CQBS  ZV2   ADV2  VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wz=0.8u  wq=0.8u   $ one step input, three input periods ahead
XFV3  XV3   CIS   ZV3   ADV3  VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wz=0.8u  wq=0.8u   $ one step input, three input periods ahead
XZV0  ZV0   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZV1  ZV1   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZV2  ZV2   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZV3  ZV3   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage

* ---- step flip-flops ---------------------------------------------------------
* T(j) steps the selection from phase j+1 to phase j. It is taken on
* converter j, one input period before phase j+1 starts, while S(j+1) is
* set and S(j+2) clear, so S(j) takes it two input periods later and S(j+1)
* clears on the edge after. It is reloaded on every edge, and ADV(j) has
* fallen by the next one, which ends the step. The step shortens the second
* CK period, so the CK edge that starts each FPRE period follows a whole
* CK period; after a short one the first TSPC stage is up to 180 ps slower.
XST0  CIS   ADV0  R1    RB2   XT0   VDD   VSSW  VSS   phase_sel_and3
XST1  CQS   ADV1  R2    RB3   XT1   VDD   VSSW  VSS   phase_sel_and3
XST2  CIBS  ADV2  R3    RB0   XT2   VDD   VSSW  VSS   phase_sel_and3
XST3  CQBS  ADV3  R0    RB1   XT3   VDD   VSSW  VSS   phase_sel_and3
XFT0  XT0   CIS   ZT0   T0    VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wq=2u   $ a ring input and an inverter
XFT1  XT1   CQS   ZT1   T1    VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wq=2u   $ a ring input and an inverter
XFT2  XT2   CIBS  ZT2   T2    VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wq=2u   $ a ring input and an inverter
XFT3  XT3   CQBS  ZT3   T3    VDD   VSSW  VSS   phase_sel_tspc  wy=0.8u  wq=2u   $ a ring input and an inverter
XTB0  T0    T0B   VDD   VSSW  VSS   phase_sel_inv  wn=0.8u  wp=1.6u   $ one hold leg, three input periods to the clock
XTB1  T1    T1B   VDD   VSSW  VSS   phase_sel_inv  wn=0.8u  wp=1.6u   $ one hold leg, three input periods to the clock
XTB2  T2    T2B   VDD   VSSW  VSS   phase_sel_inv  wn=0.8u  wp=1.6u   $ one hold leg, three input periods to the clock
XTB3  T3    T3B   VDD   VSSW  VSS   phase_sel_inv  wn=0.8u  wp=1.6u   $ one hold leg, three input periods to the clock
XZT0  ZT0   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZT1  ZT1   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZT2  ZT2   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage
XZT3  ZT3   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ only holds Z against leakage

* ---- floorplan wire loads ---------------------------------------------------
* Dense floorplan, five rows of 5.8 um on shared rails, 48 um wide (1390 um2).
*
*   row   tiles, left to right
*   5     XPDB, XAV0 to XAV3, XFV0 to XFV3, their reset devices, the ground switch
*   4     select tile 2 (XRG2, XFS2, XDR2), XST2 and XFT2, select tile 3, XST3 and XFT3
*   3     select tile 0, XST0 and XFT0, select tile 1, XST1 and XFT1
*   2     converter drivers of I and Q, XMX0 to XMX3, XMXO, converter drivers of IB and QB
*   1     input capacitors, XRB, XI1 and XG2 of each converter, the replica
*
* The MIM decoupling of VSSW lies over the select tiles.
*
* Net lengths at 0.2 fF/um with drops:
*
*   net                    um    fF
*   CI, CQ, CIB, CQB       15    3     two NAND3s in the same row
*   CIS, CQS, CIBS, CQBS   25    5     a select tile, a step and an ADV flip-flop, one to three rows up
*   XB0 to XB3             10    2
*   CK                     10    2     to the selector edge
*   S0 to S3               15    3     one or two rows down to the NAND3
*   R0 to R3, RB0 to RB3   30    6     ring tiles and step flip-flops in rows 3 and 4
*   T0 to T3               15    3     two neighbouring ring tiles
*   T0B to T3B             10    2     the next ring tile
*   ADV0 to ADV3           10    2     the step flip-flop beside it
*   Q1B, Q2B, MC           30    6     all four ADV flip-flops
*   PD, PDR, PDB           40    8     every reset device and converter
*   X, Y, Z of each flip-flop     2     inner nets, as drawn on this machine
Xw_ci   CI    VSS   cparasitic c=3f
Xw_cq   CQ    VSS   cparasitic c=3f
Xw_cib  CIB   VSS   cparasitic c=3f
Xw_cqb  CQB   VSS   cparasitic c=3f
Xw_cis  CIS   VSS   cparasitic c=5f
Xw_cqs  CQS   VSS   cparasitic c=5f
Xw_cibs CIBS  VSS   cparasitic c=5f
Xw_cqbs CQBS  VSS   cparasitic c=5f
Xw_xb0  XB0   VSS   cparasitic c=2f
Xw_xb1  XB1   VSS   cparasitic c=2f
Xw_xb2  XB2   VSS   cparasitic c=2f
Xw_xb3  XB3   VSS   cparasitic c=2f
Xw_ck   CK    VSS   cparasitic c=2f
Xw_s0   S0    VSS   cparasitic c=3f
Xw_s1   S1    VSS   cparasitic c=3f
Xw_s2   S2    VSS   cparasitic c=3f
Xw_s3   S3    VSS   cparasitic c=3f
Xw_r0   R0    VSS   cparasitic c=6f
Xw_r1   R1    VSS   cparasitic c=6f
Xw_r2   R2    VSS   cparasitic c=6f
Xw_r3   R3    VSS   cparasitic c=6f
Xw_rb0  RB0   VSS   cparasitic c=6f
Xw_rb1  RB1   VSS   cparasitic c=6f
Xw_rb2  RB2   VSS   cparasitic c=6f
Xw_rb3  RB3   VSS   cparasitic c=6f
Xw_t0   T0    VSS   cparasitic c=3f
Xw_t1   T1    VSS   cparasitic c=3f
Xw_t2   T2    VSS   cparasitic c=3f
Xw_t3   T3    VSS   cparasitic c=3f
Xw_t0b  T0B   VSS   cparasitic c=2f
Xw_t1b  T1B   VSS   cparasitic c=2f
Xw_t2b  T2B   VSS   cparasitic c=2f
Xw_t3b  T3B   VSS   cparasitic c=2f
Xw_adv0 ADV0  VSS   cparasitic c=2f
Xw_adv1 ADV1  VSS   cparasitic c=2f
Xw_adv2 ADV2  VSS   cparasitic c=2f
Xw_adv3 ADV3  VSS   cparasitic c=2f
Xw_mc   MC    VSS   cparasitic c=6f
Xw_q1b  Q1B   VSS   cparasitic c=6f
Xw_q2b  Q2B   VSS   cparasitic c=6f
Xw_pd   PD    VSS   cparasitic c=8f
Xw_pdr  PDR   VSS   cparasitic c=8f
Xw_pdb  PDB   VSS   cparasitic c=8f
Xw_x0   X0    VSS   cparasitic c=2f
Xw_x1   X1    VSS   cparasitic c=2f
Xw_x2   X2    VSS   cparasitic c=2f
Xw_x3   X3    VSS   cparasitic c=2f
Xw_xt0  XT0   VSS   cparasitic c=2f
Xw_xt1  XT1   VSS   cparasitic c=2f
Xw_xt2  XT2   VSS   cparasitic c=2f
Xw_xt3  XT3   VSS   cparasitic c=2f
Xw_xv0  XV0   VSS   cparasitic c=2f
Xw_xv1  XV1   VSS   cparasitic c=2f
Xw_xv2  XV2   VSS   cparasitic c=2f
Xw_xv3  XV3   VSS   cparasitic c=2f
.ends phase_sel
