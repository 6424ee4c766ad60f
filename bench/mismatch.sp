* farlow-mixer offset and I/Q gain mismatch, one mismatch sample
* ==============================================================================
* mismatch.sp  gate shifts by DC, I/Q gain with RF, offset with LO alone
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

* ------------------------------------------------------------------------------
* RF for the gain window, then LO alone for the offset window
* ------------------------------------------------------------------------------
* RF runs from the start and stops at 90 ns. Turning RF on mid-run started a
* slow drift of the Q output that failed the half-window check, so the gain
* window comes first. v_rf_on takes RF out of the run that reads the swings.
venvelope envelope 0 pwl(0 {rf_emf} 90n {rf_emf} 90.1n 0)
v_rf_on   rf_on    0 dc 1
brf       emf      0 v = v(envelope) * v(rf_on) * sin(2*pi*rf_frequency*time)

* ------------------------------------------------------------------------------
* Bias-path probes
* ------------------------------------------------------------------------------
* For the DC sweeps each gate is forced to vb_mix + v(sweep) + its level at
* one LO phase through a closed switch and a 0 V probe, which reads the
* current into its bias path. The coupler's r and rg are forced the same way
* about vb_mix and vctl, because with the LO running they follow the gate and
* R_G never sees the gate's whole swing. The switches are open in the
* transients.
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
* Gate, r and rg over one LO period
* ------------------------------------------------------------------------------
* Each node's level about its own mean is read at eight phases of the last LO
* period of a short run, after the rig has released the nodes at 20.1 ns. The
* small-signal share at the operating point reads the gate about 0.3 of the
* buffer swing where it swings 0.25. Two states alone leave out the edges and
* read every gate 5 to 8 mV low at tt.
save v(xdut.gia1) v(xdut.gia2) v(xdut.gib1) v(xdut.gib2) v(xdut.gqa1) v(xdut.gqa2) v(xdut.gqb1) v(xdut.gqb2)
+    v(xdut.xgate_ia1.r) v(xdut.xgate_ia2.r) v(xdut.xgate_ib1.r) v(xdut.xgate_ib2.r)
+    v(xdut.xgate_qa1.r) v(xdut.xgate_qa2.r) v(xdut.xgate_qb1.r) v(xdut.xgate_qb2.r)
+    v(xdut.xgate_ia1.rg) v(xdut.xgate_ia2.rg) v(xdut.xgate_ib1.rg) v(xdut.xgate_ib2.rg)
+    v(xdut.xgate_qa1.rg) v(xdut.xgate_qa2.rg) v(xdut.xgate_qb1.rg) v(xdut.xgate_qb2.rg)
alter v_rf_on dc = 0
tran 2p 24n
alter v_rf_on dc = 1
set run = $curplot
let count = 8
let period_start = 24n - lo_period
foreach gate $gates
  meas tran mean_g avg v(xdut.g{$gate}) from=$&period_start to=24n
  meas tran mean_r avg v(xdut.xgate_{$gate}.r) from=$&period_start to=24n
  meas tran mean_rg avg v(xdut.xgate_{$gate}.rg) from=$&period_start to=24n
  let wave_{$gate}    = vector(count)
  let wave_r_{$gate}  = vector(count)
  let wave_rg_{$gate} = vector(count)
  let phase = 0
  while phase lt count
    let moment = period_start + phase * lo_period / count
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
  let wave_{$gate}    = {$run}.wave_{$gate}
  let wave_r_{$gate}  = {$run}.wave_r_{$gate}
  let wave_rg_{$gate} = {$run}.wave_rg_{$gate}
end
let count = {$run}.count

* ------------------------------------------------------------------------------
* Bias-path current of each gate over the LO period
* ------------------------------------------------------------------------------
* One sweep a phase, with every gate, r and rg at its level at that phase, so
* the currents of R_X into vb_mix and of R_Y into vctl cancel between the
* couplers as they do while running. The gate mean settles where the
* bias-path current summed over the phases is zero, which sets the gate shift
* that the main run starts from.
destroy $run
delete all
save all
option gmin=1e-16 abstol=1e-16
alter v_probe dc = 1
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
  dc v_sweep -40m 40m 2m
  foreach gate $gates
    let path_{$gate} = i(v.xforce_{$gate}.v_read)
  end
  let grid = v(sweep)
  set sweep_plot = $curplot
  setplot $store
  foreach gate $gates
    if phase eq 0
      let sum_{$gate} = {$sweep_plot}.path_{$gate}
    else
      let sum_{$gate} = sum_{$gate} + {$sweep_plot}.path_{$gate}
    end
  end
  let grid = {$sweep_plot}.grid
  destroy $sweep_plot
  let phase = phase + 1
end
alter v_probe dc = 0
option gmin=1e-12 abstol=1e-12

let points = length(grid)
foreach gate $gates
  let current = sum_{$gate}
  let located = 0
  let found = 0
  let k = 0
  while k lt points - 1
    if located eq 0
      if current[k] le 0
        if current[k + 1] gt 0
          let found = grid[k] + (grid[k + 1] - grid[k]) * current[k] / (current[k] - current[k + 1])
          let located = 1
        end
      end
    end
    let k = k + 1
  end
  if located eq 0
    echo "error: no zero of the mean bias-path current of gate $gate"
    quit 1
  end
  let shift_mv = found * 1e3
  echo "gate_shift_{$gate}_mv = $&shift_mv"
  alter v_shift_{$gate} dc = $&found
end

* ------------------------------------------------------------------------------
* Gain and offset from the running LO
* ------------------------------------------------------------------------------
destroy all
delete all
save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
tran 2p 116n
write mismatch.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
