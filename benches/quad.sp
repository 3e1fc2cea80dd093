Alnair CML divide-by-four quadrature at 5.6 GHz
* ============================================================================
* quad.sp   quadrature and swing of the dividers in the core
* ============================================================================

.include spice/prescaler.spice

.param fin=5.6e9 vin_pk=0.4

* ---- supplies ---------------------------------------------------------------
* The dividers share the core's VDDD pin, so their current is read apart from
* the selector's and the TSPC stages'.
VDD   vdd      0  {vdd}
VDDD  vdd_div  0  {vdd}

* ---- bias -------------------------------------------------------------------
IREF  vdd iref_pin {iref}
RIREF vdd iref_pin 1e9
VPD   pd 0 0
XBIAS iref_pin pd vbn vbv vbc1 vbc2 vm vdd 0 bias
* bias lines cross the macro, about 150 um each
XWB1  vbc1 0 cparasitic c=10f
XWB2  vbc2 0 cparasitic c=10f

* ---- tank-like input --------------------------------------------------------
* 50 ohm on each side, common mode one PMOS source-gate voltage below VDD
VINP  srcp 0 sin({vdd-0.5} {vin_pk/2} {fin} 0 0 0)
VINN  srcn 0 sin({vdd-0.5} {vin_pk/2} {fin} 0 0 180)
RINP  srcp ckp 50
RINN  srcn ckn 50

* ---- core, divide-by-16 held ------------------------------------------------
* The selector and the TSPC stages are held in power-down through the
* operating point and released at 0.1 ns. With PD low and no clock their
* storage nodes float and the converter inputs sit at their trip points, and
* a quarter of the mismatch draws then found no operating point.
VPDS  pd_core 0 pwl(0 {vdd} 100p {vdd} 150p 0)
VMC   mc 0 0
XCORE ckp ckn mc pd_core vbc1 vbc2 fpre vdd_div vdd vdd 0 prescaler
XBCK  fpre_buf fpre vdd 0 sg13g2_buf_4
CCK   fpre_buf 0 20f

* A symmetric netlist has no noise to leave its metastable point, so both
* dividers start from one valid state.
.ic v(xcore.dp)={vdd} v(xcore.dn)={vdd-0.4} v(xcore.xfull.sq)={vdd} v(xcore.xfull.sqb)={vdd-0.4}
.ic v(xcore.i)={vdd} v(xcore.ib)={vdd-0.4} v(xcore.q)={vdd} v(xcore.qb)={vdd-0.4}

* fin as a node, read by a measure in the control block
VFIN  fin_node 0 {fin}
RFIN  fin_node 0 1k

.save v(xcore.dp) v(xcore.dn) v(xcore.i) v(xcore.ib) v(xcore.q) v(xcore.qb) i(vddd) v(fin_node)
.tran 4p 12.5n

.control
run
* Settled window, after the coupling and bias networks. It holds the nine I
* rises that the delay and period measures read, and the run ends with it.
let t_from = 6e-9
let t_to   = 12.5e-9
let dpn = v(xcore.dp) - v(xcore.dn)
let iib = v(xcore.i) - v(xcore.ib)
let qqb = v(xcore.q) - v(xcore.qb)

* ---- swings and currents ----------------------------------------------------
meas tran dp_max max dpn from=$&t_from to=$&t_to
meas tran dp_min min dpn from=$&t_from to=$&t_to
meas tran i_max  max iib from=$&t_from to=$&t_to
meas tran i_min  min iib from=$&t_from to=$&t_to
meas tran q_max  max qqb from=$&t_from to=$&t_to
meas tran q_min  min qqb from=$&t_from to=$&t_to
meas tran i_div avg i(vddd) from=$&t_from to=$&t_to
let dp_amp_mv   = (dp_max - dp_min) / 2 * 1000
let i_amp_mv    = (i_max - i_min) / 2 * 1000
let q_amp_mv    = (q_max - q_min) / 2 * 1000
let idd_dividers_ma = -i_div * 1000
print dp_amp_mv i_amp_mv q_amp_mv idd_dividers_ma

* ---- I-to-Q delay -----------------------------------------------------------
* Every Q crossing is taken after its own I crossing. Each measure is preset to
* -1 first, because a failed measure keeps its old value.
meas tran fin_hz find v(fin_node) at=1n
let t_in    = 1 / fin_hz
let d_sum   = 0
let d_count = 0
let d_bad   = 0
foreach k 1 2 3 4 5 6 7 8
  let t_i = -1
  let t_q = -1
  meas tran t_i when iib=0 rise=$k td=$&t_from
  meas tran t_q when qqb=0 rise=1 td=$&t_i
  if t_i < 0 | t_q < t_i | t_q > t_i + 2 * t_in
    let d_bad = d_bad + 1
  end
  let d_sum   = d_sum + t_q - t_i
  let d_count = d_count + 1
  let t_i = -1
  let t_q = -1
  meas tran t_i when iib=0 fall=$k td=$&t_from
  meas tran t_q when qqb=0 fall=1 td=$&t_i
  if t_i < 0 | t_q < t_i | t_q > t_i + 2 * t_in
    let d_bad = d_bad + 1
  end
  let d_sum   = d_sum + t_q - t_i
  let d_count = d_count + 1
end

* fin/4 period from the first and last I rise, checked against 4/fin
let t_a = -1
let t_b = -1
meas tran t_a when iib=0 rise=1 td=$&t_from
meas tran t_b when iib=0 rise=9 td=$&t_from
let i_period_ps = (t_b - t_a) / 8 * 1e12
print i_period_ps
if t_a < 0 | t_b < 0 | abs(i_period_ps * 1e-12 - 4 * t_in) > 0.01 * t_in
  let d_bad = d_bad + 1
end

if d_bad > 0
  echo "quad: I or Q edges missing or out of order, no phase_error_deg"
else
  let phase_error_deg = (d_sum / d_count / t_in - 1) * 90
  print phase_error_deg
end
.endc

.end
