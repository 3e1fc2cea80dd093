Alnair standby current with PD high
* ============================================================================
* standby.sp   analog blocks held in power-down
* ============================================================================

.include spice/prescaler.spice
.include spice/alnair.spice

* ---- supply and inputs ------------------------------------------------------
VDD   vdd 0 {vdd}
* IREF is removed by the chip while PD is high
RIREF vdd iref_pin 1e9
VPD   pd_src 0 {vdd}
XBPD  pd pd_src vdd 0 sg13g2_buf_2
VB0   band0_src 0 {vdd*(band==1 || band==3)}
VB1   band1_src 0 {vdd*(band>=2)}
XBB0  band0 band0_src vdd 0 sg13g2_buf_2
XBB1  band1 band1_src vdd 0 sg13g2_buf_2
* the loop filter may rest at the top of its range
VCT   vctrl_src 0 1.0
RCT   vctrl_src vctrl 1k
VMC   mc_src 0 0
XBMC  mc mc_src vdd 0 sg13g2_buf_2

* ---- macro, supplied apart from the bench buffers ---------------------------
VDDM  vdd vdd_macro 0
XDUT  iref_pin pd vctrl band0 band1 mc fpre vdd_macro 0 alnair
XBCK  fpre_buf fpre vdd 0 sg13g2_buf_4
CCK   fpre_buf 0 20f

.save i(vddm)
.tran 100p 200n

.control
run
meas tran i_macro avg i(vddm) from=100n to=200n
let i_standby_ua = i_macro * 1e6
print i_standby_ua
.endc

.end
