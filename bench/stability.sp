* farlow-mixer loop gain of the CM and bias loops at the frozen-LO point
* ==============================================================================
* stability.sp  loop gain of every feedback loop at the frozen-LO point
* ==============================================================================

.include fixtures.spice
.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vsup   vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 1k
vref   vref_src 0 0.55
rref   vref_src vref_cm 1k

xlna   rf emf lna_model
vrf    emf 0 0

* ------------------------------------------------------------------------------
* LO phases, as in the rig
* ------------------------------------------------------------------------------
xlo0   lo_0   lo_source delay=0              start=0
xlo90  lo_90  lo_source delay={lo_period/4}  start=0
xlo180 lo_180 lo_source delay=0              start=1
xlo270 lo_270 lo_source delay={lo_period/4}  start=1

* ------------------------------------------------------------------------------
* Circuit, the top level with every loop brought out
* ------------------------------------------------------------------------------
* The rig is not included because it holds the top level with its loops joined.
xbias     vdd 0 en beta_in shift_in vb_mix vbp vctl tie en_b beta_out shift_out bias_gen

xbuf_ip   vdd 0 en lo_0   lo_ip lo_buffer
xbuf_in   vdd 0 en lo_180 lo_in lo_buffer
xbuf_qp   vdd 0 en lo_90  lo_qp lo_buffer
xbuf_qn   vdd 0 en lo_270 lo_qn lo_buffer

xgate_ia1 lo_ip rf vb_mix gia1 vdd 0 vctl tie en_b gate_coupler
xgate_ia2 lo_in rf vb_mix gia2 vdd 0 vctl tie en_b gate_coupler
xgate_ib1 lo_in 0  vb_mix gib1 vdd 0 vctl tie en_b gate_coupler
xgate_ib2 lo_ip 0  vb_mix gib2 vdd 0 vctl tie en_b gate_coupler
xgate_qa1 lo_qp rf vb_mix gqa1 vdd 0 vctl tie en_b gate_coupler
xgate_qa2 lo_qn rf vb_mix gqa2 vdd 0 vctl tie en_b gate_coupler
xgate_qb1 lo_qn 0  vb_mix gqb1 vdd 0 vctl tie en_b gate_coupler
xgate_qb2 lo_qp 0  vb_mix gqb2 vdd 0 vctl tie en_b gate_coupler

xmix      vdd 0 gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2 bb_ip bb_in bb_qp bb_qn mixer_core

xcm_i     vdd 0 en vbp vref_cm sense_ip sense_in bb_ip bb_in cm_loop
xcm_q     vdd 0 en vbp vref_cm sense_qp sense_qn bb_qp bb_qn cm_loop

xwire     0 rf lo_ip lo_in lo_qp lo_qn gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2
+         bb_ip bb_in bb_qp bb_qn vb_mix vbp farlow_wire_loads

xbbf_i    bb_ip bb_in en bbf_model
xbbf_q    bb_qp bb_qn en bbf_model

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
* Each loop is broken by a series voltage source and fed at the same point by
* a current source, both 0 at DC, so that every loop is closed in the transient
* and the operating point. The two runs give the loop gain with the loading at
* the break taken into account (Middlebrook). The I and Q loops are fed in
* common mode at both sense ports.
v_inj_ip    sense_ip bb_ip     dc 0 ac 0
v_inj_in    sense_in bb_in     dc 0 ac 0
v_inj_qp    sense_qp bb_qp     dc 0 ac 0
v_inj_qn    sense_qn bb_qn     dc 0 ac 0
v_inj_shift shift_in shift_out dc 0 ac 0
v_inj_beta  beta_in  beta_out  dc 0 ac 0

i_inj_ip    0 bb_ip     dc 0 ac 0
i_inj_in    0 bb_in     dc 0 ac 0
i_inj_qp    0 bb_qp     dc 0 ac 0
i_inj_qn    0 bb_qn     dc 0 ac 0
i_inj_shift 0 shift_out dc 0 ac 0
i_inj_beta  0 beta_out  dc 0 ac 0

* ------------------------------------------------------------------------------
* Gate settling, first 20 ns, as in the rig
* ------------------------------------------------------------------------------
.param settle_swing={0.25*vdd/2}
vsettle settle 0 dc 0 pwl(0 2 1n 2 2n 1 20n 1 20.1n 0)
v_offset offset 0 dc 0

