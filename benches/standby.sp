Alnair standby current with PD high
* ============================================================================
* standby.sp   analog blocks held in power-down
* ============================================================================

.include spice/prescaler.spice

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

* ---- macro, each block on its own supply -----------------------------------
* The blocks are connected as in the analog top, with the wire loads of the
* top left out because they carry no standby current.
VDDB  vdd vdd_bias 0
VDDV  vdd vdd_vco  0
VDDD  vdd vdd_div  0
VDDS  vdd vdd_sel  0
VDDT  vdd vdd_tspc 0
XBIAS iref_pin pd vbn vbv vbc1 vbc2 vm vdd_bias 0                   bias
XVCO  vcop vcon vctrl band0 band1 pd vbn vbv vm vdd_vco 0           vco
XIND  vcop vcon                                                     ind_lumped
XCORE vcop vcon mc pd vbc1 vbc2 fpre vdd_div vdd_sel vdd_tspc 0     prescaler
XBCK  fpre_buf fpre vdd 0 sg13g2_buf_4
CCK   fpre_buf 0 20f

.save i(vddb) i(vddv) i(vddd) i(vdds) i(vddt)
.tran 100p 200n

.control
run
meas tran i_bias avg i(vddb) from=100n to=200n
meas tran i_vco  avg i(vddv) from=100n to=200n
meas tran i_div  avg i(vddd) from=100n to=200n
meas tran i_sel  avg i(vdds) from=100n to=200n
meas tran i_tspc avg i(vddt) from=100n to=200n
let i_bias_ua     = i_bias * 1e6
let i_vco_ua      = i_vco * 1e6
let i_dividers_ua = i_div * 1e6
let i_selector_ua = i_sel * 1e6
let i_tspc_ua     = i_tspc * 1e6
let i_standby_ua  = i_bias_ua + i_vco_ua + i_dividers_ua + i_selector_ua + i_tspc_ua
print i_standby_ua i_bias_ua i_vco_ua i_dividers_ua i_selector_ua i_tspc_ua
.endc

.end
