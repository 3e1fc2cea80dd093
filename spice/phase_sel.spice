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

.subckt phase_sel_nor2 A B Y VDD VSS wn=0.4u wp=1.6u
XPA   Y     A     M     VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance, A is the late input
XPB   M     B     VDD   VDD   sg13_lv_pmos  w={wp}   l=0.13u   $ per instance
XNA   Y     A     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
XNB   Y     B     VSS   VSS   sg13_lv_nmos  w={wn}   l=0.13u   $ per instance
.ends phase_sel_nor2

* Symmetric NOR2 and NAND2: each series stack is split into two halves with
* the inputs in both orders, so either input sees the same internal node.
.subckt phase_sel_nor2s A B Y VDD VSS wn=0.4u wp=1.6u
XPA1  Y     A     M1    VDD   sg13_lv_pmos  w={wp/2}  l=0.13u  $ per instance, half stack
XPB1  M1    B     VDD   VDD   sg13_lv_pmos  w={wp/2}  l=0.13u  $ per instance, half stack
XPB2  Y     B     M2    VDD   sg13_lv_pmos  w={wp/2}  l=0.13u  $ per instance, half stack
XPA2  M2    A     VDD   VDD   sg13_lv_pmos  w={wp/2}  l=0.13u  $ per instance, half stack
XNA   Y     A     VSS   VSS   sg13_lv_nmos  w={wn}    l=0.13u  $ per instance
XNB   Y     B     VSS   VSS   sg13_lv_nmos  w={wn}    l=0.13u  $ per instance
.ends phase_sel_nor2s

.subckt phase_sel_nand2s A B Y VDD VSS wn=0.8u wp=0.8u
XPA   Y     A     VDD   VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XPB   Y     B     VDD   VDD   sg13_lv_pmos  w={wp}    l=0.13u  $ per instance
XNA1  Y     A     M1    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNB1  M1    B     VSS   VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNB2  Y     B     M2    VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
XNA2  M2    A     VSS   VSS   sg13_lv_nmos  w={wn/2}  l=0.13u  $ per instance, half stack
.ends phase_sel_nand2s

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

* ----------------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------------

* TSPC flip-flop taken on the rising edge of CK, Q = D. Z floats while CK is
* low, which is safe because every clock here runs at fin/4 whenever PD is
* low. RB low clears Q.
.subckt phase_sel_dffr D CK RB Q VDD VSS
XP1   A     D     VDD   VDD   sg13_lv_pmos  w=1.2u   l=0.13u   $ 50 ps setup for a falling D at ss_hot
XP2   X     CK    A     VDD   sg13_lv_pmos  w=1.2u   l=0.13u   $ matches XP1
XN1   X     D     VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u   $ setup for a rising D, matches XP1 and XP2
XP3   Y     CK    VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u   $ precharge during CK low
XN3   Y     CK    B     VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ clocked device on top keeps X from being pulled down
XN2   B     X     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ matches XN3
XP4   Z     Y     VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u   $ Z settles 90 ps after CK at ss_hot
XN4   Z     CK    C     VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ series pair, same speed as XP4
XN5   C     Y     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ matches XN4
XPR   Z     RB    VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u   $ reset while CK is held low
XQP   Q     Z     VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u   $ up to 14 um of gates in 50 ps at ss_hot
XQN   Q     Z     VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u   $ half the PMOS for equal edges
.ends phase_sel_dffr

* The same flip-flop with R high setting Q.
.subckt phase_sel_dffs D CK R Q VDD VSS
XP1   A     D     VDD   VDD   sg13_lv_pmos  w=1.2u   l=0.13u   $ 50 ps setup for a falling D at ss_hot
XP2   X     CK    A     VDD   sg13_lv_pmos  w=1.2u   l=0.13u   $ matches XP1
XN1   X     D     VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u   $ setup for a rising D, matches XP1 and XP2
XP3   Y     CK    VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u   $ precharge during CK low
XN3   Y     CK    B     VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ clocked device on top keeps X from being pulled down
XN2   B     X     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ matches XN3
XP4   Z     Y     VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u   $ Z settles 90 ps after CK at ss_hot
XN4   Z     CK    C     VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ series pair, same speed as XP4
XN5   C     Y     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ matches XN4
XNS   Z     R     VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u   $ set while CK is held low
XQP   Q     Z     VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u   $ up to 14 um of gates in 50 ps at ss_hot
XQN   Q     Z     VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u   $ half the PMOS for equal edges
.ends phase_sel_dffs

