* ============================================================================
* div2_quad.spice   quadrature CML divide-by-two
* ============================================================================

* ---- clock-as-tail CML latch -----------------------------------------------
.subckt div2_quad_latch D DB Q QB CKT CKH VDD VSS

* loads
XRP     VDD    Q      VSS           rppd          w=1u   l=10u           $ 2.6 kohm, loop gain above one with bcs rppd at ss, 125 C
XRN     VDD    QB     VSS           rppd          w=1u   l=10u           $ matches XRP

* track pair
XMTP    QB     D      TAILT  VSS    sg13_lv_nmos  w=3u   l=0.13u  ng=2   $ gm at the low overdrive of a 300 mV clock
XMTN    Q      DB     TAILT  VSS    sg13_lv_nmos  w=3u   l=0.13u  ng=2   $ matches XMTP

* hold pair
XMHP    QB     Q      TAILH  VSS    sg13_lv_nmos  w=3u   l=0.13u  ng=2   $ as the track pair, holds through the half period
XMHN    Q      QB     TAILH  VSS    sg13_lv_nmos  w=3u   l=0.13u  ng=2   $ matches XMHP

* clock tails
XMCT    TAILT  CKT    VSS    VSS    sg13_lv_nmos  w=6u   l=0.13u  ng=2   $ 0.5 mA per divider at ss_hot
XMCH    TAILH  CKH    VSS    VSS    sg13_lv_nmos  w=6u   l=0.13u  ng=2   $ matches XMCT

.ends div2_quad_latch

* ---- divider ----------------------------------------------------------------
.subckt div2_quad CKP CKN VBC2 I IB Q QB VDD VSS

* clock coupling
XCCP    CKP    CKGP                 cap_cmim      w=8u   l=8u            $ 96 fF, passes 0.8 of the DP/DN swing to the gates
XCCN    CKN    CKGN                 cap_cmim      w=8u   l=8u            $ matches XCCP
XRBP    VBC2   CKGP   VSS           rhigh         w=1u   l=4u            $ 6 kohm, tau 0.75 ns at tt, 1.2 ns at ss_cold
XRBN    VBC2   CKGN   VSS           rhigh         w=1u   l=4u            $ matches XRBP

* master and slave
* Both latches see the same loads, so I and Q keep their quarter-period spacing.
XMAS    QB     Q      I      IB     CKGP   CKGN   VDD    VSS    div2_quad_latch
XSLV    I      IB     Q      QB     CKGN   CKGP   VDD    VSS    div2_quad_latch

* wire loads
* About 20 um of minimum metal between mirrored latches, 0.15 fF/um with vias
XWI     I      VSS                  cparasitic    c=3f
XWIB    IB     VSS                  cparasitic    c=3f
XWQ     Q      VSS                  cparasitic    c=3f
XWQB    QB     VSS                  cparasitic    c=3f
* About 12 um from each coupling capacitor to both latches' clock gates
XWCP    CKGP   VSS                  cparasitic    c=2f
XWCN    CKGN   VSS                  cparasitic    c=2f

.ends div2_quad
