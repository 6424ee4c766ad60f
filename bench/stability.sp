* stability.sp  common-mode loop gain, I and Q, frozen LO
* ==============================================================================
* stability.sp  common-mode loop gain at the frozen-LO point
* ==============================================================================

.include fixtures.spice

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
.param b_lo = 0.25

vdd     vdd     0 {vdd}
ven     en_src   0 {vdd}
ren     en_src   en      1k
vref    vref_src 0 0.55
rref    vref_src vref_cm 1k

xlna    rf emf lna_model
vrf     emf 0 0

* frozen LO: lo_0 and lo_90 high, lo_180 and lo_270 low
v_lo0   lo0_src   0 {vdd}
v_lo90  lo90_src  0 {vdd}
v_lo180 lo180_src 0 0
v_lo270 lo270_src 0 0
r_lo0   lo0_src   lo_0   100
r_lo90  lo90_src  lo_90  100
r_lo180 lo180_src lo_180 100
r_lo270 lo270_src lo_270 100

* ------------------------------------------------------------------------------
* Circuit, as at the top level with the sense ports brought out
* ------------------------------------------------------------------------------
xbuf0   vdd vss en lo_0   lo_ip lo_buffer
xbuf180 vdd vss en lo_180 lo_in lo_buffer
xbuf90  vdd vss en lo_90  lo_qp lo_buffer
xbuf270 vdd vss en lo_270 lo_qn lo_buffer

xgia1 lo_ip rf  vb_mix gia1 vdd vss vctl tie en_b gate_coupler
xgia2 lo_in rf  vb_mix gia2 vdd vss vctl tie en_b gate_coupler
xgib1 lo_in vss vb_mix gib1 vdd vss vctl tie en_b gate_coupler
xgib2 lo_ip vss vb_mix gib2 vdd vss vctl tie en_b gate_coupler
xgqa1 lo_qp rf  vb_mix gqa1 vdd vss vctl tie en_b gate_coupler
xgqa2 lo_qn rf  vb_mix gqa2 vdd vss vctl tie en_b gate_coupler
xgqb1 lo_qn vss vb_mix gqb1 vdd vss vctl tie en_b gate_coupler
xgqb2 lo_qp vss vb_mix gqb2 vdd vss vctl tie en_b gate_coupler

xcore vdd vss gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2 bb_ip bb_in bb_qp bb_qn mixer_core
xbias vdd vss en beta shift vb_mix vbp vctl tie en_b beta shift bias_gen
xcmi  vdd vss en vbp vref_cm sense_ip sense_in bb_ip bb_in cm_loop
xcmq  vdd vss en vbp vref_cm sense_qp sense_qn bb_qp bb_qn cm_loop

vss     vss 0 0

* output wire, estimated
c_wire_ip bb_ip vss 50f
c_wire_in bb_in vss 50f
c_wire_qp bb_qp vss 50f
c_wire_qn bb_qn vss 50f

xbbf_i bb_ip bb_in en bbf_model
xbbf_q bb_qp bb_qn en bbf_model

* ------------------------------------------------------------------------------
* Frozen LO gate levels
* ------------------------------------------------------------------------------
* The gates are AC-coupled, so their operating point is set here. Each gate
* is held at its LO-high or LO-low level through 10 H, which is open at AC and
* leaves the coupling capacitors in charge of the gate impedance.
b_high  gate_high 0 v = v(vb_mix) + b_lo*{vdd}/2
b_low   gate_low  0 v = v(vb_mix) - b_lo*{vdd}/2
l_gia1  gia1 gate_high 10
l_gib2  gib2 gate_high 10
l_gia2  gia2 gate_low  10
l_gib1  gib1 gate_low  10
l_gqa1  gqa1 gate_high 10
l_gqb2  gqb2 gate_high 10
l_gqa2  gqa2 gate_low  10
l_gqb1  gqb1 gate_low  10

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
* Middlebrook voltage injection in common mode at the sense ports. The sense
* divider input (200 kohm, 56 fF bypass) is far above the 2.3 kohm output
* node up to the crossover, so T = -v(output)/v(sense) is the loop gain.
v_inj_ip sense_ip bb_ip dc 0 ac 1
v_inj_in sense_in bb_in dc 0 ac 1
v_inj_qp sense_qp bb_qp dc 0 ac 0
v_inj_qn sense_qn bb_qn dc 0 ac 0

.control
set num_threads=1
save bb_ip bb_in bb_qp bb_qn sense_ip sense_in sense_qp sense_qn

* I loop
ac dec 40 1k 5g
let t_i   = -(v(bb_ip) + v(bb_in)) / (v(sense_ip) + v(sense_in))
let mag_i = db(t_i)
let ph_i  = 180 / pi * cph(t_i)
meas ac dc_gain_i find mag_i at=1k
meas ac low_phase_i find ph_i at=1k
meas ac ugb_i when mag_i=0 fall=last
meas ac phase_i find ph_i at=ugb_i
if abs(low_phase_i) > 45
  echo "error: I loop feedback has the wrong sign"
  quit 1
end
if dc_gain_i < 20
  echo "error: I loop gain below 20 dB at 1 kHz"
  quit 1
end
let pm_deg  = 180 + phase_i
let ugb_mhz = ugb_i / 1e6
print dc_gain_i
print pm_deg
print ugb_mhz

* Q loop
alter @v_inj_ip[acmag] = 0
alter @v_inj_in[acmag] = 0
alter @v_inj_qp[acmag] = 1
alter @v_inj_qn[acmag] = 1
ac dec 40 1k 5g
let t_q   = -(v(bb_qp) + v(bb_qn)) / (v(sense_qp) + v(sense_qn))
let mag_q = db(t_q)
let ph_q  = 180 / pi * cph(t_q)
meas ac dc_gain_q find mag_q at=1k
meas ac low_phase_q find ph_q at=1k
meas ac ugb_q when mag_q=0 fall=last
meas ac phase_q find ph_q at=ugb_q
if abs(low_phase_q) > 45
  echo "error: Q loop feedback has the wrong sign"
  quit 1
end
if dc_gain_q < 20
  echo "error: Q loop gain below 20 dB at 1 kHz"
  quit 1
end
let pm_deg  = 180 + phase_q
let ugb_mhz = ugb_q / 1e6
print dc_gain_q
print pm_deg
print ugb_mhz
.endc

.end
