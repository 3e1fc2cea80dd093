* ============================================================================
* div2_full.spice   full-rate CML divide-by-two
* ============================================================================

* ---- clock-as-tail CML latch -----------------------------------------------
* D/DB are tracked while CKT is high and the cross pair holds while CKH is
* high. Each clock device is the only tail of its pair, so the stack is one
* load, one pair device and one clock device.
.subckt div2_full_latch D DB Q QB CKT CKH VDD VSS

* loads
XRP     VDD    Q      VSS           rppd          w=1u   l=6u            $ 1.6 kohm, DP/DN over 0.3 V at 250 mV input, ss_hot
XRN     VDD    QB     VSS           rppd          w=1u   l=6u            $ matches XRP

* track pair
XMTP    QB     D      TAILT  VSS    sg13_lv_nmos  w=4u   l=0.13u  ng=2   $ gm at the low overdrive of a 250 mV clock
XMTN    Q      DB     TAILT  VSS    sg13_lv_nmos  w=4u   l=0.13u  ng=2   $ matches XMTP

* hold pair
XMHP    QB     Q      TAILH  VSS    sg13_lv_nmos  w=4u   l=0.13u  ng=2   $ as the track pair, holds through the half period
XMHN    Q      QB     TAILH  VSS    sg13_lv_nmos  w=4u   l=0.13u  ng=2   $ matches XMHP

* clock tails
XMCT    TAILT  CKT    VSS    VSS    sg13_lv_nmos  w=10u  l=0.13u  ng=4   $ 0.73 mA per divider at 250 mV input, ss_hot
XMCH    TAILH  CKH    VSS    VSS    sg13_lv_nmos  w=10u  l=0.13u  ng=4   $ matches XMCT

.ends div2_full_latch

* ---- divider ----------------------------------------------------------------
.subckt div2_full CKP CKN VBC1 DP DN VDD VSS

* clock coupling
XCCP    CKP    CKGP                 cap_cmim      w=10u  l=10u           $ 150 fF, passes 0.8 of the tank swing to the gates
XCCN    CKN    CKGN                 cap_cmim      w=10u  l=10u           $ matches XCCP
XRBP    VBC1   CKGP   VSS           rhigh         w=1u   l=3u            $ 4.6 kohm, tau 0.9 ns at tt, 1.4 ns at ss_cold
XRBN    VBC1   CKGN   VSS           rhigh         w=1u   l=3u            $ matches XRBP

* master and slave
XMAS    SQB    SQ     DP     DN     CKGP   CKGN   VDD    VSS    div2_full_latch
XSLV    DP     DN     SQ     SQB    CKGN   CKGP   VDD    VSS    div2_full_latch

.ends div2_full
