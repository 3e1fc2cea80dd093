Alnair prescaler core started from an upset selection
* ============================================================================
* core_upset.sp   core recovery from a forced selection
* ============================================================================

.include spice/prescaler.spice

* The post script judges FPRE from t_start on (--start), over a window of
* eleven periods less one picosecond, so t_stop leaves room for eleven
* periods of 16 input periods after it.
.param t_start=12n
.param t_stop={t_start + 11.2*16/fin}

* ---- supply and reference ---------------------------------------------------
VDD   vdd 0 {vdd}
IREF  vdd iref_pin {iref}
RIREF vdd iref_pin 1e9
XBIAS iref_pin 0 vbn vbv vbc1 vbc2 vm vdd 0 bias
* bias lines cross the macro, about 150 um each
XWB1  vbc1 0 cparasitic c=10f
XWB2  vbc2 0 cparasitic c=10f

* ---- control inputs through kit buffers -------------------------------------
* PD stays low, so the forced selection below is not reset.
VPD   pd_src 0 0
XBPD  pd pd_src vdd 0 sg13g2_buf_2
VMC   mc_src 0 pwl(0 0 0.5n 0 {0.5n+100p} {mc*vdd})
XBMC  mc mc_src vdd 0 sg13g2_buf_2

* ---- tank-like input --------------------------------------------------------
* 50 ohm on each side, common mode one PMOS source-gate voltage below VDD
VINP  srcp 0 sin({vdd-0.5} {vin_pk/2} {fin} 0 0 0)
VINN  srcn 0 sin({vdd-0.5} {vin_pk/2} {fin} 0 0 180)
RINP  srcp inp 50
RINN  srcn inn 50

* ---- core and counter clock load ----------------------------------------------
VSEL  vdd vdds 0
XCORE inp inn mc pd vbc1 vbc2 fpre vdd vdds vdd 0 prescaler
XBCK  fpre_buf fpre vdd 0 sg13g2_buf_4
CCK   fpre_buf 0 20f

* A symmetric netlist has no noise to leave its metastable point, so both
* dividers start from one valid state.
.ic v(xcore.dp)={vdd} v(xcore.dn)={vdd-0.4} v(xcore.xfull.sq)={vdd} v(xcore.xfull.sqb)={vdd-0.4}
.ic v(xcore.i)={vdd} v(xcore.ib)={vdd-0.4} v(xcore.q)={vdd} v(xcore.qb)={vdd-0.4}

* ---- forced state -----------------------------------------------------------
* Bit k of sel is S(k), so sel = 10 sets S1 and S3. Z of each flip-flop is
* the inverse of its output. step = 1 forces every step flip-flop high.
.param state={sel} stepping={step}
.param zs0={vdd*(1 - (floor(state/1) - 2*floor(state/2)))}
.param zs1={vdd*(1 - (floor(state/2) - 2*floor(state/4)))}
.param zs2={vdd*(1 - (floor(state/4) - 2*floor(state/8)))}
.param zs3={vdd*(1 - (floor(state/8) - 2*floor(state/16)))}
.param zt={vdd*(1 - stepping)}
.ic v(xcore.xsel.z0)={zs0} v(xcore.xsel.z1)={zs1} v(xcore.xsel.z2)={zs2} v(xcore.xsel.z3)={zs3}
.ic v(xcore.xsel.zt0)={zt} v(xcore.xsel.zt1)={zt} v(xcore.xsel.zt2)={zt} v(xcore.xsel.zt3)={zt}
* ADV and both TSPC stages low, as PD would leave them
.ic v(xcore.xsel.zv0)={vdd} v(xcore.xsel.zv1)={vdd} v(xcore.xsel.zv2)={vdd} v(xcore.xsel.zv3)={vdd}
.ic v(xcore.xtspc1.z)=0 v(xcore.xtspc2.z)=0

* ---- run --------------------------------------------------------------------
.save v(fpre) v(xcore.ck)
+ v(xcore.xsel.ci) v(xcore.xsel.cq) v(xcore.xsel.cib) v(xcore.xsel.cqb)
+ v(xcore.xsel.s0) v(xcore.xsel.s1) v(xcore.xsel.s2) v(xcore.xsel.s3)
+ v(xcore.xsel.t0) v(xcore.xsel.t1) v(xcore.xsel.t2) v(xcore.xsel.t3) i(vsel)
.tran 4p {t_stop}

.control
run
wrdata core_wave.txt v(fpre) v(xcore.ck) v(xcore.xsel.ci) v(xcore.xsel.cq) v(xcore.xsel.cib) v(xcore.xsel.cqb) v(xcore.xsel.s0) v(xcore.xsel.s1) v(xcore.xsel.s2) v(xcore.xsel.s3) v(xcore.xsel.t0) v(xcore.xsel.t1) v(xcore.xsel.t2) v(xcore.xsel.t3) i(vsel)
.endc

.end
