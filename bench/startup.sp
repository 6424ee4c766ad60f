* startup  bias start-up from a supply ramp and from en
* ==============================================================================
* startup.sp  bias start-up, gate settling, power-down current and en restart
* ==============================================================================

.include fixtures.spice
.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The supply ramps in 1 us with en tied to it and the LO held, and the gates are
* checked against vb_mix at ramp_check. en is low from enable_off to
* enable_on, the LO starts before en rises again, and the gates are checked
* at the end of the run over the last periods of a full-rate LO.
.param ramp_check  = 9u
.param enable_off  = 10u
.param enable_on   = 14u
.param lo_start    = {enable_on - 100n}
.param run_end     = 18.5u
.param fast_length = 24 * lo_period
.param fast_start  = {run_end - fast_length - 2n}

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
* The LO runs at a twentieth of 2.42 GHz with 1 ns edges from lo_start, so that
* the microseconds after en stay short to simulate, and at the full rate for
* the last 24 periods. At the slow rate the bootstrap node r leads the LO and
* about a quarter of the swing stands across R_G, so only the full-rate
* periods are compared with vb_mix. The slow phases are low at fast_start, so
* the change of rate makes no step.
.param slow_period = {20 * lo_period}
.param slow_edge   = 1n
v_s0   s0   0 pulse(0 {vdd} {lo_start} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_s90  s90  0 pulse(0 {vdd} {lo_start + slow_period/4} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_s180 s180 0 pulse(0 {vdd} {lo_start + slow_period/2} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_s270 s270 0 pulse(0 {vdd} {lo_start + 3*slow_period/4} {slow_edge} {slow_edge} {slow_period/2 - slow_edge} {slow_period})
v_f0   f0   0 pulse(0 {vdd} {fast_start} 40p 40p {lo_period/2 - 40p} {lo_period})
v_f90  f90  0 pulse(0 {vdd} {fast_start + lo_period/4} 40p 40p {lo_period/2 - 40p} {lo_period})
v_f180 f180 0 pulse(0 {vdd} {fast_start + lo_period/2} 40p 40p {lo_period/2 - 40p} {lo_period})
v_f270 f270 0 pulse(0 {vdd} {fast_start + 3*lo_period/4} 40p 40p {lo_period/2 - 40p} {lo_period})
.param slow_stop = {lo_start + slow_period * floor((fast_start - lo_start) / slow_period)}
b_lo0   lo0_src   0 v = time < slow_stop ? v(s0)   : v(f0)
b_lo90  lo90_src  0 v = time < slow_stop ? v(s90)  : v(f90)
b_lo180 lo180_src 0 v = time < slow_stop ? v(s180) : v(f180)
b_lo270 lo270_src 0 v = time < slow_stop ? v(s270) : v(f270)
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
save vdd#branch b_rb#branch xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie
tran 1n 18.5u

meas tran i_ramp   avg b_rb#branch from=8u    to=9u
meas tran i_down   avg vdd#branch  from=12u   to=13.9u
meas tran i_return avg b_rb#branch from=18u   to=18.4u

let bias_ua = -i_ramp * 1e6
print bias_ua
let power_down_ua = -i_down * 1e6
print power_down_ua
let bias_ua = -i_return * 1e6
print bias_ua
write startup.raw xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix xdut.tie
.endc

.end
