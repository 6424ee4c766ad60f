* ==============================================================================
* noise.sp  DSB noise figure estimate with the LO frozen
* ==============================================================================

* ngspice has no periodic noise analysis, so the noise figure is an estimate.
* The LO is frozen in each of its two states, and .noise gives the differential
* I output PSD at 20 MHz in each, less the part of the 50 ohm source, which a
* frozen LO passes at the IF unconverted. A square LO spends half of each cycle
* in each state, so the circuit's noise is the mean of the two PSDs. The source
* noise is DSB: 4kT*50 ohm at both sidebands, each through the conversion gain
* from the source EMF, which the transient at the end measures.

.include fixtures.spice

.param b        = 0.25
.param swing    = {b*vdd/2}
.param emf_amp  = {sqrt(8*50*1e-3*10**(-40/10))}
.param lo_period = 413.2231p

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
v_vdd   vdd     0  {vdd}
v_vss   vss     0  0
v_en    en_src   0  {vdd}
r_en    en_src   en       1k
v_ref   vref_src 0  0.55
r_ref   vref_src vref_cm  1k

* ------------------------------------------------------------------------------
* RF source, -40 dBm available
* ------------------------------------------------------------------------------
v_emf   emf 0 dc 0 ac 1 sin(0 {emf_amp} 2.44g)
xlna    rf emf lna_model

* ------------------------------------------------------------------------------
* LO phases
* ------------------------------------------------------------------------------
xlo_0   lo_0   lo_source delay=0               start=0
xlo_90  lo_90  lo_source delay={lo_period/4}   start=0
xlo_180 lo_180 lo_source delay=0               start=1
xlo_270 lo_270 lo_source delay={lo_period/4}   start=1

* ------------------------------------------------------------------------------
* Device under test and filter load
* ------------------------------------------------------------------------------
xdut    vdd vss en rf lo_0 lo_90 lo_180 lo_270 vref_cm bb_ip bb_in bb_qp bb_qn farlow_mixer
xbbf_i  bb_ip bb_in en bbf_model
xbbf_q  bb_qp bb_qn en bbf_model

* ------------------------------------------------------------------------------
* Frozen gate levels
* ------------------------------------------------------------------------------
* Each gate is held at vb_mix plus or minus swing by a 10 H choke from a source
* that follows vb_mix. The choke is noiseless and is 1.3 Gohm at 20 MHz, far
* above R_G. v_state (+1 or -1) selects the state. It is set to 0 before the
* transient, where each source follows its gate's LO instead, so that the
* operating point has every gate at its LO-running level, as the settling
* switches set it, with no current in the chokes.
v_state state 0 dc 0
b_ia1   hold_ia1 0 v = v(xdut.vb_mix) + v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_ip)/vdd - 1)
b_ia2   hold_ia2 0 v = v(xdut.vb_mix) - v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_in)/vdd - 1)
b_ib1   hold_ib1 0 v = v(xdut.vb_mix) - v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_in)/vdd - 1)
b_ib2   hold_ib2 0 v = v(xdut.vb_mix) + v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_ip)/vdd - 1)
b_qa1   hold_qa1 0 v = v(xdut.vb_mix) + v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_qp)/vdd - 1)
b_qa2   hold_qa2 0 v = v(xdut.vb_mix) - v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_qn)/vdd - 1)
b_qb1   hold_qb1 0 v = v(xdut.vb_mix) - v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_qn)/vdd - 1)
b_qb2   hold_qb2 0 v = v(xdut.vb_mix) + v(state)*swing
+         + (1 - abs(v(state)))*swing*(2*v(xdut.lo_qp)/vdd - 1)
l_ia1   hold_ia1 xdut.gia1 10
l_ia2   hold_ia2 xdut.gia2 10
l_ib1   hold_ib1 xdut.gib1 10
l_ib2   hold_ib2 xdut.gib2 10
l_qa1   hold_qa1 xdut.gqa1 10
l_qa2   hold_qa2 xdut.gqa2 10
l_qb1   hold_qb1 xdut.gqb1 10
l_qb2   hold_qb2 xdut.gqb2 10