xsia1  gia1 lo_ip vb_mix offset settle gate_settle swing={settle_swing}
xsia2  gia2 lo_in vb_mix offset settle gate_settle swing={settle_swing}
xsib1  gib1 lo_in vb_mix offset settle gate_settle swing={settle_swing}
xsib2  gib2 lo_ip vb_mix offset settle gate_settle swing={settle_swing}
xsqa1  gqa1 lo_qp vb_mix offset settle gate_settle swing={settle_swing}
xsqa2  gqa2 lo_qn vb_mix offset settle gate_settle swing={settle_swing}
xsqb1  gqb1 lo_qn vb_mix offset settle gate_settle swing={settle_swing}
xsqb2  gqb2 lo_qp vb_mix offset settle gate_settle swing={settle_swing}

* ------------------------------------------------------------------------------
* Frozen gate levels
* ------------------------------------------------------------------------------
* Each gate is held at the level that the transient gives it in the frozen LO
* state, through a 1 MH choke. Its resonance with the gate, near 300 Hz, lies
* below the sweep, whereas 10 H resonates near 80 kHz and swings the CM loop
* gain there by 9 dB (tt). The hold resistors are 1 Gohm during the transient
* and 1 ohm once the levels are set. A switch is not used because ngspice
* keeps a switch's transient state in the .ac runs, and a choke behind 1e12 ohm
* or more stops the transient.
v_ia1  level_ia1  0 dc 0
v_ia2  level_ia2  0 dc 0
v_ib1  level_ib1  0 dc 0
v_ib2  level_ib2  0 dc 0
v_qa1  level_qa1  0 dc 0
v_qa2  level_qa2  0 dc 0
v_qb1  level_qb1  0 dc 0
v_qb2  level_qb2  0 dc 0

r_ia1  level_ia1  choke_ia1  1g
r_ia2  level_ia2  choke_ia2  1g
r_ib1  level_ib1  choke_ib1  1g
r_ib2  level_ib2  choke_ib2  1g
r_qa1  level_qa1  choke_qa1  1g
r_qa2  level_qa2  choke_qa2  1g
r_qb1  level_qb1  choke_qb1  1g
r_qb2  level_qb2  choke_qb2  1g

l_ia1  choke_ia1  gia1  1meg
l_ia2  choke_ia2  gia2  1meg
l_ib1  choke_ib1  gib1  1meg
l_ib2  choke_ib2  gib2  1meg
l_qa1  choke_qa1  gqa1  1meg
l_qa2  choke_qa2  gqa2  1meg
l_qb1  choke_qb1  gqb1  1meg
l_qb2  choke_qb2  gqb2  1meg

.control
set num_threads=1
save v(vdd) v(lo_ip) v(lo_qp) v(vb_mix) v(vbp)
+    v(gia1) v(gia2) v(gib1) v(gib2) v(gqa1) v(gqa2) v(gqb1) v(gqb2)
+    v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(sense_ip) v(sense_in) v(sense_qp) v(sense_qn)
+    v(shift_in) v(shift_out) v(beta_in) v(beta_out)
+    i(v_inj_ip) i(v_inj_in) i(v_inj_qp) i(v_inj_qn) i(v_inj_shift) i(v_inj_beta)

* ------------------------------------------------------------------------------
* LO running, gate levels in the frozen state
* ------------------------------------------------------------------------------
* lo_0 and lo_90 are frozen high. Each gate is read in the middle of the half
* period in which its channel's positive LO is high, over the last four LO
* periods of the run. A check whose vectors are missing takes its else branch,
* so every check below fails the run unless its condition holds.
* 1 Tohm from every node and a 2 ps step ceiling, because the start of this
* transient stopped with a timestep too small at node rf in some runs
.option rshunt=1e12
tran 2p 50n 0 2p
set run = $curplot
let supply = v(vdd)[0]
let middle = supply / 2
meas tran rise_i when v(lo_ip)=$&middle rise=last
meas tran rise_q when v(lo_qp)=$&middle rise=last
meas tran mean_vb  avg v(vb_mix) from=30n to=50n
meas tran mean_vbp avg v(vbp)    from=30n to=50n
set gates_i = ( ia1 ia2 ib1 ib2 )
set gates_q = ( qa1 qa2 qb1 qb2 )
foreach gate $gates_i $gates_q
  let sum_{$gate} = 0
