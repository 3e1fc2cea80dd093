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

.ends prescaler
