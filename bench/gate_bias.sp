* gate_bias  mean bias-path current of one gate with its LO running
* ==============================================================================
* gate_bias.sp  gate mean shift and R_G of one gate coupler
* ==============================================================================

.include fixtures.spice

* ------------------------------------------------------------------------------
* Supplies, bias and LO
* ------------------------------------------------------------------------------
.param gate_share = 0.24
.param offset = 0
.param rf_emf = 0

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
xlna     rf emf lna_model
v_rf     emf 0 sin(0 {rf_emf} {rf_frequency})
* the two other pair A couplers of the channel and the rf route
c_others rf 0 200f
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
* Each case steps the gate mean about vb_mix and reads the mean path current at
* each step: without RF, with the -18 dBm tone of the project row, and with a
* -10 dBm tone near the P1dB, where the compression bench starts its gates at
* vb_mix. The path current is that of MR and the open tie switch MT from g
* toward r, plus the power-down leakage. MTP, held over 1 V off, is left out. The window without RF holds 48 LO periods,
* and the window with a tone one whole IF period, because the residual LO
* across R_G mixes with the tone. ngspice gives a MOS [id] without the sign of
* a reversed channel, so the sign is taken from v(g) - v(r). The free gate's
* mean settles about 12 mV under its start target, because its swing about the
* mean is not symmetric, so the steps run from 0 to 24 mV to bracket the zero.
.control
set num_threads=1
let quiet_start = 50n - 48 * lo_period
let tone_start  = 30n
let tone_emf    = sqrt(8 * 50 * 1e-3 * 10^(-18 / 10))
let strong_emf  = sqrt(8 * 50 * 1e-3 * 10^(-10 / 10))
let count = 0
foreach tone 0 1 2
  let emf = 0
  let run_end = 50n
  let window_start = quiet_start
  if $tone eq 1
    let emf = tone_emf
  end
  if $tone eq 2
    let emf = strong_emf
  end
  if $tone gt 0
    let run_end = 80n
    let window_start = tone_start
  end
  alterparam rf_emf = $&emf
  foreach step 0 12m 24m
    alterparam offset = $step
    reset
    save v(g) v(vb_mix) v(xdut.r) v(rf) @m.xdut.xmr.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmd1.msky130_fd_pr__nfet_01v8[id]
    tran 5p $&run_end
    let across = v(g) - v(xdut.r)
    let direction = across / (abs(across) + 1e-9)
    let path = (@m.xdut.xmr.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]) * direction + @m.xdut.xmd1.msky130_fd_pr__nfet_01v8[id]
    let level = v(g) - v(vb_mix)
    meas tran offset_mean avg level from=$&window_start to=$&run_end
    meas tran current_mean avg path from=$&window_start to=$&run_end
    let count = count + 1
    if $tone eq 0
      let offset_mv = offset_mean * 1e3
      let current_pa = current_mean * 1e12
      print offset_mv
      print current_pa
    end
    if $tone eq 2
      let strong_offset_mv = offset_mean * 1e3
      let strong_current_pa = current_mean * 1e12
      print strong_offset_mv
      print strong_current_pa
    end
    if $tone eq 1
      meas tran rf_rms rms v(rf) from=$&window_start to=$&run_end
      let rf_offset_mv = offset_mean * 1e3
      let rf_current_pa = current_mean * 1e12
      let rf_amplitude_mv = rf_rms * sqrt(2) * 1e3
      print rf_offset_mv
      print rf_current_pa
      print rf_amplitude_mv
    end
  end
end
if count < 9
  echo "error: the offset steps did not all run"
  quit 1
end
.endc

.end