end
let period = 1
while period <= 4
  let moment = rise_i - period * lo_period + lo_period / 4
  foreach gate $gates_i
    meas tran level find v(g{$gate}) at=$&moment
    let sum_{$gate} = sum_{$gate} + level
  end
  let moment = rise_q - period * lo_period + lo_period / 4
  foreach gate $gates_q
    meas tran level find v(g{$gate}) at=$&moment
    let sum_{$gate} = sum_{$gate} + level
  end
  let period = period + 1
end
foreach gate $gates_i $gates_q
  let at_{$gate} = sum_{$gate} / 4
end
let gate_swing_i_v = (at_ia1 + at_ib2 - at_ia2 - at_ib1) / 2
let gate_swing_q_v = (at_qa1 + at_qb2 - at_qa2 - at_qb1) / 2
let gate_high_v    = (at_ia1 + at_ib2 + at_qa1 + at_qb2) / 4 - mean_vb
let gate_low_v     = (at_ia2 + at_ib1 + at_qa2 + at_qb1) / 4 - mean_vb
print gate_swing_i_v
print gate_swing_q_v
print gate_high_v
print gate_low_v
if gate_swing_i_v > 0.02 and gate_swing_q_v > 0.02
else
  echo "error: the gates do not follow the LO in the transient"
  quit 1
end

* ------------------------------------------------------------------------------
* Frozen state
* ------------------------------------------------------------------------------
foreach gate $gates_i $gates_q
  let level = at_{$gate}
  alter v_{$gate} dc = $&level
  alter r_{$gate} = 1
end
let high = supply
let low  = 0
alter v.xlo0.v_lo   dc = $&high
alter v.xlo90.v_lo  dc = $&high
alter v.xlo180.v_lo dc = $&low
alter v.xlo270.v_lo dc = $&low

* The multiplier must hold its running bias, not a false state. vb_mix may
* move a little, because the bias paths of the frozen gates draw on it.
op
let mean_vb  = {$run}.mean_vb
let mean_vbp = {$run}.mean_vbp
let supply   = {$run}.supply
let op_vb_mv  = 1000 * (v(vb_mix) - mean_vb)
let op_vbp_mv = 1000 * (v(vbp) - mean_vbp)
print op_vb_mv
print op_vbp_mv
if abs(op_vbp_mv) < 20
else
  echo "error: the frozen operating point is not the running bias"
  quit 1
end
if supply - v(vbp) > 0.4
else
  echo "error: the beta multiplier carries no current"
  quit 1
end

* ------------------------------------------------------------------------------
* I common-mode loop
* ------------------------------------------------------------------------------
alter @v_inj_ip[acmag] = 1
alter @v_inj_in[acmag] = 1
ac dec 40 1k 5g
set voltage_run = $curplot
let tv = -(v(bb_ip) + v(bb_in)) / (v(sense_ip) + v(sense_in))
alter @v_inj_ip[acmag] = 0
alter @v_inj_in[acmag] = 0
alter @i_inj_ip[acmag] = 1
alter @i_inj_in[acmag] = 1
ac dec 40 1k 5g
let forward = -(i(v_inj_ip) + i(v_inj_in))
let ti  = (2 - forward) / forward
let t_i = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
alter @i_inj_ip[acmag] = 0
alter @i_inj_in[acmag] = 0

let mag = db(t_i)
let ph  = 180 / pi * cph(t_i)
meas ac dc_gain_i find mag at=1k
meas ac low_phase_i find ph at=1k
meas ac ugb_i when mag=0 fall=last
meas ac phase_i find ph at=ugb_i
if dc_gain_i > 20
else
  echo "error: I loop gain below 20 dB at 1 kHz"
  quit 1
end
if abs(low_phase_i) < 45
else
  echo "error: I loop feedback has the wrong sign"
  quit 1
end
let pm_deg  = 180 + phase_i
let ugb_mhz = ugb_i / 1e6
print dc_gain_i
print pm_deg
print ugb_mhz