* ----------------------------------------------------------------------------
* CML-to-CMOS converter
* ----------------------------------------------------------------------------

* The input is AC-coupled and biased at VTRIP, the switching point of a
* replica of XI1, so XI1 slices the CML swing at its middle. OUT follows IN
* and is held low while PD is high.
.subckt phase_sel_conv IN VTRIP PD OUT VDD VSS
XCC   IN    G     cap_cmim      w=5u     l=5u      $ 38 fF, nine times the XI1 gate
XRB   VTRIP G     VSS   rhigh         w=0.5u   l=4u      $ about 12 kohm, tau 0.5 ns for a fast wake
XI1   G     A     VDD   VSS   phase_sel_inv  wn=1u  wp=2u       $ copied four times in the bias replica
XG2   A     PD    B     VDD   VSS   phase_sel_nor2  wn=0.6u  wp=2.4u   $ one inverter
XO1   B     BN    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u    $ taper
XO2   BN    OUT   VDD   VSS   phase_sel_inv  wn=2u  wp=4u        $ two NAND2, two AOI22, a clock pin and wire, 30 fF
.ends phase_sel_conv

* ----------------------------------------------------------------------------
* Phase selector
* ----------------------------------------------------------------------------

.subckt phase_sel I IB Q QB MC Q1 Q2 PD CK VDD VSS

* ---- power-down and converter bias -----------------------------------------
XPDB  PD    PDB   VDD   VSS   phase_sel_inv  wn=0.4u  wp=0.8u    $ four reset gates
* The replica is four converter inverters in parallel, so that VTRIP and the
* converter inputs settle within 8 ns of PD release even at ss_cold.
XSWT  VT    PD    VDD   VDD   sg13_lv_pmos  w=8u     l=0.13u  ng=2  $ wide, so the replica sees nearly VDD
XRPT  VTRIP VTRIP VT    VDD   sg13_lv_pmos  w=8u     l=0.13u  ng=4  $ four times the converter XI1
XRNT  VTRIP VTRIP VSS   VSS   sg13_lv_nmos  w=4u     l=0.13u  ng=4  $ four times the converter XI1
XPDT  VTRIP PD    VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u   $ takes every converter input to VSS in standby
XCT   VTRIP VSS   cap_cmim      w=4u     l=4u      $ 24 fF, the four coupled input currents cancel

* ---- converters ------------------------------------------------------------
* One identical converter on each CML node, so I and Q are loaded alike.
XCVI  I     VTRIP PD    CI    VDD   VSS   phase_sel_conv
XCVIB IB    VTRIP PD    CIB   VDD   VSS   phase_sel_conv
XCVQ  Q     VTRIP PD    CQ    VDD   VSS   phase_sel_conv
XCVQB QB    VTRIP PD    CQB   VDD   VSS   phase_sel_conv

* ---- 25 % phases -----------------------------------------------------------
* PN(k) is low during input period k of every four. Q lags I by one input
* period, so PN0 to PN3 follow in order, and the input that starts each
* phase is on the late pin.
XPN0  CI    CQB   PN0   VDD   VSS   phase_sel_nand2  wn=1.2u  wp=1.2u   $ one NOR2 input
XPN1  CQ    CI    PN1   VDD   VSS   phase_sel_nand2  wn=1.2u  wp=1.2u   $ one NOR2 input
XPN2  CIB   CQ    PN2   VDD   VSS   phase_sel_nand2  wn=1.2u  wp=1.2u   $ one NOR2 input
XPN3  CQB   CIB   PN3   VDD   VSS   phase_sel_nand2  wn=1.2u  wp=1.2u   $ one NOR2 input

