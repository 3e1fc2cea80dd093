* ============================================================================
* phase_sel.spice   25 % phase selector with Gray phase pointer
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt phase_sel_inv A Y VDD VSS wn=0.4u wp=0.8u
XP    Y     A     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XN    Y     A     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_inv

.subckt phase_sel_nand2 A B Y VDD VSS wn=0.8u wp=0.8u
XPA   Y     A     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB   Y     B     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA   Y     A     M     VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance, A is the late input
XNB   M     B     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_nand2

* A starts the phase and sits next to the output, so the stack below it is
* already discharged when it rises.
.subckt phase_sel_nand3 A B C Y VDD VSS wn=1.2u wp=0.8u
XPA   Y     A     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB   Y     B     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPC   Y     C     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA   Y     A     M1    VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB   M1    B     M2    VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNC   M2    C     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_nand3

.subckt phase_sel_nand4s A B C D Y VDD VSS wn=2u wp=1.5u
XPA   Y     A     VDD   VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPB   Y     B     VDD   VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPC   Y     C     VDD   VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPD   Y     D     VDD   VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XNA1  Y     A     M1    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNB1  M1    B     M2    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNC1  M2    C     M3    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XND1  M3    D     VSS   VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XND2  Y     D     N1    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNC2  N1    C     N2    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNB2  N2    B     N3    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNA2  N3    A     VSS   VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
.ends phase_sel_nand4s

.subckt phase_sel_nor2 A B Y VDD VSS wn=0.4u wp=1.6u
XPA   Y     A     M     VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance, A is the late input
XPB   M     B     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA   Y     A     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB   Y     B     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_nor2

.subckt phase_sel_aoi22 A1 A2 B1 B2 Y VDD VSS wn=0.8u wp=1.6u
XPA1  M     A1    VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPA2  M     A2    VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB1  Y     B1    M     VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB2  Y     B2    M     VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA1  Y     A1    NA    VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNA2  NA    A2    VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB1  Y     B1    NB    VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB2  NB    B2    VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_aoi22

* Y = not((A1 or A2) and (B1 or B2))
.subckt phase_sel_oai22 A1 A2 B1 B2 Y VDD VSS wn=0.8u wp=1.6u
XPA1  Y     A1    PA    VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPA2  PA    A2    VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB1  Y     B1    PB    VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XPB2  PB    B2    VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA1  Y     A1    M     VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNA2  Y     A2    M     VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB1  M     B1    VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB2  M     B2    VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_oai22

* ----------------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------------

* TSPC flip-flop taken on the rising edge of CK, Q = D. Z floats while CK is
* low, which is safe because every clock here runs at fin/4 whenever PD is
* low. RB low clears Q.
.subckt phase_sel_dffr D CK RB Q VDD VSS wd=2u wz=1.2u wqp=2u wqn=1u
XP1   A     D     VDD   VDD   sg13_lv_pmos  w={wd}   l=0.13u   $ per instance, sets the setup for a falling D
XP2   X     CK    A     VDD   sg13_lv_pmos  w={wd}   l=0.13u   $ matches XP1
XN1   X     D     VSS   VSS   sg13_lv_nmos  w=0.8u   l=0.13u   $ setup for a rising D, matches XP1 and XP2
XP3   Y     CK    VDD   VDD   sg13_lv_pmos  w=1.2u   l=0.13u   $ precharges Y within one input period of CK low
XN3   Y     CK    B     VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ clocked device on top keeps X from being pulled down
XN2   B     X     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ matches XN3
XP4   Z     Y     VDD   VDD   sg13_lv_pmos  w={wz*5/3}  l=0.13u   $ per instance, as fast as XN4 and XN5
XN4   Z     CK    C     VSS   sg13_lv_nmos  w={wz}   l=0.13u   $ per instance
XN5   C     Y     VSS   VSS   sg13_lv_nmos  w={wz}   l=0.13u   $ matches XN4
XPR   Z     RB    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ reset while CK is held low
XQP   Q     Z     VDD   VDD   sg13_lv_pmos  w={wqp}  l=0.13u   $ per instance
XQN   Q     Z     VSS   VSS   sg13_lv_nmos  w={wqn}  l=0.13u   $ per instance
.ends phase_sel_dffr