* ------------------------------------------------------------------------------
* Start of the transient
* ------------------------------------------------------------------------------
* The settling switches put every gate at its LO-running level in the
* operating point, so the loops start balanced. The DC value keeps the
* switches open in the .noise operating points.
v_settle settle 0 dc 0 pwl(0 2 1n 2 2n 1 20n 1 20.1n 0)
xset_ia1 xdut.gia1 xdut.lo_ip xdut.vb_mix settle gate_settle swing={swing}
xset_ia2 xdut.gia2 xdut.lo_in xdut.vb_mix settle gate_settle swing={swing}
xset_ib1 xdut.gib1 xdut.lo_in xdut.vb_mix settle gate_settle swing={swing}
xset_ib2 xdut.gib2 xdut.lo_ip xdut.vb_mix settle gate_settle swing={swing}
xset_qa1 xdut.gqa1 xdut.lo_qp xdut.vb_mix settle gate_settle swing={swing}
xset_qa2 xdut.gqa2 xdut.lo_qn xdut.vb_mix settle gate_settle swing={swing}
xset_qb1 xdut.gqb1 xdut.lo_qn xdut.vb_mix settle gate_settle swing={swing}
xset_qb2 xdut.gqb2 xdut.lo_qp xdut.vb_mix settle gate_settle swing={swing}

.control
set num_threads=1
set gates = ( ia1 ia2 ib1 ib2 qa1 qa2 qb1 qb2 )

* R_G devices of one gate_coupler, named as in its netlist
set rg_prefix  = onoise.m
set rg_devices = ( xma1 xma2 xma3 xma4 xma5 xma6 xma7 xma8 xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmb7 xmb8 )
set rg_model   = msky130_fd_pr__pfet_01v8

op
let supply = v(vdd)
set supply = $&supply

* ------------------------------------------------------------------------------
* State 1: lo_0 and lo_90 high
* ------------------------------------------------------------------------------
alter v_state dc = 1
alter v.xlo_0.v_lo   dc = $supply
alter v.xlo_90.v_lo  dc = $supply
alter v.xlo_180.v_lo dc = 0
alter v.xlo_270.v_lo dc = 0
noise v(bb_ip,bb_in) v_emf lin 1 20meg 20meg 1
let noise_i_state1 = onoise_spectrum^2 - onoise_r.xlna.r_source^2
let rg_sum = 0
let rg_found = 0
let rg_count = 0
foreach gate $gates
  foreach device $rg_devices
    let rg_count = rg_count + 1
    let rg_part = 0
    let rg_part = {$rg_prefix}.xdut.xgate_{$gate}.{$device}.{$rg_model}^2
    if rg_part > 0
      let rg_sum = rg_sum + rg_part
      let rg_found = rg_found + 1
    end
  end
end
if rg_found = rg_count
  let rg_i_state1 = rg_sum
  print noise_i_state1 rg_i_state1
else
  echo "Error: the R_G paths gave $&rg_found noise sources, not $&rg_count"
end

* ------------------------------------------------------------------------------
* State 2: lo_180 and lo_270 high
* ------------------------------------------------------------------------------
alter v_state dc = -1
alter v.xlo_0.v_lo   dc = 0
alter v.xlo_90.v_lo  dc = 0
alter v.xlo_180.v_lo dc = $supply
alter v.xlo_270.v_lo dc = $supply
noise v(bb_ip,bb_in) v_emf lin 1 20meg 20meg 1
let noise_i_state2 = onoise_spectrum^2 - onoise_r.xlna.r_source^2
let rg_sum = 0
let rg_found = 0
let rg_count = 0
foreach gate $gates
  foreach device $rg_devices
    let rg_count = rg_count + 1
    let rg_part = 0
    let rg_part = {$rg_prefix}.xdut.xgate_{$gate}.{$device}.{$rg_model}^2
    if rg_part > 0
      let rg_sum = rg_sum + rg_part
      let rg_found = rg_found + 1
    end
  end
end
if rg_found = rg_count
  let rg_i_state2 = rg_sum
  print noise_i_state2 rg_i_state2
else
  echo "Error: the R_G paths gave $&rg_found noise sources, not $&rg_count"
end

* ------------------------------------------------------------------------------
* Conversion gain from the EMF, LO running
* ------------------------------------------------------------------------------
alter v_state dc = 0
save v(rf) v(bb_ip) v(bb_in) v(emf)
tran 2p 90n 0 5p
write noise.raw v(rf) v(bb_ip) v(bb_in) v(emf)
.endc

.end
