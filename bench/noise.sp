* farlow-mixer DSB noise figure estimate, gates frozen at phases of one LO period
* ==============================================================================
* noise.sp  DSB noise figure estimate from frozen LO phases
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param rf_emf={sqrt(8*50*1e-3*10**(-40/10))}
.param phases=16
.csparam phases={phases}

v_emf  emf 0 dc 0 ac 1 sin(0 {rf_emf} {rf_frequency})

* ------------------------------------------------------------------------------
* Frozen levels
* ------------------------------------------------------------------------------
* Each gate, each coupler's bootstrap node r and R_G gate node rg is held at
* its level at the phase, and each slow node (outputs, vb_mix, vctl, CM loop
* control) at its mean, through a 10 H choke, which is 1.26 Gohm at 20 MHz and
* leaves the circuit's own impedances in charge at the IF. r and rg follow the
* LO through their MIM dividers, so a plain operating point puts them at their
* DC and gives R_G the whole gate swing. The switches are open in the
* transient and closed for the .noise runs, so the chokes carry no current
* while the LO runs.
v_hold  hold 0 dc 0
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* The 1 fF keeps the choke node from forming a 10 fs time constant with the
* open switch, which stopped the transient at its first step.
.subckt frozen node control
v_level  level  0      dc 0
s_close  level  choke  control 0 hold_switch
c_choke  choke  0      1f
l_choke  choke  node   10
.ends

xhold_ia1     xdut.gia1            hold frozen
xhold_ia2     xdut.gia2            hold frozen
xhold_ib1     xdut.gib1            hold frozen
xhold_ib2     xdut.gib2            hold frozen
xhold_qa1     xdut.gqa1            hold frozen
xhold_qa2     xdut.gqa2            hold frozen
xhold_qb1     xdut.gqb1            hold frozen
xhold_qb2     xdut.gqb2            hold frozen

xhold_r_ia1   xdut.xgate_ia1.r     hold frozen
xhold_r_ia2   xdut.xgate_ia2.r     hold frozen
xhold_r_ib1   xdut.xgate_ib1.r     hold frozen
xhold_r_ib2   xdut.xgate_ib2.r     hold frozen
xhold_r_qa1   xdut.xgate_qa1.r     hold frozen
xhold_r_qa2   xdut.xgate_qa2.r     hold frozen
xhold_r_qb1   xdut.xgate_qb1.r     hold frozen
xhold_r_qb2   xdut.xgate_qb2.r     hold frozen

xhold_rg_ia1  xdut.xgate_ia1.rg    hold frozen
xhold_rg_ia2  xdut.xgate_ia2.rg    hold frozen
xhold_rg_ib1  xdut.xgate_ib1.rg    hold frozen
xhold_rg_ib2  xdut.xgate_ib2.rg    hold frozen
xhold_rg_qa1  xdut.xgate_qa1.rg    hold frozen
xhold_rg_qa2  xdut.xgate_qa2.rg    hold frozen
xhold_rg_qb1  xdut.xgate_qb1.rg    hold frozen
xhold_rg_qb2  xdut.xgate_qb2.rg    hold frozen

xhold_ip      bb_ip                hold frozen
xhold_in      bb_in                hold frozen
xhold_qp      bb_qp                hold frozen
xhold_qn      bb_qn                hold frozen
xhold_vb      xdut.vb_mix          hold frozen
xhold_vctl    xdut.vctl            hold frozen
xhold_cmi     xdut.xcm_i.gate      hold frozen
xhold_cmq     xdut.xcm_q.gate      hold frozen

.control
set num_threads=1