* The same flip-flop with R high setting Q.
.subckt phase_sel_dffs D CK R Q VDD VSS wd=2u wz=1.2u wqp=2u wqn=1u
XP1   A     D     VDD   VDD   sg13_lv_pmos  w={wd}   l=0.13u   $ per instance, sets the setup for a falling D
XP2   X     CK    A     VDD   sg13_lv_pmos  w={wd}   l=0.13u   $ matches XP1
XN1   X     D     VSS   VSS   sg13_lv_nmos  w=0.8u   l=0.13u   $ setup for a rising D, matches XP1 and XP2
XP3   Y     CK    VDD   VDD   sg13_lv_pmos  w=1.2u   l=0.13u   $ precharges Y within one input period of CK low
XN3   Y     CK    B     VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ clocked device on top keeps X from being pulled down
XN2   B     X     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ matches XN3
XP4   Z     Y     VDD   VDD   sg13_lv_pmos  w={wz*5/3}  l=0.13u   $ per instance, as fast as XN4 and XN5
XN4   Z     CK    C     VSS   sg13_lv_nmos  w={wz}   l=0.13u   $ per instance
XN5   C     Y     VSS   VSS   sg13_lv_nmos  w={wz}   l=0.13u   $ matches XN4
XNS   Z     R     VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u   $ set while CK is held low
XQP   Q     Z     VDD   VDD   sg13_lv_pmos  w={wqp}  l=0.13u   $ per instance
XQN   Q     Z     VSS   VSS   sg13_lv_nmos  w={wqn}  l=0.13u   $ per instance
.ends phase_sel_dffs

* ----------------------------------------------------------------------------
* CML-to-CMOS converter
* ----------------------------------------------------------------------------

* The input is AC-coupled and biased at VTRIP, the switching point of a
* replica of XI1, so XI1 slices the CML swing at its middle. OUT follows IN
* and is held low while PD is high.
.subckt phase_sel_conv IN VTRIP PD OUT OUTS VDD VSS
XCC   IN    G     cap_cmim      w=5u     l=5u      $ 38 fF, nine times the XI1 gate
XRB   VTRIP G     VSS   rhigh         w=0.5u   l=4u      $ about 12 kohm, tau 0.5 ns for a fast wake
XI1   G     A     VDD   VSS   phase_sel_inv  wn=1u  wp=2u       $ copied four times in the bias replica
XG2   A     PD    B     VDD   VSS   phase_sel_nor2  wn=0.6u  wp=2.4u   $ one inverter
XO1   B     BN    VDD   VSS   phase_sel_inv  wn=1.6u  wp=3.2u    $ taper into both drivers
XO2   BN    OUT   VDD   VSS   phase_sel_inv  wn=3u  wp=6u        $ two NAND3 inputs and 4 fF of wire, 50 ps edges at ss_hot
XO3   BN    OUTS  VDD   VSS   phase_sel_inv  wn=3u  wp=6u        $ two AOI22 inputs, a clock pin and 10 fF of wire
.ends phase_sel_conv

* ----------------------------------------------------------------------------
* Phase selector
* ----------------------------------------------------------------------------

.subckt phase_sel I IB Q QB MC Q1B Q2B PD CK VDD VSS

