* farlow-mixer DSB noise figure estimate, gates frozen at phases of one LO period
* ==============================================================================
* noise.sp  DSB noise figure estimate from frozen LO phases
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param rf_emf={sqrt(8*50*1e-3*10**(-40/10))}
.param phases=16
.csparam phases={phases}

v_emf  emf 0 dc 0 ac 1 sin(0 {rf_emf} 2.44g)

* ------------------------------------------------------------------------------
* Frozen levels
* ------------------------------------------------------------------------------
* Each gate is held at its level at the phase, and each slow node (outputs,
* vb_mix, CM loop control) at its mean, through a 10 H choke, which is
* 1.26 Gohm at 20 MHz and leaves the circuit's own impedances in charge at the
* IF. The switches are open in the transient and closed for the .noise runs,
* so the chokes carry no current while the LO runs.
v_hold  hold 0 dc 0
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

v_ia1  level_ia1  0 dc 0
v_ia2  level_ia2  0 dc 0
v_ib1  level_ib1  0 dc 0
v_ib2  level_ib2  0 dc 0
v_qa1  level_qa1  0 dc 0
v_qa2  level_qa2  0 dc 0
v_qb1  level_qb1  0 dc 0
v_qb2  level_qb2  0 dc 0
v_ip   level_ip   0 dc 0
v_in   level_in   0 dc 0
v_qp   level_qp   0 dc 0
v_qn   level_qn   0 dc 0
v_vb   level_vb   0 dc 0
v_cmi  level_cmi  0 dc 0
v_cmq  level_cmq  0 dc 0

s_ia1  level_ia1  choke_ia1  hold 0 hold_switch
s_ia2  level_ia2  choke_ia2  hold 0 hold_switch
s_ib1  level_ib1  choke_ib1  hold 0 hold_switch
s_ib2  level_ib2  choke_ib2  hold 0 hold_switch
s_qa1  level_qa1  choke_qa1  hold 0 hold_switch
s_qa2  level_qa2  choke_qa2  hold 0 hold_switch
s_qb1  level_qb1  choke_qb1  hold 0 hold_switch
s_qb2  level_qb2  choke_qb2  hold 0 hold_switch
s_ip   level_ip   choke_ip   hold 0 hold_switch
s_in   level_in   choke_in   hold 0 hold_switch
s_qp   level_qp   choke_qp   hold 0 hold_switch
s_qn   level_qn   choke_qn   hold 0 hold_switch
s_vb   level_vb   choke_vb   hold 0 hold_switch
s_cmi  level_cmi  choke_cmi  hold 0 hold_switch
s_cmq  level_cmq  choke_cmq  hold 0 hold_switch

l_ia1  choke_ia1  xdut.gia1  10
l_ia2  choke_ia2  xdut.gia2  10
l_ib1  choke_ib1  xdut.gib1  10
l_ib2  choke_ib2  xdut.gib2  10
l_qa1  choke_qa1  xdut.gqa1  10
l_qa2  choke_qa2  xdut.gqa2  10
l_qb1  choke_qb1  xdut.gqb1  10
l_qb2  choke_qb2  xdut.gqb2  10
l_ip   choke_ip   bb_ip      10
l_in   choke_in   bb_in      10
l_qp   choke_qp   bb_qp      10
l_qn   choke_qn   bb_qn      10
l_vb   choke_vb   xdut.vb_mix       10
l_cmi  choke_cmi  xdut.xcm_i.gate   10
l_cmq  choke_cmq  xdut.xcm_q.gate   10

.control
set num_threads=1

* ------------------------------------------------------------------------------
* LO running, gain from the EMF and the levels of one LO period
* ------------------------------------------------------------------------------
save v(rf) v(emf) v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(lo_0) v(lo_90)
+    v(xdut.vb_mix) v(xdut.xcm_i.gate) v(xdut.xcm_q.gate)
+    v(xdut.gia1) v(xdut.gia2) v(xdut.gib1) v(xdut.gib2) v(xdut.gqa1) v(xdut.gqa2) v(xdut.gqb1) v(xdut.gqb2)
tran 2p 90n
write noise.raw v(rf) v(emf) v(bb_ip) v(bb_in)
set run = $curplot

* The last whole LO period before 90 ns starts on a rising edge of lo_0.
let supply = v(vdd)[0]
let first  = floor(90e-9 / lo_period - 1) * lo_period
let count  = phases
set gates   = ( ia1 ia2 ib1 ib2 qa1 qa2 qb1 qb2 )
set outputs = ( ip in qp qn )
set slow    = ( ip in qp qn vb cmi cmq )
foreach gate $gates
  let at_{$gate} = vector(count)
end
let at_lo_0  = vector(count)
let at_lo_90 = vector(count)
let phase = 0
while phase < count
  let moment = first + phase * lo_period / count
  foreach gate $gates
    meas tran level find v(xdut.g{$gate}) at=$&moment
    let at_{$gate}[phase] = level
  end
  meas tran level find v(lo_0) at=$&moment
  let at_lo_0[phase] = level
  meas tran level find v(lo_90) at=$&moment
  let at_lo_90[phase] = level
  let phase = phase + 1
end
foreach output $outputs
  meas tran mean_{$output} avg v(bb_{$output}) from=40n to=90n
end
meas tran mean_vb  avg v(xdut.vb_mix)     from=40n to=90n
meas tran mean_cmi avg v(xdut.xcm_i.gate) from=40n to=90n
meas tran mean_cmq avg v(xdut.xcm_q.gate) from=40n to=90n

setplot new
set levels = $curplot
let phase = vector(phases)
foreach gate $gates
  let gate_{$gate} = {$run}.at_{$gate}
end
let lo_0  = {$run}.at_lo_0
let lo_90 = {$run}.at_lo_90
write noise_levels.raw phase gate_ia1 gate_ia2 gate_ib1 gate_ib2 gate_qa1 gate_qa2 gate_qb1 gate_qb2 lo_0 lo_90

* ------------------------------------------------------------------------------
* One .noise run a phase, gates and outputs frozen
* ------------------------------------------------------------------------------
setplot $run
delete all
alter v_hold dc = 1
foreach node $slow
  let level = mean_{$node}
  alter v_{$node} dc = $&level
end
let phase = 0
while phase < count
  setplot $run
  foreach gate $gates
    let level = at_{$gate}[phase]
    alter v_{$gate} dc = $&level
  end
  let high = supply * (at_lo_0[phase] gt supply / 2)
  let low  = supply - high
  alter v.xlo0.v_lo   dc = $&high
  alter v.xlo180.v_lo dc = $&low
  let high = supply * (at_lo_90[phase] gt supply / 2)
  let low  = supply - high
  alter v.xlo90.v_lo  dc = $&high
  alter v.xlo270.v_lo dc = $&low
  let number = phase
  set suffix = "$&number"
  noise v(bb_ip,bb_in) v_emf lin 1 20meg 20meg 1
  write noise_phase_{$suffix}.raw
  setplot $run
  let phase = phase + 1
end
.endc

.end
