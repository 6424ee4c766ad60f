* farlow-mixer offset and I/Q gain mismatch, one mismatch sample
* ==============================================================================
* mismatch.sp  gate zero points by DC, then gain and offset in one run
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

* ------------------------------------------------------------------------------
* RF
* ------------------------------------------------------------------------------
* The main run is LO alone until 40 ns, for the offset, and RF from then on,
* for the gain. The window DC with RF read Q up to 6.5 mV away from the DC
* without RF (design notes, section 5), so the offset is not taken under the
* tone. v_rf_on takes RF out of the whole run, and the frequency is a node in
* GHz, so that a study can alter both.
v_rf_on   rf_on    0 dc 1
v_rf_gate rf_gate  0 dc 0 pwl(0 0 40n 0 40.01n 1)
v_rf_ghz  rf_ghz   0 dc {rf_frequency / 1g}
brf       emf      0 v = {rf_emf} * v(rf_on) * v(rf_gate) * sin(2*pi*v(rf_ghz)*1e9*time)

* ------------------------------------------------------------------------------
* Bias-path probes
* ------------------------------------------------------------------------------
* For the DC points each gate is forced to vb_mix + v(sweep) + its level at
* one LO phase through a closed switch and a 0 V probe, which reads the
* current into its bias path. The switches are open in the transients.
v_sweep  sweep  0 dc 0
v_probe  probe  0 dc 0
.model probe_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.subckt forced node base sweep control
v_phase   phase   0      dc 0
b_target  target  0      v = v(base) + v(sweep) + v(phase)
s_force   target  read   control 0 probe_switch
v_read    read    node   dc 0
.ends

xforce_ia1     xdut.gia1          xdut.vb_mix  sweep  probe  forced
xforce_ia2     xdut.gia2          xdut.vb_mix  sweep  probe  forced
xforce_ib1     xdut.gib1          xdut.vb_mix  sweep  probe  forced
xforce_ib2     xdut.gib2          xdut.vb_mix  sweep  probe  forced
xforce_qa1     xdut.gqa1          xdut.vb_mix  sweep  probe  forced
xforce_qa2     xdut.gqa2          xdut.vb_mix  sweep  probe  forced
xforce_qb1     xdut.gqb1          xdut.vb_mix  sweep  probe  forced
xforce_qb2     xdut.gqb2          xdut.vb_mix  sweep  probe  forced

* vb_mix and vctl are held at their running means. Left free, the phase
* currents of R_X and R_Y, which cancel only over the whole period, took vctl
* to -0.54 V at ss_cold and the operating point to ngspice's transient
* fallback.
xforce_vb_mix  xdut.vb_mix        0            0      probe  forced
xforce_vctl    xdut.vctl          0            0      probe  forced

