* startup_ramp  gates after a 100 us supply ramp with the LO running
* ==============================================================================
* startup_ramp.sp  100 us supply ramp, en tied to vdd, LO running
* ==============================================================================

.include fixtures.spice
.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The supply ramps in 100 us with en tied to it and the LO running from the
* start. The LO runs at a hundredth of 2.42 GHz through the ramp and at a
* twentieth after it, where the post step compares each gate with its r over
* the last 20 periods.
.param ramp_time   = 100u
.param ramp_period = {100 * lo_period}
.param slow_period = {20 * lo_period}
.param ramp_stop   = {ramp_period * floor(ramp_time / ramp_period)}

vdd  vdd 0 pwl(0 0 {ramp_time} {vdd})
ven  en_src 0 pwl(0 0 {ramp_time} {vdd})
ren  en_src en 1k
vref vref_src 0 0.55
rref vref_src vref_cm 1k

xlna rf emf lna_model
vrf  emf 0 0

* ------------------------------------------------------------------------------
* LO
* ------------------------------------------------------------------------------
* Each phase follows the supply, as a buffer input would. The rate changes
* at the start of a period of both rates.
.param slow_edge   = 1n
v_r0   r0   0 pulse(0 1 0 {slow_edge} {slow_edge} {ramp_period/2 - slow_edge} {ramp_period})
v_r90  r90  0 pulse(0 1 {ramp_period/4} {slow_edge} {slow_edge} {ramp_period/2 - slow_edge} {ramp_period})
v_r180 r180 0 pulse(0 1 {ramp_period/2} {slow_edge} {slow_edge} {ramp_period/2 - slow_edge} {ramp_period})
v_r270 r270 0 pulse(0 1 {3*ramp_period/4} {slow_edge} {slow_edge} {ramp_period/2 - slow_edge} {ramp_period})
v_s0   s0   0 pulse(0 1 {ramp_stop} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_s90  s90  0 pulse(0 1 {ramp_stop + slow_period/4} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_s180 s180 0 pulse(0 1 {ramp_stop + slow_period/2} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_s270 s270 0 pulse(0 1 {ramp_stop + 3*slow_period/4} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
b_lo0   lo0_src   0 v = v(vdd) * (time < ramp_stop ? v(r0)   : v(s0))
b_lo90  lo90_src  0 v = v(vdd) * (time < ramp_stop ? v(r90)  : v(s90))
b_lo180 lo180_src 0 v = v(vdd) * (time < ramp_stop ? v(r180) : v(s180))
b_lo270 lo270_src 0 v = v(vdd) * (time < ramp_stop ? v(r270) : v(s270))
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
let ramp_period = 100 * lo_period
let slow_period = 20 * lo_period
let run_end = ramp_period * floor(100u / ramp_period) + slow_period * floor(12u / slow_period)
tran 2n $&run_end
write startup_ramp.raw xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie xdut.xgate_ia1.r xdut.xgate_ia2.r xdut.xgate_ib1.r xdut.xgate_ib2.r xdut.xgate_qa1.r xdut.xgate_qa2.r xdut.xgate_qb1.r xdut.xgate_qb2.r
.endc

.end
