* ============================================================================
* ind_lumped.spice   differential tank inductor, lumped model
* ============================================================================

* ---- Series model ----------------------------------------------------------
* R gives Q = 12 at 5.25 GHz and 27 C; tc1 follows the top metal, so Q
* falls to about 8.4 at 125 C and 4.95 GHz.
.subckt ind_lumped P N
R1   P   A   r=2.199   tc1=0.0035                 $ half of 4.398 ohm
L1   A   B   1.6n                                 $ differential inductance
R2   B   N   r=2.199   tc1=0.0035                 $ half of 4.398 ohm

* ---- Terminal capacitance --------------------------------------------------
* Spiral and feed-line capacitance to substrate, about 20 fF a side.
XCP  P   0   cparasitic  c=20f
XCN  N   0   cparasitic  c=20f
.ends ind_lumped
