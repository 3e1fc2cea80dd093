* ============================================================================
* prescaler.spice   15/16 prescaler core on imbalanced phase switching
* ============================================================================

.subckt prescaler INP INN MC PD VBC1 VBC2 FPRE VDDD VDDS VDDT VSS

* ---- dividers and selector --------------------------------------------------
* The dividers, the selector and the TSPC stages have their own supply pins,
* joined at the macro, so the standby bench reads each share apart.
XFULL   INP  INN  VBC1 DP   DN   VDDD VSS                          div2_full
XQUAD   DP   DN   VBC2 I    IB   Q    QB   VDDD VSS                div2_quad
XSEL    I    IB   Q    QB   MC   Q1B  Q2B  PD   CK   VDDS VSS      phase_sel
XTSPC1  CK   PD   Q1   Q1B  VDDT VSS                               tspc_div2
XTSPC2  Q1   PD   FPRE Q2B  VDDT VSS                               tspc_div2

* ---- floorplan wire loads ---------------------------------------------------
* Track length with drops at 0.2 fF/um, from the core floorplan in the
* datasheet. DP/DN and the four phases run 30 um between neighbouring cells.
Xw_dp   DP   VSS  cparasitic c=6f
Xw_dn   DN   VSS  cparasitic c=6f
Xw_i    I    VSS  cparasitic c=6f
Xw_ib   IB   VSS  cparasitic c=6f
Xw_q    Q    VSS  cparasitic c=6f
Xw_qb   QB   VSS  cparasitic c=6f
* CK to the first TSPC stage, Q1 to the second
Xw_ck   CK   VSS  cparasitic c=4f
Xw_q1   Q1   VSS  cparasitic c=3f
* Q1B and Q2B return 40 um to the step request in the selector, FPRE runs
* 20 um to the core edge
Xw_q1b  Q1B  VSS  cparasitic c=8f
Xw_q2b  Q2B  VSS  cparasitic c=8f
Xw_fpre FPRE VSS  cparasitic c=4f

.ends prescaler
