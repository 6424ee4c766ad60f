* farlow-mixer model fit, gate drive and LO-only output current
* ==============================================================================
* drive.sp  gate waveforms of the drive blocks with the outputs held
* ==============================================================================

.include header.spice
.include cells.spice
.include fixtures.spice
.include farlow_mixer.spice
.include levels.spice

.param settle_swing={0.25*vdd/2}
.param bootstrap_swing={0.24*vdd/2}
.param control_swing={0.28*vdd/2}

* ------------------------------------------------------------------------------
* Supplies, LO and rf
* ------------------------------------------------------------------------------
vsup   vdd 0 {vdd}
ven    en  0 {vdd}

xlo0   lo_0   lo_source delay=0              start=0
xlo90  lo_90  lo_source delay={lo_period/4}  start=0
xlo180 lo_180 lo_source delay=0              start=1
xlo270 lo_270 lo_source delay={lo_period/4}  start=1

xlna   rf emf lna_model
vemf   emf 0 0

* ------------------------------------------------------------------------------
* Drive blocks and core, outputs held at the common mode
* ------------------------------------------------------------------------------
xbias     vdd 0 en beta shift vb_mix vbp vctl tie en_b beta shift bias_gen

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

xwire     0 rf lo_ip lo_in lo_qp lo_qn gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2
+         bb_ip bb_in bb_qp bb_qn vb_mix vbp farlow_wire_loads

v_ip   bb_ip 0 {output_cm}
v_in   bb_in 0 {output_cm}
v_qp   bb_qp 0 {output_cm}
v_qn   bb_qn 0 {output_cm}

* ------------------------------------------------------------------------------
* Gate settling, as in the rig, released at 10 ns
* ------------------------------------------------------------------------------
vsettle settle 0 dc 0 pwl(0 2 1n 2 2n 1 10n 1 10.1n 0)

xsia1  gia1 lo_ip vb_mix 0 settle gate_settle swing={settle_swing}
xsia2  gia2 lo_in vb_mix 0 settle gate_settle swing={settle_swing}
xsib1  gib1 lo_in vb_mix 0 settle gate_settle swing={settle_swing}
xsib2  gib2 lo_ip vb_mix 0 settle gate_settle swing={settle_swing}
xsqa1  gqa1 lo_qp vb_mix 0 settle gate_settle swing={settle_swing}
xsqa2  gqa2 lo_qn vb_mix 0 settle gate_settle swing={settle_swing}
xsqb1  gqb1 lo_qn vb_mix 0 settle gate_settle swing={settle_swing}
xsqb2  gqb2 lo_qp vb_mix 0 settle gate_settle swing={settle_swing}

xsria1 xgate_ia1.r lo_ip vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsria2 xgate_ia2.r lo_in vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrib1 xgate_ib1.r lo_in vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrib2 xgate_ib2.r lo_ip vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqa1 xgate_qa1.r lo_qp vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqa2 xgate_qa2.r lo_qn vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqb1 xgate_qb1.r lo_qn vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqb2 xgate_qb2.r lo_qp vb_mix 0 settle gate_settle swing={bootstrap_swing}

xsgia1 xgate_ia1.rg lo_ip vctl 0 settle gate_settle swing={control_swing}
xsgia2 xgate_ia2.rg lo_in vctl 0 settle gate_settle swing={control_swing}
xsgib1 xgate_ib1.rg lo_in vctl 0 settle gate_settle swing={control_swing}
xsgib2 xgate_ib2.rg lo_ip vctl 0 settle gate_settle swing={control_swing}
xsgqa1 xgate_qa1.rg lo_qp vctl 0 settle gate_settle swing={control_swing}
xsgqa2 xgate_qa2.rg lo_qn vctl 0 settle gate_settle swing={control_swing}
xsgqb1 xgate_qb1.rg lo_qn vctl 0 settle gate_settle swing={control_swing}
xsgqb2 xgate_qb2.rg lo_qp vctl 0 settle gate_settle swing={control_swing}

* ------------------------------------------------------------------------------
* Run, eight LO periods after the release
* ------------------------------------------------------------------------------
.save v(lo_0) v(lo_90) v(vb_mix) v(vctl) i(v_ip) i(v_in) i(v_qp) i(v_qn)
+     v(gia1) v(gia2) v(gib1) v(gib2) v(gqa1) v(gqa2) v(gqb1) v(gqb2)
+     v(xgate_ia1.r) v(xgate_ia2.r) v(xgate_ib1.r) v(xgate_ib2.r)
+     v(xgate_qa1.r) v(xgate_qa2.r) v(xgate_qb1.r) v(xgate_qb2.r)
+     v(xgate_ia1.rg) v(xgate_ia2.rg) v(xgate_ib1.rg) v(xgate_ib2.rg)
+     v(xgate_qa1.rg) v(xgate_qa2.rg) v(xgate_qb1.rg) v(xgate_qb2.rg)
.tran 2p 16n

.control
set num_threads=1
run
write drive.raw
.endc

.end
