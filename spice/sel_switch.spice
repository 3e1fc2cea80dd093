* ============================================================================
* sel_switch.spice   switched selector supply and its reset release
* ============================================================================

* VSW feeds every gate of phase_sel and collapses while PD is high. PDR
* holds the selector in reset until VSW is up, and CK is clamped low for the
* TSPC stages while the selector is unpowered.
.subckt sel_switch PD CK PDR VDD VSW VSS

* ---- header and its gate driver -------------------------------------------
XGI   PDI   PD    VDD   VDD   sg13_lv_pmos  w=1u     l=0.13u  $ keeps the PD pin load small
XGIN  PDI   PD    VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u  $ half the PMOS
XGP   HG    PDI   VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u  $ header off within 1 ns of PD high
XGN   HG    PDI   VSS   VSS   sg13_lv_nmos  w=6u     l=0.13u  $ 1.8 pF of header gate in about 1 ns, limits the inrush
XHDR  VSW   HG    VDD   VDD   sg13_lv_pmos  w=400u   l=0.35u  ng=40  $ 34 mV at 1.7 mA at ss_hot, 0.8 uA off at ff_hot
XPDW  VSW   PD    VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u  $ holds VSW at VSS in standby, so no selector node floats
XDC1  VSS   VSW   VSS   VSS   sg13_lv_nmos  w=10u    l=4u     $ 0.5 pF, no leakage with VSW down
XDC2  VSS   VSW   VSS   VSS   sg13_lv_nmos  w=10u    l=4u     $ 0.5 pF
XDC3  VSS   VSW   VSS   VSS   sg13_lv_nmos  w=10u    l=4u     $ 0.5 pF
XDC4  VSS   VSW   VSS   VSS   sg13_lv_nmos  w=10u    l=4u     $ 0.5 pF

* ---- reset release ---------------------------------------------------------
* The release follows the header gate, so the reset holds until VSW is up.
XRP   PDN   HG    VDD   VDD   sg13_lv_pmos  w=0.3u   l=1u     $ slow rise, about 1 ns after HG falls
XRN   PDN   HG    VSS   VSS   sg13_lv_nmos  w=0.6u   l=0.13u  $ quick reset on PD high
XRIP  PDR   PDN   VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u  $ reset pins and the replica switch, 35 fF
XRIN  PDR   PDN   VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u  $ half the PMOS

* ---- clock clamp -----------------------------------------------------------
XCKC  CK    HG    VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u  $ holds CK against the leakage of the unpowered NAND4
.ends sel_switch