* ---- step request ----------------------------------------------------------
* ADV is high during the CK period in which both TSPC stages are low, the
* last of each FPRE period. Only Q1 is timed, because Q2 and MC are steady
* whenever Q1 is low. XFAD takes ADV on CKA, the converter output that rises
* three input periods after the selected phase, far from either ADV edge.
* A step can give CKA an extra edge, but only where ADV is already low.
* ADVE steps the pointer on the next CKP edge. ADVQ may still be high at the
* early CKP edge of the shortened CK period, so STEPQ, set by the step
* itself, holds ADVE low there.
XQ2B  Q2    Q2B   VDD   VSS   phase_sel_inv  wn=0.3u  wp=0.6u    $ one gate load
XMCQ  MC    Q2B   MCQ   VDD   VSS   phase_sel_nand2  wn=0.6u  wp=0.6u   $ static between steps
XADV  Q1    MCQ   ADV   VDD   VSS   phase_sel_nor2  wn=0.6u  wp=2.4u   $ Q1 on the top PMOS, one flip-flop D
XAC01 CQB   D0    CI    D1    AC01  VDD   VSS   phase_sel_aoi22  wn=0.8u  wp=1.2u   $ one NAND2 input
XAC23 CQ    D2    CIB   D3    AC23  VDD   VSS   phase_sel_aoi22  wn=0.8u  wp=1.2u   $ one NAND2 input
XCKA  AC01  AC23  CKA   VDD   VSS   phase_sel_nand2  wn=1u  wp=1.2u     $ one flip-flop clock pin
XFAD  ADV   CKA   PDB   ADVQ  VDD   VSS   phase_sel_dffr
XFST  ADVE  CKP   PDB   STEPQ VDD   VSS   phase_sel_dffr
XSTB  STEPQ STEPB VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u    $ one NAND2 input
XADN  ADVQ  STEPB ADVB  VDD   VSS   phase_sel_nand2  wn=4u  wp=3u     $ six AOI22 inputs and an inverter, 24 fF
XADQ  ADVB  ADVE  VDD   VSS   phase_sel_inv  wn=2u  wp=4u        $ six AOI22 inputs and a flip-flop D, 18 fF

* ---- Gray phase pointer ----------------------------------------------------
* Each step goes to the phase that leads by one input period: G1 takes G0B
* and G0 takes G1, so 00 -> 10 -> 11 -> 01 -> 00 selects phases 0, 3, 2, 1.
* The AOI22 gives the inverse of the next bit, so each flip-flop holds GB.
* Every two-bit code is a phase, so the pointer has no illegal state.
XNX1  ADVE  G0B   ADVB  G1    G1N   VDD   VSS   phase_sel_aoi22  wn=0.8u  wp=1.6u   $ one flip-flop D
XNX0  ADVE  G1    ADVB  G0    G0N   VDD   VSS   phase_sel_aoi22  wn=0.8u  wp=1.6u   $ one flip-flop D
XFG1  G1N   CKP   PD    G1B   VDD   VSS   phase_sel_dffs
XFG0  G0N   CKP   PD    G0B   VDD   VSS   phase_sel_dffs
XG1   G1B   G1    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u   $ two NAND2 inputs and two AOI22 inputs
XG0   G0B   G0    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u   $ two NAND2 inputs and an AOI22 input

* ---- one-hot decode --------------------------------------------------------
XDC0  G1B   G0B   DB0   VDD   VSS   phase_sel_nand2  wn=0.8u  wp=0.8u   $ one inverter
XDC1  G1B   G0    DB1   VDD   VSS   phase_sel_nand2  wn=0.8u  wp=0.8u   $ one inverter
XDC2  G1    G0    DB2   VDD   VSS   phase_sel_nand2  wn=0.8u  wp=0.8u   $ one inverter
XDC3  G1    G0B   DB3   VDD   VSS   phase_sel_nand2  wn=0.8u  wp=0.8u   $ one inverter
XDI0  DB0   D0    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u    $ three AOI22 inputs
XDI1  DB1   D1    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u    $ three AOI22 inputs
XDI2  DB2   D2    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u    $ three AOI22 inputs
XDI3  DB3   D3    VDD   VSS   phase_sel_inv  wn=0.8u  wp=1.6u    $ three AOI22 inputs