* ------------------------------------------------------------------------------
* Q common-mode loop
* ------------------------------------------------------------------------------
alter @v_inj_qp[acmag] = 1
alter @v_inj_qn[acmag] = 1
ac dec 40 1k 5g
set voltage_run = $curplot
let tv = -(v(bb_qp) + v(bb_qn)) / (v(sense_qp) + v(sense_qn))
alter @v_inj_qp[acmag] = 0
alter @v_inj_qn[acmag] = 0
alter @i_inj_qp[acmag] = 1
alter @i_inj_qn[acmag] = 1
ac dec 40 1k 5g
let forward = -(i(v_inj_qp) + i(v_inj_qn))
let ti  = (2 - forward) / forward
let t_q = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
alter @i_inj_qp[acmag] = 0
alter @i_inj_qn[acmag] = 0

let mag = db(t_q)
let ph  = 180 / pi * cph(t_q)
meas ac dc_gain_q find mag at=1k
meas ac low_phase_q find ph at=1k
meas ac ugb_q when mag=0 fall=last
meas ac phase_q find ph at=ugb_q
if dc_gain_q > 20
else
  echo "error: Q loop gain below 20 dB at 1 kHz"
  quit 1
end
if abs(low_phase_q) < 45
else
  echo "error: Q loop feedback has the wrong sign"
  quit 1
end
let pm_deg  = 180 + phase_q
let ugb_mhz = ugb_q / 1e6
print dc_gain_q
print pm_deg
print ugb_mhz

* ------------------------------------------------------------------------------
* Level-shift loop of bias_gen
* ------------------------------------------------------------------------------
alter @v_inj_shift[acmag] = 1
ac dec 40 1k 5g
set voltage_run = $curplot
let tv = -v(shift_out) / v(shift_in)
alter @v_inj_shift[acmag] = 0
alter @i_inj_shift[acmag] = 1
ac dec 40 1k 5g
let forward = -i(v_inj_shift)
let ti      = (1 - forward) / forward
let t_shift = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
alter @i_inj_shift[acmag] = 0

let mag = db(t_shift)
let ph  = 180 / pi * cph(t_shift)
meas ac shift_dc_gain_db find mag at=1k
meas ac low_phase_shift find ph at=1k
meas ac ugb_shift when mag=0 fall=last
meas ac phase_shift find ph at=ugb_shift
if shift_dc_gain_db > 10
else
  echo "error: level-shift loop gain below 10 dB at 1 kHz"
  quit 1
end
if abs(low_phase_shift) < 45
else
  echo "error: level-shift loop feedback has the wrong sign"
  quit 1
end
let pm_deg        = 180 + phase_shift
let shift_ugb_mhz = ugb_shift / 1e6
print shift_dc_gain_db
print pm_deg
print shift_ugb_mhz

* ------------------------------------------------------------------------------
* Beta-multiplier loop of bias_gen
* ------------------------------------------------------------------------------
* The multiplier is positive feedback, so its return is in phase with the
* injection and its gain must stay below 0 dB. Should it reach 0 dB, the
* crossing is judged by its phase margin like the other loops.
alter @v_inj_beta[acmag] = 1
ac dec 40 1k 5g
set voltage_run = $curplot
let tv = -v(beta_out) / v(beta_in)
alter @v_inj_beta[acmag] = 0
alter @i_inj_beta[acmag] = 1
ac dec 40 1k 5g
let forward = -i(v_inj_beta)
let ti     = (1 - forward) / forward
let t_beta = -({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
alter @i_inj_beta[acmag] = 0

let mag = db(t_beta)
let ph  = 180 / pi * cph(t_beta)
meas ac beta_dc_gain_db find mag at=1k
meas ac low_phase_beta find ph at=1k
if beta_dc_gain_db > -20
else
  echo "error: beta-multiplier loop gain below -20 dB at 1 kHz"
  quit 1
end
if abs(low_phase_beta) < 45
else
  echo "error: beta-multiplier loop is not positive feedback"
  quit 1
end
let beta_loop_gain_db = vecmax(mag)
print beta_dc_gain_db
print beta_loop_gain_db
if beta_loop_gain_db > 0
  meas ac ugb_beta when mag=0 cross=last
  meas ac phase_beta find ph at=ugb_beta
  let pm_deg = abs(phase_beta)
  print pm_deg
end
.endc

.end
