Alnair active power at 5.25 GHz, divide by 16
* ============================================================================
* power.sp   macro supply power with MC low
* ============================================================================

.include spice/prescaler.spice
.include spice/alnair.spice

* band 1 puts the macro at 5.25 GHz near 0.44 V at tt
.param band=1 vctrl=0.44

* ---- supply and inputs ------------------------------------------------------
VDD   vdd 0 {vdd}
IREF  vdd iref_pin pwl(0 0 2n 0 4n {iref})
RIREF vdd iref_pin 1e9
VPD   pd_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
XBPD  pd pd_src vdd 0 sg13g2_buf_2
VB0   band0_src 0 {vdd*(band==1 || band==3)}
VB1   band1_src 0 {vdd*(band>=2)}
XBB0  band0 band0_src vdd 0 sg13g2_buf_2
XBB1  band1 band1_src vdd 0 sg13g2_buf_2
VCT   vctrl_src 0 {vctrl}
RCT   vctrl_src vctrl 1k
VMC   mc_src 0 0
XBMC  mc mc_src vdd 0 sg13g2_buf_2

* ---- macro, supplied apart from the bench buffers ---------------------------
VDDM  vdd vdd_macro 0
XDUT  iref_pin pd vctrl band0 band1 mc fpre vdd_macro 0 alnair
XBCK  fpre_buf fpre vdd 0 sg13g2_buf_4
CCK   fpre_buf 0 20f

.save i(vddm) v(xdut.vcop) v(xdut.vcon) v(fpre) v(vdd)
* default reltol, as in the macro bench, to keep the run short
.option reltol=1e-3
.tran 5p 80n

.control
run
let vtank = v(xdut.vcop) - v(xdut.vcon)
meas tran t_first when vtank=0 rise=100
meas tran t_last  when vtank=0 rise=300
let vco_ghz = 200 / (t_last - t_first) * 1e-9
print vco_ghz
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran fpre_first when v(fpre)=$&half rise=2
meas tran fpre_last  when v(fpre)=$&half rise=7
let fpre_ratio = (fpre_last - fpre_first) / (t_last - t_first) * 40
print fpre_ratio
meas tran i_macro avg i(vddm) from=40n to=80n
let p_active_mw = i_macro * supply * 1000
print p_active_mw
.endc

.end