* ---- power-down and converter bias -----------------------------------------
XPDB  PD    PDB   VDD   VSS   phase_sel_inv  wn=0.6u  wp=1.2u    $ eight reset gates
* The replica is four converter inverters in parallel, so that VTRIP and the
* converter inputs settle within 8 ns of PD release even at ss_cold.
XSWT  VT    PD    VDD   VDD   sg13_lv_pmos  w=8u     l=0.13u  ng=2  $ wide, so the replica sees nearly VDD
XRPT  VTRIP VTRIP VT    VDD   sg13_lv_pmos  w=8u     l=0.13u  ng=4  $ four times the converter XI1
XRNT  VTRIP VTRIP VSS   VSS   sg13_lv_nmos  w=4u     l=0.13u  ng=4  $ four times the converter XI1
XPDT  VTRIP PD    VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u   $ takes every converter input to VSS in standby
XCT   VTRIP VSS   cap_cmim      w=4u     l=4u      $ 24 fF, the four coupled input currents cancel

* ---- converters ------------------------------------------------------------
* One identical converter on each CML node, so I and Q are loaded alike.
XCVI  I     VTRIP PD    CI    CIS   VDD   VSS   phase_sel_conv
XCVIB IB    VTRIP PD    CIB   CIBS  VDD   VSS   phase_sel_conv
XCVQ  Q     VTRIP PD    CQ    CQS   VDD   VSS   phase_sel_conv
XCVQB QB    VTRIP PD    CQB   CQBS  VDD   VSS   phase_sel_conv

* ---- multiplexer -----------------------------------------------------------
* Phase k is input period k of every four, the overlap of two converter
* outputs. Q lags I by one input period, so the phases follow in order, and
* the output that starts each phase is on pin A. XB(k) is low during phase k
* while S(k) is high. Every phase reaches a rising CK through one NAND3 and
* one parallel PMOS, so the shortened CK period is three input periods
* whichever phase is left.
XMX0  CI    CQB   S0    XB0   VDD   VSS   phase_sel_nand3  wn=2u    wp=0.8u   $ one NAND4 input, 3 fF of wire
XMX1  CQ    CI    S1    XB1   VDD   VSS   phase_sel_nand3  wn=2u    wp=0.8u   $ one NAND4 input, 3 fF of wire
XMX2  CIB   CQ    S2    XB2   VDD   VSS   phase_sel_nand3  wn=2u    wp=0.8u   $ one NAND4 input, 3 fF of wire
XMX3  CQB   CIB   S3    XB3   VDD   VSS   phase_sel_nand3  wn=2u    wp=0.8u   $ one NAND4 input, 3 fF of wire
* The NMOS stack is split into two halves in opposite order, so CK charges
* the same internal nodes whichever input falls.
XMXO  XB0   XB1   XB2   XB3   CK    VDD   VSS   phase_sel_nand4s  wn=2.4u  wp=2u   $ TSPC clock pins and 6 fF of wire

* ---- pointer clocks --------------------------------------------------------
* CKT rises two input periods after the phase that the pointer names, and
* CKA one input period later, from the half-duty converter outputs. A step
* moves both to outputs that are low or rising by the time the decode has
* changed, so neither can glitch.
XTC01 CIBS  D0    CQBS  D1    TCA   VDD   VSS   phase_sel_aoi22  wn=2.4u  wp=3.6u   $ one NAND2 input
XTC23 CIS   D2    CQS   D3    TCB   VDD   VSS   phase_sel_aoi22  wn=2.4u  wp=3.6u   $ one NAND2 input
XTCK  TCA   TCB   CKT0  VDD   VSS   phase_sel_nand2  wn=2u  wp=3u     $ one inverter
* The buffer puts CKT 70 ps later, where the target register has its setup
* from the step request and the select flip-flops theirs from the target.
XTB1  CKT0  CKTB  VDD   VSS   phase_sel_inv  wn=2u  wp=4u        $ one inverter
XTB2  CKTB  CKT   VDD   VSS   phase_sel_inv  wn=5u  wp=10u       $ seven flip-flop clock pins and wire, 45 fF
XAC01 CQBS  D0    CIS   D1    ACA   VDD   VSS   phase_sel_aoi22  wn=2.4u  wp=3u   $ one NAND2 input
XAC23 CQS   D2    CIBS  D3    ACB   VDD   VSS   phase_sel_aoi22  wn=2.4u  wp=3u   $ one NAND2 input
XACK  ACA   ACB   CKA   VDD   VSS   phase_sel_nand2  wn=3u  wp=4u     $ two flip-flop clock pins and wire, 14 fF

