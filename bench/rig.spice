* ==============================================================================
* rig.spice  supplies, LO, loads and gate settling of the transient benches
* ==============================================================================

.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vsup   vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 1k
vref   vref_src 0 0.55
rref   vref_src vref_cm 1k

* ------------------------------------------------------------------------------
* LO phases, each a quarter period after the one before
* ------------------------------------------------------------------------------
xlo0   lo_0   lo_source delay=0              start=0
xlo90  lo_90  lo_source delay={lo_period/4}  start=0
xlo180 lo_180 lo_source delay=0              start=1
xlo270 lo_270 lo_source delay={lo_period/4}  start=1

* ------------------------------------------------------------------------------
* Mixer and filter inputs
* ------------------------------------------------------------------------------
xlna   rf emf lna_model
xdut   vdd 0 en rf lo_0 lo_90 lo_180 lo_270 vref_cm bb_ip bb_in bb_qp bb_qn farlow_mixer
xbbi   bb_ip bb_in en bbf_model
xbbq   bb_qp bb_qn en bbf_model

* ------------------------------------------------------------------------------
* Gate settling, first 20 ns, from the LO-running levels
* ------------------------------------------------------------------------------
* The DC value of 0 keeps the switches open in a plain operating point, such
* as that of a .noise run, while a transient starts from the value at t = 0.
* The bootstrap node r of each coupler swings about vb_mix and R_G's gate node
* rg about vctl, with the shares that the mismatch bench reads at tt. Both start
* at their LO-running levels too, because at their DC R_G of every LO-low gate
* conducts hard and pulls vb_mix down at the start.
.param settle_swing={0.25*vdd/2}
.param bootstrap_swing={0.24*vdd/2}
.param control_swing={0.28*vdd/2}
vsettle settle 0 dc 0 pwl(0 2 1n 2 2n 1 20n 1 20.1n 0)

* Each gate settles to vb_mix plus its own shift, 0 V unless a bench sets it.
v_shift_ia1 shift_ia1 0 dc 0
v_shift_ia2 shift_ia2 0 dc 0
v_shift_ib1 shift_ib1 0 dc 0
v_shift_ib2 shift_ib2 0 dc 0
v_shift_qa1 shift_qa1 0 dc 0
v_shift_qa2 shift_qa2 0 dc 0
v_shift_qb1 shift_qb1 0 dc 0
v_shift_qb2 shift_qb2 0 dc 0

xsia1  xdut.gia1 xdut.lo_ip xdut.vb_mix shift_ia1 settle gate_settle swing={settle_swing}
xsia2  xdut.gia2 xdut.lo_in xdut.vb_mix shift_ia2 settle gate_settle swing={settle_swing}
xsib1  xdut.gib1 xdut.lo_in xdut.vb_mix shift_ib1 settle gate_settle swing={settle_swing}
xsib2  xdut.gib2 xdut.lo_ip xdut.vb_mix shift_ib2 settle gate_settle swing={settle_swing}
xsqa1  xdut.gqa1 xdut.lo_qp xdut.vb_mix shift_qa1 settle gate_settle swing={settle_swing}
xsqa2  xdut.gqa2 xdut.lo_qn xdut.vb_mix shift_qa2 settle gate_settle swing={settle_swing}
xsqb1  xdut.gqb1 xdut.lo_qn xdut.vb_mix shift_qb1 settle gate_settle swing={settle_swing}
xsqb2  xdut.gqb2 xdut.lo_qp xdut.vb_mix shift_qb2 settle gate_settle swing={settle_swing}

xsria1  xdut.xgate_ia1.r  xdut.lo_ip xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsria2  xdut.xgate_ia2.r  xdut.lo_in xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrib1  xdut.xgate_ib1.r  xdut.lo_in xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrib2  xdut.xgate_ib2.r  xdut.lo_ip xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqa1  xdut.xgate_qa1.r  xdut.lo_qp xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqa2  xdut.xgate_qa2.r  xdut.lo_qn xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqb1  xdut.xgate_qb1.r  xdut.lo_qn xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}
xsrqb2  xdut.xgate_qb2.r  xdut.lo_qp xdut.vb_mix 0 settle gate_settle swing={bootstrap_swing}

xsgia1  xdut.xgate_ia1.rg xdut.lo_ip xdut.vctl   0 settle gate_settle swing={control_swing}
xsgia2  xdut.xgate_ia2.rg xdut.lo_in xdut.vctl   0 settle gate_settle swing={control_swing}
xsgib1  xdut.xgate_ib1.rg xdut.lo_in xdut.vctl   0 settle gate_settle swing={control_swing}
xsgib2  xdut.xgate_ib2.rg xdut.lo_ip xdut.vctl   0 settle gate_settle swing={control_swing}
xsgqa1  xdut.xgate_qa1.rg xdut.lo_qp xdut.vctl   0 settle gate_settle swing={control_swing}
xsgqa2  xdut.xgate_qa2.rg xdut.lo_qn xdut.vctl   0 settle gate_settle swing={control_swing}
xsgqb1  xdut.xgate_qb1.rg xdut.lo_qn xdut.vctl   0 settle gate_settle swing={control_swing}
xsgqb2  xdut.xgate_qb2.rg xdut.lo_qp xdut.vctl   0 settle gate_settle swing={control_swing}
