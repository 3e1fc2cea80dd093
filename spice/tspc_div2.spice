* ============================================================================
* tspc_div2.spice   TSPC divide-by-two with power-down reset
* ============================================================================

* Z toggles on the rising edge of CK and floats while CK is low, so the
* output inverters keep every outside load off it.
.subckt tspc_div2 CK PD Q QB VDD VSS

* ---- input latch -----------------------------------------------------------
XP1   A     Z     VDD   VDD   sg13_lv_pmos  w=1u     l=0.13u   $ X rises within the CK low time left by a step
XP2   X     CK    A     VDD   sg13_lv_pmos  w=1u     l=0.13u   $ matches XP1
XN1   X     Z     VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u   $ small load on Z, discharges X while CK is high

* ---- precharge stage -------------------------------------------------------
XP3   Y     CK    VDD   VDD   sg13_lv_pmos  w=1u     l=0.13u   $ precharges Y within the same low time
* Keep the clocked device on top: B is already low when CK rises, so the
* falling drain cannot pull the floating X down through the gate of XN2.
XN3   Y     CK    B     VSS   sg13_lv_nmos  w=2u     l=0.13u   $ drops Y early in the CK pulse
XN2   B     X     VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u   $ matches XN3

* ---- output stage ----------------------------------------------------------
XP4   Z     Y     VDD   VDD   sg13_lv_pmos  w=3u     l=0.13u   $ Z to the rail before CK falls and Y precharges
XN4   Z     CK    C     VSS   sg13_lv_nmos  w=1.5u   l=0.13u   $ series pair, same speed as XP4
XN5   C     Y     VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.13u   $ matches XN4

* ---- reset -----------------------------------------------------------------
* CK is held low while PD is high, so the pull-down never fights XP4.
XNR   Z     PD    VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u   $ only has to hold Z against leakage

* ---- output buffers --------------------------------------------------------
XPB1  QB    Z     VDD   VDD   sg13_lv_pmos  w=2.4u   l=0.13u   $ QB drives 8 fF of wire to the step request
XNB1  QB    Z     VSS   VSS   sg13_lv_nmos  w=1.2u   l=0.13u   $ half the PMOS for equal edges
XPB2  Q     QB    VDD   VDD   sg13_lv_pmos  w=3u     l=0.13u   $ drives 20 fF and a buffer in 40 ps at ss_hot
XNB2  Q     QB    VSS   VSS   sg13_lv_nmos  w=1.5u     l=0.13u   $ half the PMOS for equal edges
.ends tspc_div2