* ------------------------------------------------------------------------------
* LO running, gain from the EMF and the levels of one LO period
* ------------------------------------------------------------------------------
save v(rf) v(emf) v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(lo_0) v(lo_90)
+    v(xdut.vb_mix) v(xdut.vctl) v(xdut.xcm_i.gate) v(xdut.xcm_q.gate)
+    v(xdut.gia1) v(xdut.gia2) v(xdut.gib1) v(xdut.gib2) v(xdut.gqa1) v(xdut.gqa2) v(xdut.gqb1) v(xdut.gqb2)
+    v(xdut.xgate_ia1.r) v(xdut.xgate_ia2.r) v(xdut.xgate_ib1.r) v(xdut.xgate_ib2.r)
+    v(xdut.xgate_qa1.r) v(xdut.xgate_qa2.r) v(xdut.xgate_qb1.r) v(xdut.xgate_qb2.r)
+    v(xdut.xgate_ia1.rg) v(xdut.xgate_ia2.rg) v(xdut.xgate_ib1.rg) v(xdut.xgate_ib2.rg)
+    v(xdut.xgate_qa1.rg) v(xdut.xgate_qa2.rg) v(xdut.xgate_qb1.rg) v(xdut.xgate_qb2.rg)
tran 2p 90n
write noise.raw v(rf) v(emf) v(bb_ip) v(bb_in)
set run = $curplot

* The last whole LO period before 90 ns starts on a rising edge of lo_0.
let supply = v(vdd)[0]
let first  = floor(90e-9 / lo_period - 1) * lo_period
let count  = phases
set gates   = ( ia1 ia2 ib1 ib2 qa1 qa2 qb1 qb2 )
set outputs = ( ip in qp qn )
foreach gate $gates
  let at_{$gate}    = vector(count)
  let at_r_{$gate}  = vector(count)
  let at_rg_{$gate} = vector(count)
end
let at_lo_0  = vector(count)
let at_lo_90 = vector(count)
let phase = 0
while phase < count
  let moment = first + phase * lo_period / count
  foreach gate $gates
    meas tran level find v(xdut.g{$gate}) at=$&moment
    let at_{$gate}[phase] = level
    meas tran level find v(xdut.xgate_{$gate}.r) at=$&moment
    let at_r_{$gate}[phase] = level
    meas tran level find v(xdut.xgate_{$gate}.rg) at=$&moment
    let at_rg_{$gate}[phase] = level
  end
  meas tran level find v(lo_0) at=$&moment
  let at_lo_0[phase] = level
  meas tran level find v(lo_90) at=$&moment
  let at_lo_90[phase] = level
  let phase = phase + 1
end

* slow nodes, means over the last 50 ns
foreach output $outputs
  meas tran mean_{$output} avg v(bb_{$output}) from=40n to=90n
end
meas tran mean_vb   avg v(xdut.vb_mix)     from=40n to=90n
meas tran mean_vctl avg v(xdut.vctl)       from=40n to=90n
meas tran mean_cmi  avg v(xdut.xcm_i.gate) from=40n to=90n
meas tran mean_cmq  avg v(xdut.xcm_q.gate) from=40n to=90n

setplot new
set levels = $curplot
let phase = vector(phases)
foreach gate $gates
  let gate_{$gate} = {$run}.at_{$gate}
  let r_{$gate}    = {$run}.at_r_{$gate}
  let rg_{$gate}   = {$run}.at_rg_{$gate}
end
let lo_0  = {$run}.at_lo_0
let lo_90 = {$run}.at_lo_90
write noise_levels.raw phase gate_ia1 gate_ia2 gate_ib1 gate_ib2 gate_qa1 gate_qa2 gate_qb1 gate_qb2
+     r_ia1 r_ia2 r_ib1 r_ib2 r_qa1 r_qa2 r_qb1 r_qb2
+     rg_ia1 rg_ia2 rg_ib1 rg_ib2 rg_qa1 rg_qa2 rg_qb1 rg_qb2 lo_0 lo_90

* ------------------------------------------------------------------------------
* One .noise run a phase, fast nodes at the phase and slow nodes at their means
* ------------------------------------------------------------------------------
setplot $run
delete all
alter v_hold dc = 1
foreach node ip in qp qn vb vctl cmi cmq
  let level = mean_{$node}
  alter v.xhold_{$node}.v_level dc = $&level
end
let phase = 0
while phase < count
  setplot $run
  foreach gate $gates
    let level = at_{$gate}[phase]
    alter v.xhold_{$gate}.v_level dc = $&level
    let level = at_r_{$gate}[phase]
    alter v.xhold_r_{$gate}.v_level dc = $&level
    let level = at_rg_{$gate}[phase]
    alter v.xhold_rg_{$gate}.v_level dc = $&level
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
