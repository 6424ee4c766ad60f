* startup_late_lo  gates with the LO started 3 us after en
* ==============================================================================
* startup_late_lo.sp  en rising with the LO held, LO started 3 us later
* ==============================================================================

.include fixtures.spice
.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The supply ramps in 1 us with en low. en rises at enable_on, long enough
* after the ramp for the ramp detector to have drained, with the LO
* held, so the tie releases before the LO starts 3 us later, against the
* sequence that the design needs. The run ends about 3.5 us after the LO
* starts, on a whole LO period.
.param enable_on   = 40u
.param lo_start    = {enable_on + 3u}
.param slow_period = {20 * lo_period}

vdd  vdd 0 pwl(0 0 1u {vdd})
ven  en_src 0 pwl(0 0 {enable_on} 0 {enable_on + 10n} {vdd})
ren  en_src en 1k
vref vref_src 0 0.55
rref vref_src vref_cm 1k

xlna rf emf lna_model
vrf  emf 0 0

* ------------------------------------------------------------------------------
* LO
* ------------------------------------------------------------------------------
* The LO runs at a twentieth of 2.42 GHz with 1 ns edges from lo_start.
.param slow_edge   = 1n
v_lo0   lo0_src   0 pulse(0 {vdd} {lo_start} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_lo90  lo90_src  0 pulse(0 {vdd} {lo_start + slow_period/4} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_lo180 lo180_src 0 pulse(0 {vdd} {lo_start + slow_period/2} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_lo270 lo270_src 0 pulse(0 {vdd} {lo_start + 3*slow_period/4} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
r_lo0   lo0_src   lo_0   100
r_lo90  lo90_src  lo_90  100
r_lo180 lo180_src lo_180 100
r_lo270 lo270_src lo_270 100

* ------------------------------------------------------------------------------
* Circuit and load
* ------------------------------------------------------------------------------
xdut vdd 0 en rf lo_0 lo_90 lo_180 lo_270 vref_cm bb_ip bb_in bb_qp bb_qn farlow_mixer

xbbf_i bb_ip bb_in en bbf_model
xbbf_q bb_qp bb_qn en bbf_model

.control
set num_threads=1
save xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie xdut.xgate_ia1.r xdut.xgate_ia2.r xdut.xgate_ib1.r xdut.xgate_ib2.r xdut.xgate_qa1.r xdut.xgate_qa2.r xdut.xgate_qb1.r xdut.xgate_qb2.r
let slow_period = 20 * lo_period
let run_end = 43u + slow_period * floor(3.5u / slow_period)
tran 1n $&run_end
write startup_late_lo.raw xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie xdut.xgate_ia1.r xdut.xgate_ia2.r xdut.xgate_ib1.r xdut.xgate_ib2.r xdut.xgate_qa1.r xdut.xgate_qa2.r xdut.xgate_qb1.r xdut.xgate_qb2.r
.endc

.end
