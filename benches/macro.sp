Alnair whole macro with the counters in d_cosim
* ============================================================================
* macro.sp   whole macro, P = 4, S = 3, wake from PD release
* ============================================================================

.include spice/prescaler.spice
.include spice/alnair.spice

.param band=2 vctrl=0.6
* The macro starts from its powered-down operating point, so PD is released
* early; a longer lead adds only idle time steps.
.param t_release=2n t_iref=10n t_stop=132n

* ---- supply and reference ---------------------------------------------------
VDD   vdd 0 {vdd}
* IREF is held off during PD and returns as late as the pin allows:
* within 10 % of its value 10 ns after PD release
IREF  vdd iref_pin pwl(0 0 {t_iref} 0 {t_iref+2n} {iref})
RIREF vdd iref_pin 1e9

* ---- control inputs through kit buffers -------------------------------------
VPD   pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0)
XBPD  pd pd_src vdd 0 sg13g2_buf_2
VB0   band0_src 0 {vdd*(band==1 || band==3)}
VB1   band1_src 0 {vdd*(band>=2)}
XBB0  band0 band0_src vdd 0 sg13g2_buf_2
XBB1  band1 band1_src vdd 0 sg13g2_buf_2
* loop filter output: 1 kohm source impedance
VCT   vctrl_src 0 {vctrl}
RCT   vctrl_src vctrl 1k

* ---- macro ------------------------------------------------------------------
XDUT  iref_pin pd vctrl band0 band1 mc fpre vdd 0 alnair

* ---- counter clock and MC path ----------------------------------------------
XBCK  fpre_buf fpre vdd 0 sg13g2_buf_4
CCK   fpre_buf 0 20f
XBMC  mc mc_logic vdd 0 sg13g2_buf_2

.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=60p t_fall=60p)
* clock-to-MC delay of the counters on the slow Liberty
.model mc_delay   d_buffer(rise_delay=1.2n fall_delay=1.2n input_load=1f)
* the co-simulation itself adds no delay: mc_delay stands for the counters
.model counter_logic d_cosim simulation="$ROOT/build/cosim/counters_cosim.so" delay=10p

VHI   hi 0 {vdd}
VLO   lo 0 0
* the first node of a d_cosim vector is its most significant bit
ACIN  [lo lo hi hi  lo lo lo lo lo hi lo lo  pd_src fpre_buf]
+     [s3 s2 s1 s0  p7 p6 p5 p4 p3 p2 p1 p0  d_pd d_fpre] to_digital
ACNT  [s3 s2 s1 s0 p7 p6 p5 p4 p3 p2 p1 p0 d_pd d_fpre] [d_valid d_fdiv d_mc] counter_logic
AMCD  d_mc d_mc_late mc_delay
ACOUT [d_valid d_fdiv d_mc_late] [valid fdiv mc_logic] to_analog

* ---- run --------------------------------------------------------------------
.save v(xdut.vcop) v(xdut.vcon) v(fdiv) v(fpre) v(valid) i(vdd)
* The whole macro runs at the default reltol to keep one corner under ten
* CPU-minutes; a period is judged to 0.5 %, far above the timing error.
.option reltol=1e-3
.tran 5p {t_stop}

.control
run
let vtank = v(xdut.vcop) - v(xdut.vcon)
wrdata macro_wave.txt vtank v(fdiv)
meas tran idd_avg avg i(vdd) from=92n
let supply_ma = -idd_avg * 1000
print supply_ma
.endc

.end
