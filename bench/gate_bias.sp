* gate_bias  mean bias-path current of one gate with its LO running
* ==============================================================================
* gate_bias.sp  gate mean shift and R_G of one gate coupler, LO running
* ==============================================================================

.include fixtures.spice

* ------------------------------------------------------------------------------
* Supplies, bias and LO
* ------------------------------------------------------------------------------
.param gate_share = 0.24
.param offset = 0

v_supply vdd      0 {vdd}
v_enable en_src   0 {vdd}
r_enable en_src   en 1k
xbias    vdd 0 en beta shift vb_mix vbp vctl tie en_b beta shift bias_gen
xlo      lo   lo_source delay=0 start=0
xlo_b    lo_b lo_source delay=0 start=1

* ------------------------------------------------------------------------------
* Device under test and its mixer-device load
* ------------------------------------------------------------------------------
* Each gate drives one mixer device of four units with its drain held at the
* output common mode, so the gate capacitance follows the LO as in the core.
* The second coupler takes the complementary LO, as its partner in the core
* does, so that the LO steps at the start cancel on vctl.
v_rf     rf 0 0
xdut     lo rf vb_mix g vdd 0 vctl tie en_b gate_coupler
v_drain  drain 0 0.55
xunit1   drain g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xunit2   drain g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xunit3   drain g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xunit4   drain g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
c_wire   g 0 4f
xpartner lo_b rf vb_mix g_b vdd 0 vctl tie en_b gate_coupler
xpartner1   drain g_b 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xpartner2   drain g_b 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xpartner3   drain g_b 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xpartner4   drain g_b 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
c_wire_b g_b 0 4f

* ------------------------------------------------------------------------------
* Gate start
* ------------------------------------------------------------------------------
* The gate is set to its LO-running levels about vb_mix + offset for the first
* 20 ns and then left free. Its mean then drifts by well under 1 mV in the
* window, so the mean R_G current is read at the gate's own mean.
b_target target 0 v = v(vb_mix) + offset
vsettle  settle 0 pwl(0 2 1n 2 2n 1 20n 1 20.1n 0)
xsettle  g   lo   target 0 settle gate_settle swing={gate_share*vdd/2}
xsettle_b g_b lo_b vb_mix 0 settle gate_settle swing={gate_share*vdd/2}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The window holds 96 LO periods, after the bootstrap dividers have settled
* (R_X and R_Y times their plates, under 10 ns). The path current is that of
* MR and the open tie switch from g toward r, plus the power-down leakage.
* ngspice gives a MOS [id] without the sign of a reversed channel, so the sign
* is taken from v(g) - v(r).
.control
set num_threads=1
let window_start = 100n - 96 * lo_period
let count = 0
foreach step -15m 0 15m 30m
  alterparam offset = $step
  reset
  save v(g) v(vb_mix) v(xdut.r) @m.xdut.xmr.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmd1.msky130_fd_pr__nfet_01v8[id]
  tran 2p 100n
  let across = v(g) - v(xdut.r)
  let direction = across / (abs(across) + 1e-9)
  let path = (@m.xdut.xmr.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]) * direction + @m.xdut.xmd1.msky130_fd_pr__nfet_01v8[id]
  let level = v(g) - v(vb_mix)
  meas tran offset_mean avg level from=$&window_start to=100n
  meas tran current_mean avg path from=$&window_start to=100n
  let count = count + 1
  let offset_mv = offset_mean * 1e3
  let current_pa = current_mean * 1e12
  print offset_mv
  print current_pa
end
if count < 4
  echo "error: the offset steps did not all run"
  quit 1
end
.endc

.end