* ---- target register -------------------------------------------------------
* The next selection is decoded a whole CK period ahead: T(k) takes D(k+1)
* when ADVE is high and D(k) otherwise, so nothing but one clock-to-output
* lies between CKP and the select flip-flops. The register is reloaded from
* the pointer on every CKP edge, so an upset in it lasts one period.
XTN0  ADVE  D1    ADVB  D0    TN0   VDD   VSS   phase_sel_aoi22  wn=1.2u  wp=1.6u   $ one flip-flop D
XTN1  ADVE  D2    ADVB  D1    TN1   VDD   VSS   phase_sel_aoi22  wn=1.2u  wp=1.6u   $ one flip-flop D
XTN2  ADVE  D3    ADVB  D2    TN2   VDD   VSS   phase_sel_aoi22  wn=1.2u  wp=1.6u   $ one flip-flop D
XTN3  ADVE  D0    ADVB  D3    TN3   VDD   VSS   phase_sel_aoi22  wn=1.2u  wp=1.6u   $ one flip-flop D
XFT0  TN0   CKP   PDB   TB0   VDD   VSS   phase_sel_dffr
XFT1  TN1   CKP   PD    TB1   VDD   VSS   phase_sel_dffs
XFT2  TN2   CKP   PD    TB2   VDD   VSS   phase_sel_dffs
XFT3  TN3   CKP   PD    TB3   VDD   VSS   phase_sel_dffs

* ---- pointer clock ---------------------------------------------------------
* CKP rises with the phase two input periods after the selected one, with
* the clock of the select flip-flop that a step clears. The target changes
* after that edge and before the next edge of either select flip-flop that a
* step changes, three input periods later, so both take the same target.
* CKP is built from the half-duty converter outputs, whose two-period pulse
* survives the load of seven clock pins. A step ends the pulse early at fast
* corners, after every flip-flop on it has taken its input.
XPC01 CIB   D0    CQB   D1    PCA   VDD   VSS   phase_sel_aoi22  wn=2.4u  wp=3.6u   $ one NAND2 input, 12 fF
XPC23 CI    D2    CQ    D3    PCB   VDD   VSS   phase_sel_aoi22  wn=2.4u  wp=3.6u   $ one NAND2 input, 12 fF
XPCK  PCA   PCB   CKP   VDD   VSS   phase_sel_nand2  wn=4u  wp=5u     $ seven flip-flop clock pins, 42 fF

* ---- select flip-flops -----------------------------------------------------
* Select k is taken when PN(k+2) starts, one input period into the three in
* which PN(k) is high, from the converter output that starts PN(k+2). Each
* flip-flop takes TB and gives SB, which drives the multiplexer directly.
XFS0  TB0   CIB   PDB   SB0   VDD   VSS   phase_sel_dffr
XFS1  TB1   CQB   PD    SB1   VDD   VSS   phase_sel_dffs
XFS2  TB2   CI    PD    SB2   VDD   VSS   phase_sel_dffs
XFS3  TB3   CQ    PD    SB3   VDD   VSS   phase_sel_dffs

* ---- multiplexer -----------------------------------------------------------
* Every phase reaches a rising CK through the same gates and pins, so the
* shortened CK period is three input periods whichever phase is left.
XMX0  PN0   SB0   X0    VDD   VSS   phase_sel_nor2  wn=0.8u  wp=3u     $ one NOR2 input
XMX1  PN1   SB1   X1    VDD   VSS   phase_sel_nor2  wn=0.8u  wp=3u     $ one NOR2 input
XMX2  PN2   SB2   X2    VDD   VSS   phase_sel_nor2  wn=0.8u  wp=3u     $ one NOR2 input
XMX3  PN3   SB3   X3    VDD   VSS   phase_sel_nor2  wn=0.8u  wp=3u     $ one NOR2 input
XMX01 X0    X1    Y01   VDD   VSS   phase_sel_nor2s  wn=1.6u  wp=4u    $ one NAND2 input
XMX23 X2    X3    Y23   VDD   VSS   phase_sel_nor2s  wn=1.6u  wp=4u    $ one NAND2 input
XMXO  Y01   Y23   CK    VDD   VSS   phase_sel_nand2s  wn=2.4u  wp=3u   $ TSPC clock pins and wire, 12 fF

* ---- estimated wire loads ---------------------------------------------------
* converter outputs: about 30 um each across the selector
Xw_ci   CI    VSS   cparasitic c=4f
Xw_cib  CIB   VSS   cparasitic c=4f
Xw_cq   CQ    VSS   cparasitic c=4f
Xw_cqb  CQB   VSS   cparasitic c=4f
* CKP reaches seven flip-flops, about 50 um
Xw_ckp  CKP   VSS   cparasitic c=6f
Xw_cka  CKA   VSS   cparasitic c=2f
* ADVE and ADVB reach six AOI22 gates, about 25 um each
Xw_adve ADVE  VSS   cparasitic c=3f
Xw_advb ADVB  VSS   cparasitic c=3f
.ends phase_sel
