* startup  bias start-up from a supply ramp and from en
* ==============================================================================
* startup.sp  bias start-up, gate settling, power-down current and en restart
* ==============================================================================

.include fixtures.spice
.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The supply ramps in 1 us with en tied to it and the LO held. The tie holds
* until several us after the ramp, and the post step checks the gates 2 us
* after it releases. en is low from enable_off to enable_on, the LO starts
* before en rises again, and the gates are checked over the last 20 LO periods
* of the run, about 2 us after that tie releases. Each gate is compared with
* its own bootstrap node r, which R_X holds at vb_mix within ns and which
* carries the same LO share, so the reference needs no figure from another
* bench. The bias-path shift (the gate_bias rows) is left inside the 10 mV.
.param slow_period = {20 * lo_period}
.param enable_off  = 20u
.param enable_on   = 26u
.param run_end     = 29.8u
.param lo_start    = {run_end - slow_period * floor((run_end - enable_on + 100n) / slow_period)}

vdd  vdd 0 pwl(0 0 1u {vdd})
ven  en_src 0 pwl(0 0 1u {vdd} {enable_off} {vdd} {enable_off + 10n} 0 {enable_on} 0 {enable_on + 10n} {vdd})
ren  en_src en 1k
vref vref_src 0 0.55
rref vref_src vref_cm 1k

xlna rf emf lna_model
vrf  emf 0 0

* ------------------------------------------------------------------------------
* LO
* ------------------------------------------------------------------------------
* The LO runs at a twentieth of 2.42 GHz with 1 ns edges from lo_start, at
* least 100 ns before en and a whole number of periods before the end, so that
* the microseconds after en stay short to simulate. At this rate r leads the
* LO and about a quarter of the swing stands across R_G, but the gate means
* hold within 0.2 mV over the last 1.5 us at tt, so the check is not moved by
* it. A change to the full rate at the end moves each gate by its buffer's
* duty times its LO share, which only R_G removes, so the check stays at the
* slow rate.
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

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
* A copy of R_B (same W and L) is driven with the voltage across R_B, so its
* current equals the beta multiplier's at every corner and temperature.
* Keep W and L equal to R1 in cells/bias_gen.sch.
b_rb    rb_copy 0 v = v(xdut.xbias.rb)
x_rb    rb_copy 0 0 sky130_fd_pr__res_high_po W=1 L=13

.control
set num_threads=1
save vdd#branch b_rb#branch xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie xdut.vctl xdut.xgate_ia1.r xdut.xgate_ia2.r xdut.xgate_ib1.r xdut.xgate_ib2.r xdut.xgate_qa1.r xdut.xgate_qa2.r xdut.xgate_qb1.r xdut.xgate_qb2.r
tran 1n 29.8u

meas tran i_ramp   avg b_rb#branch from=19u   to=20u
meas tran i_down   avg vdd#branch  from=23u   to=25.8u
meas tran i_return avg b_rb#branch from=29u   to=29.7u

let bias_ua = -i_ramp * 1e6
print bias_ua
let power_down_ua = -i_down * 1e6
print power_down_ua
let bias_ua = -i_return * 1e6
print bias_ua
write startup.raw xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie xdut.vctl xdut.xgate_ia1.r xdut.xgate_ia2.r xdut.xgate_ib1.r xdut.xgate_ib2.r xdut.xgate_qa1.r xdut.xgate_qa2.r xdut.xgate_qb1.r xdut.xgate_qb2.r
.endc

.end