* ------------------------------------------------------------------------------
* Coupler nodes r and rg
* ------------------------------------------------------------------------------
* Every use of the coupler's inner nodes r (bootstrap, about vb_mix) and rg
* (R_G's gate, about vctl) is in this section and in the save line of the
* phase-level run below. With the LO running both follow the gate, so R_G
* never sees the gate's whole swing, and the DC points force them to their
* level at the same phase as the gate.
xforce_r_ia1   xdut.xgate_ia1.r   xdut.vb_mix  0      probe  forced
xforce_r_ia2   xdut.xgate_ia2.r   xdut.vb_mix  0      probe  forced
xforce_r_ib1   xdut.xgate_ib1.r   xdut.vb_mix  0      probe  forced
xforce_r_ib2   xdut.xgate_ib2.r   xdut.vb_mix  0      probe  forced
xforce_r_qa1   xdut.xgate_qa1.r   xdut.vb_mix  0      probe  forced
xforce_r_qa2   xdut.xgate_qa2.r   xdut.vb_mix  0      probe  forced
xforce_r_qb1   xdut.xgate_qb1.r   xdut.vb_mix  0      probe  forced
xforce_r_qb2   xdut.xgate_qb2.r   xdut.vb_mix  0      probe  forced

xforce_rg_ia1  xdut.xgate_ia1.rg  xdut.vctl    0      probe  forced
xforce_rg_ia2  xdut.xgate_ia2.rg  xdut.vctl    0      probe  forced
xforce_rg_ib1  xdut.xgate_ib1.rg  xdut.vctl    0      probe  forced
xforce_rg_ib2  xdut.xgate_ib2.rg  xdut.vctl    0      probe  forced
xforce_rg_qa1  xdut.xgate_qa1.rg  xdut.vctl    0      probe  forced
xforce_rg_qa2  xdut.xgate_qa2.rg  xdut.vctl    0      probe  forced
xforce_rg_qb1  xdut.xgate_qb1.rg  xdut.vctl    0      probe  forced
xforce_rg_qb2  xdut.xgate_qb2.rg  xdut.vctl    0      probe  forced

.control
set num_threads=1
set gates = ( ia1 ia2 ib1 ib2 qa1 qa2 qb1 qb2 )

* ------------------------------------------------------------------------------
* Coupler nodes r and rg in the short run
* ------------------------------------------------------------------------------
* The rig's settle switches would pin r and rg at a steady level until
* 20.1 ns. Their LO reactance is near 2 kohm, so the 5 kohm switch stops most
* of their swing, and at release each node jumped by up to 60 mV as its LO
* stood. For the 8 ns that r took to return, R_G carried that step into the
* gate and left the gate mean 7 to 10 mV off its start. In the short run these
* 16 switches close only while the rig's control is above 1.5 V, which starts
* r and rg near their running levels in the first 1.5 ns, and then let them
* settle through R_X and R_Y.
foreach gate $gates
  altermod @xsr{$gate}:settle_switch[vt] = 1.5
  altermod @xsg{$gate}:settle_switch[vt] = 1.5
end

* ------------------------------------------------------------------------------
* Phase levels of gate, r and rg
* ------------------------------------------------------------------------------
* Each node's level about its own mean is read at 16 phases of the last LO
* period. Eight phases put a sample at every 52 ps and missed the shape of the
* gate edges.
*
* The same run gives each gate's release step over its last eight LO periods.
* While the rig's 5 kohm switch holds a gate, it
* pulls the LO square toward its target by about a tenth of the swing each
* half period, and the switch opens at 20.06 ns at one phase of that droop.
* The gate mean then stood 8 mV above or below its target as its LO stood
* (2 mV for Q at tt). The step is set by the LO phase at release and the gate
* waveform, not by the target, so the main run's target is the zero less this
* step.
save v(xdut.gia1) v(xdut.gia2) v(xdut.gib1) v(xdut.gib2) v(xdut.gqa1) v(xdut.gqa2) v(xdut.gqb1) v(xdut.gqb2)
+    v(xdut.xgate_ia1.r) v(xdut.xgate_ia2.r) v(xdut.xgate_ib1.r) v(xdut.xgate_ib2.r)
+    v(xdut.xgate_qa1.r) v(xdut.xgate_qa2.r) v(xdut.xgate_qb1.r) v(xdut.xgate_qb2.r)
+    v(xdut.xgate_ia1.rg) v(xdut.xgate_ia2.rg) v(xdut.xgate_ib1.rg) v(xdut.xgate_ib2.rg)
+    v(xdut.xgate_qa1.rg) v(xdut.xgate_qa2.rg) v(xdut.xgate_qb1.rg) v(xdut.xgate_qb2.rg)
+    v(xdut.vb_mix) v(xdut.vctl)
alter v_rf_on dc = 0
tran 4p 24n
alter v_rf_on dc = 1
set run = $curplot
let count = 16
let period_start = 24n - lo_period
let settled_start = 24n - 8 * lo_period
meas tran mean_vb_mix avg v(xdut.vb_mix) from=$&period_start to=24n
meas tran mean_vctl avg v(xdut.vctl) from=$&period_start to=24n
meas tran settled_vb_mix avg v(xdut.vb_mix) from=$&settled_start to=24n
foreach gate $gates
  meas tran settled_g avg v(xdut.g{$gate}) from=$&settled_start to=24n
  let release_{$gate} = settled_g - settled_vb_mix
  meas tran mean_g avg v(xdut.g{$gate}) from=$&period_start to=24n
  meas tran mean_r avg v(xdut.xgate_{$gate}.r) from=$&period_start to=24n
  meas tran mean_rg avg v(xdut.xgate_{$gate}.rg) from=$&period_start to=24n
  let wave_{$gate}    = vector(count)
  let wave_r_{$gate}  = vector(count)
  let wave_rg_{$gate} = vector(count)
  let phase = 0
  while phase lt count
    let moment = period_start + (phase + 0.5) * lo_period / count
    meas tran level find v(xdut.g{$gate}) at=$&moment
    let wave_{$gate}[phase] = level - mean_g
    meas tran level find v(xdut.xgate_{$gate}.r) at=$&moment
    let wave_r_{$gate}[phase] = level - mean_r
    meas tran level find v(xdut.xgate_{$gate}.rg) at=$&moment
    let wave_rg_{$gate}[phase] = level - mean_rg
    let phase = phase + 1
  end
end

setplot new
set store = $curplot
foreach gate $gates
  let release_{$gate} = {$run}.release_{$gate}
  let wave_{$gate}    = {$run}.wave_{$gate}
  let wave_r_{$gate}  = {$run}.wave_r_{$gate}
  let wave_rg_{$gate} = {$run}.wave_rg_{$gate}
end
let count = {$run}.count
let mean_vb_mix = {$run}.mean_vb_mix
let mean_vctl = {$run}.mean_vctl

* ------------------------------------------------------------------------------
* Bias-path current of each gate at three DC points a phase
* ------------------------------------------------------------------------------
* One sweep a phase, with every gate, r and rg at its level at that phase.
* The sum over the phases is the mean bias-path current, close to linear in
* the gate mean near its zero.
* gmin stays at the transient's 1e-12, so that the zero found here is the one
* that the main run sees, junction leakage included.
destroy $run
delete all
save all
alter v.xforce_vb_mix.v_phase dc = $&mean_vb_mix
alter v.xforce_vctl.v_phase dc = $&mean_vctl
alter v_probe dc = 1
let step = 4m
let phase = 0
while phase lt count
  foreach gate $gates
    let level = wave_{$gate}[phase]
    alter v.xforce_{$gate}.v_phase dc = $&level
    let level = wave_r_{$gate}[phase]
    alter v.xforce_r_{$gate}.v_phase dc = $&level
    let level = wave_rg_{$gate}[phase]
    alter v.xforce_rg_{$gate}.v_phase dc = $&level
  end
  dc v_sweep -4m 4m 4m
  foreach gate $gates
    let path_{$gate} = i(v.xforce_{$gate}.v_read)
  end
  set sweep_plot = $curplot
  setplot $store
  foreach gate $gates
    if phase eq 0
      let sum_{$gate} = {$sweep_plot}.path_{$gate}
    else
      let sum_{$gate} = sum_{$gate} + {$sweep_plot}.path_{$gate}
    end
  end
  destroy $sweep_plot
  let phase = phase + 1
end
alter v_probe dc = 0

* ------------------------------------------------------------------------------
* Zero of each gate's mean bias-path current
* ------------------------------------------------------------------------------
* The probe current flows from the target into the gate, so it rises with the
* gate voltage. The zero is that of the parabola through the three points,
* found by two Newton steps from the straight line's zero. A zero further out
* than three steps is an extrapolation that the bench refuses.
foreach gate $gates
  let current = sum_{$gate} / count
  let down = current[0]
  let mid  = current[1]
  let up   = current[2]
  let slope = (up - down) / (2 * step)
  let bend  = (up - 2 * mid + down) / (2 * step * step)
  if slope le 0
    echo "error: the mean bias-path current of gate $gate does not rise with its voltage"
    quit 1
  end
  let zero = -mid / slope
  let zero = zero - (bend * zero * zero + slope * zero + mid) / (2 * bend * zero + slope)
  let zero = zero - (bend * zero * zero + slope * zero + mid) / (2 * bend * zero + slope)
  if abs(zero) gt 3 * step
    echo "error: the zero of gate $gate lies outside three DC steps"
    quit 1
  end
  let shift_mv = zero * 1e3
  let release_mv = release_{$gate} * 1e3
  let conductance_ns = slope * 1e9
  echo "gate_shift_{$gate}_mv = $&shift_mv"
  echo "gate_release_{$gate}_mv = $&release_mv"
  echo "gate_conductance_{$gate}_ns = $&conductance_ns"
  let target = zero - release_{$gate}
  alter v_shift_{$gate} dc = $&target
end

* ------------------------------------------------------------------------------
* Gain and offset from the running LO
* ------------------------------------------------------------------------------
* The bias-path devices of every gate are saved to check the start against
* the transient's own mean current. The 4 ps step ceiling moved no figure by
* more than 0.1 mV or 0.003 dB against 2 ps (design notes, section 5).
destroy all
delete all
save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
foreach gate $gates
  save @m.xdut.xgate_{$gate}.xmr.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xgate_{$gate}.xmt.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xgate_{$gate}.xmd1.msky130_fd_pr__nfet_01v8[id]
end
tran 4p 110n
write mismatch.raw
.endc
.end