* ---- step request ----------------------------------------------------------
* ADV is high during the CK period in which both TSPC stages are low, the
* last of each FPRE period, when MC is high. Only Q1B is timed, because Q2B
* and MC are steady whenever it is high. XFAD and XFAN take ADV and its
* inverse on CKA, three input periods after the selected phase, so ADVB and
* ADVE are each one gate from a flip-flop. The pointer and the target
* register step on the next CKT edge. ADVQ is still high at the early CKT edge
* of the shortened CK period, so STEPQ, set by the step itself, holds ADVE
* low there.
XADV  Q1B   Q2B   MC    ADVN  VDD   VSS   phase_sel_nand3  wn=1.6u  wp=0.8u   $ a flip-flop D and an inverter
XADI  ADVN  ADV   VDD   VSS   phase_sel_inv  wn=1u  wp=2u        $ one flip-flop D
XFAD  ADV   CKA   PDB   ADVQ  VDD   VSS   phase_sel_dffr  wd=1.2u  wz=2u  wqp=3u  wqn=1u   $ takes a rising D, drives a NAND2 pair fast
XFAN  ADVN  CKA   PD    ADVQN VDD   VSS   phase_sel_dffs  wz=2u  wqp=2u  wqn=3u   $ pulls two NOR2 inputs down fast
XFST  ADVEP CKT   PDB   STEPQ VDD   VSS   phase_sel_dffr
XSTB  STEPQ STEPB VDD   VSS   phase_sel_inv  wn=0.6u  wp=1.2u    $ one NAND2 input
XADN  ADVQ  STEPB ADVB  VDD   VSS   phase_sel_nand2  wn=3u  wp=3u     $ four OAI22 inputs and wire, 25 fF
XADE  ADVQN STEPQ ADVE  VDD   VSS   phase_sel_nor2   wn=1.5u  wp=6u   $ four OAI22 inputs and wire, 26 fF
* The pointer takes its own copies, so the target path carries less load.
XAPN  ADVQ  STEPB ADVBP VDD   VSS   phase_sel_nand2  wn=2u  wp=2u     $ two AOI22 inputs and wire, 15 fF
XAPE  ADVQN STEPQ ADVEP VDD   VSS   phase_sel_nor2   wn=1u  wp=4u     $ two AOI22 inputs, a flip-flop D and wire, 18 fF

* ---- Gray phase pointer ----------------------------------------------------
* Each step goes to the phase that leads by one input period: G1 takes G0B
* and G0 takes G1, so 00 -> 10 -> 11 -> 01 -> 00 selects phases 0, 3, 2, 1.
* The AOI22 gives the inverse of the next bit, so each flip-flop holds GB.
* Every two-bit code is a phase, so the pointer has no illegal state.
XNX1  ADVEP G0B   ADVBP G1    G1N   VDD   VSS   phase_sel_aoi22  wn=2u    wp=3u     $ falling D in time for its flip-flop
XNX0  ADVEP G1    ADVBP G0    G0N   VDD   VSS   phase_sel_aoi22  wn=2u    wp=3u     $ falling D in time for its flip-flop
XFG1  G1N   CKT   PD    G1B   VDD   VSS   phase_sel_dffs  wd=3u   $ falling D in time for CKT
XFG0  G0N   CKT   PD    G0B   VDD   VSS   phase_sel_dffs  wd=3u   $ falling D in time for CKT
XG1   G1B   G1    VDD   VSS   phase_sel_inv  wn=1.2u  wp=2.4u   $ two NAND2 inputs and an AOI22 input
XG0   G0B   G0    VDD   VSS   phase_sel_inv  wn=1.2u  wp=2.4u   $ two NAND2 inputs and an AOI22 input

