* ============================================================================
* prescaler.spice   15/16 prescaler core on imbalanced phase switching
* ============================================================================

.subckt prescaler INP INN MC PD VBC1 VBC2 FPRE VDD VSS

* ---- dividers and selector --------------------------------------------------
XFULL   INP  INN  VBC1 DP   DN   VDD  VSS                          div2_full
XQUAD   DP   DN   VBC2 I    IB   Q    QB   VDD  VSS                div2_quad
XSEL    I    IB   Q    QB   MC   Q1   FPRE PD   CK   VDD  VSS      phase_sel
XTSPC1  CK   PD   Q1   Q1B  VDD  VSS                               tspc_div2
XTSPC2  Q1   PD   FPRE Q2B  VDD  VSS                               tspc_div2

* ---- estimated wire loads ---------------------------------------------------
* DP/DN: about 30 um of minimum-width metal from div2_full to the coupling
* capacitors of div2_quad, 0.12 fF/um plus vias
Xw_dp   DP   VSS  cparasitic c=4f
Xw_dn   DN   VSS  cparasitic c=4f
* I, IB, Q, QB: about 40 um from div2_quad to the converters, which sit in
* one row
Xw_i    I    VSS  cparasitic c=5f
Xw_ib   IB   VSS  cparasitic c=5f
Xw_q    Q    VSS  cparasitic c=5f
Xw_qb   QB   VSS  cparasitic c=5f
* CK: about 40 um from the multiplexer to the first TSPC stage
Xw_ck   CK   VSS  cparasitic c=5f
* Q1: about 25 um to the second TSPC stage and the step decode
Xw_q1   Q1   VSS  cparasitic c=3f

.ends prescaler