* ---- one-hot decode --------------------------------------------------------
XDC0  G1B   G0B   DB0   VDD   VSS   phase_sel_nand2  wn=1.6u  wp=1.6u   $ two OAI22 inputs and an inverter
XDC1  G1B   G0    DB1   VDD   VSS   phase_sel_nand2  wn=1.6u  wp=1.6u   $ two OAI22 inputs and an inverter
XDC2  G1    G0    DB2   VDD   VSS   phase_sel_nand2  wn=1.6u  wp=1.6u   $ two OAI22 inputs and an inverter
XDC3  G1    G0B   DB3   VDD   VSS   phase_sel_nand2  wn=1.6u  wp=1.6u   $ two OAI22 inputs and an inverter
XDI0  DB0   D0    VDD   VSS   phase_sel_inv  wn=1u  wp=2u        $ two AOI22 inputs
XDI1  DB1   D1    VDD   VSS   phase_sel_inv  wn=1u  wp=2u        $ two AOI22 inputs
XDI2  DB2   D2    VDD   VSS   phase_sel_inv  wn=1u  wp=2u        $ two AOI22 inputs
XDI3  DB3   D3    VDD   VSS   phase_sel_inv  wn=1u  wp=2u        $ two AOI22 inputs

* ---- target register -------------------------------------------------------
* The next selection is decoded a whole CK period ahead: T(k) takes D(k+1)
* when ADVE is high and D(k) otherwise, built from the inverted decode in one
* OAI22, so nothing but one clock-to-output lies between CKT and the select
* flip-flops. The register is reloaded from the pointer on every CKT edge,
* so an upset in it lasts one period.
XTN0  ADVB  DB1   ADVE  DB0   TN0   VDD   VSS   phase_sel_oai22  wn=2u  wp=2.5u   $ one flip-flop D
XTN1  ADVB  DB2   ADVE  DB1   TN1   VDD   VSS   phase_sel_oai22  wn=2u  wp=2.5u   $ one flip-flop D
XTN2  ADVB  DB3   ADVE  DB2   TN2   VDD   VSS   phase_sel_oai22  wn=2u  wp=2.5u   $ one flip-flop D
XTN3  ADVB  DB0   ADVE  DB3   TN3   VDD   VSS   phase_sel_oai22  wn=2u  wp=2.5u   $ one flip-flop D
XFT0  TN0   CKT   PD    T0    VDD   VSS   phase_sel_dffs  wd=3u  wz=2u   $ falling D in time for CKT, T settles ahead of its select clock
XFT1  TN1   CKT   PDB   T1    VDD   VSS   phase_sel_dffr  wd=3u  wz=2u   $ falling D in time for CKT, T settles ahead of its select clock
XFT2  TN2   CKT   PDB   T2    VDD   VSS   phase_sel_dffr  wd=3u  wz=2u   $ falling D in time for CKT, T settles ahead of its select clock
XFT3  TN3   CKT   PDB   T3    VDD   VSS   phase_sel_dffr  wd=3u  wz=2u   $ falling D in time for CKT, T settles ahead of its select clock

* ---- select flip-flops -----------------------------------------------------
* Select k is taken two input periods before phase k starts, from the
* converter output that rises then, and drives the multiplexer directly.
XFS0  T0    CIBS  PD    S0    VDD   VSS   phase_sel_dffs  wd=1.2u   $ light load on the target bit
XFS1  T1    CQBS  PDB   S1    VDD   VSS   phase_sel_dffr  wd=1.2u   $ light load on the target bit
XFS2  T2    CIS   PDB   S2    VDD   VSS   phase_sel_dffr  wd=1.2u   $ light load on the target bit
XFS3  T3    CQS   PDB   S3    VDD   VSS   phase_sel_dffr  wd=1.2u   $ light load on the target bit

* ---- floorplan wire loads ---------------------------------------------------
* Track length with drops at 0.2 fF/um, from the selector floorplan in the
* datasheet. The multiplexer sits beside the converters, and the second
* converter outputs cross the fast tile.
Xw_ci   CI    VSS   cparasitic c=4f
Xw_cib  CIB   VSS   cparasitic c=4f
Xw_cq   CQ    VSS   cparasitic c=4f
Xw_cqb  CQB   VSS   cparasitic c=4f
Xw_cis  CIS   VSS   cparasitic c=10f
Xw_cibs CIBS  VSS   cparasitic c=10f
Xw_cqs  CQS   VSS   cparasitic c=10f
Xw_cqbs CQBS  VSS   cparasitic c=10f
Xw_xb0  XB0   VSS   cparasitic c=3f
Xw_xb1  XB1   VSS   cparasitic c=3f
Xw_xb2  XB2   VSS   cparasitic c=3f
Xw_xb3  XB3   VSS   cparasitic c=3f
Xw_s0   S0    VSS   cparasitic c=3f
Xw_s1   S1    VSS   cparasitic c=3f
Xw_s2   S2    VSS   cparasitic c=3f
Xw_s3   S3    VSS   cparasitic c=3f
Xw_ck   CK    VSS   cparasitic c=2f
Xw_tca  TCA   VSS   cparasitic c=2f
Xw_tcb  TCB   VSS   cparasitic c=2f
Xw_ckt  CKT   VSS   cparasitic c=12f
Xw_ckt0 CKT0  VSS   cparasitic c=1f
Xw_cktb CKTB  VSS   cparasitic c=1f
Xw_aca  ACA   VSS   cparasitic c=2f
Xw_acb  ACB   VSS   cparasitic c=2f
Xw_cka  CKA   VSS   cparasitic c=4f
Xw_advn ADVN  VSS   cparasitic c=1f
Xw_adv  ADV   VSS   cparasitic c=2f
Xw_advq ADVQ  VSS   cparasitic c=3f
Xw_advqn ADVQN VSS  cparasitic c=3f
Xw_stepq STEPQ VSS  cparasitic c=2f
Xw_advb ADVB  VSS   cparasitic c=6f
Xw_adve ADVE  VSS   cparasitic c=6f
Xw_advbp ADVBP VSS  cparasitic c=4f
Xw_advep ADVEP VSS  cparasitic c=4f
Xw_g1n  G1N   VSS   cparasitic c=2f
Xw_g0n  G0N   VSS   cparasitic c=2f
Xw_g1b  G1B   VSS   cparasitic c=5f
Xw_g0b  G0B   VSS   cparasitic c=5f
Xw_g1   G1    VSS   cparasitic c=5f
Xw_g0   G0    VSS   cparasitic c=5f
Xw_db0  DB0   VSS   cparasitic c=4f
Xw_db1  DB1   VSS   cparasitic c=4f
Xw_db2  DB2   VSS   cparasitic c=4f
Xw_db3  DB3   VSS   cparasitic c=4f
Xw_d0   D0    VSS   cparasitic c=4f
Xw_d1   D1    VSS   cparasitic c=4f
Xw_d2   D2    VSS   cparasitic c=4f
Xw_d3   D3    VSS   cparasitic c=4f
Xw_tn0  TN0   VSS   cparasitic c=2f
Xw_tn1  TN1   VSS   cparasitic c=2f
Xw_tn2  TN2   VSS   cparasitic c=2f
Xw_tn3  TN3   VSS   cparasitic c=2f
Xw_t0   T0    VSS   cparasitic c=4f
Xw_t1   T1    VSS   cparasitic c=4f
Xw_t2   T2    VSS   cparasitic c=4f
Xw_t3   T3    VSS   cparasitic c=4f
.ends phase_sel
