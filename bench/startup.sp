* startup.sp  bias start-up from a supply ramp and from en
* ==============================================================================
* startup.sp  bias start-up, gate settling, power-down current and en restart
* ==============================================================================

.include fixtures.spice
.include ../spice/farlow_mixer.spice

* ------------------------------------------------------------------------------
* Supplies and sequence
* ------------------------------------------------------------------------------
* Supply ramps in 1 us with en following it. The gates settle with the LO held,
* en is low from 8 us to 18 us, and en rises again at 18 us with the gates at
* vss and the LO running.
vdd  vdd 0 pwl(0 0 1u {vdd})
ven  en_src 0 pwl(0 0 1u {vdd} 8u {vdd} 8.01u 0 18u 0 18.01u {vdd})
ren  en_src en 1k
vref vref_src 0 0.55
rref vref_src vref_cm 1k

xlna rf emf lna_model
vrf  emf 0 0

* ------------------------------------------------------------------------------
* LO
* ------------------------------------------------------------------------------
* The LO is held (lo_0 and lo_90 low) until 17 us and then runs at a twentieth
* of 2.42 GHz with 1 ns edges, so that the 6 us after en stay short to
* simulate. The gate settling depends on the tie, R_G and the gate
* capacitance, which this rate leaves as they are: the gate reactance
* (2.9 kohm) stays far below the 200 kohm tie and the bootstrap dividers follow
* it within 2%.
.param slow_period = {20 * lo_period}
v_lo0   lo0_src   0 pulse(0 {vdd} 17u 1n 1n {slow_period/2 - 1n} {slow_period})
v_lo90  lo90_src  0 pulse(0 {vdd} {17u + slow_period/4} 1n 1n {slow_period/2 - 1n} {slow_period})
v_lo180 lo180_src 0 pulse({vdd} 0 17u 1n 1n {slow_period/2 - 1n} {slow_period})
v_lo270 lo270_src 0 pulse({vdd} 0 {17u + slow_period/4} 1n 1n {slow_period/2 - 1n} {slow_period})
b_lo0   lo0_ramp   0 v = min(v(vdd), v(lo0_src))
b_lo90  lo90_ramp  0 v = min(v(vdd), v(lo90_src))
b_lo180 lo180_ramp 0 v = min(v(vdd), v(lo180_src))
b_lo270 lo270_ramp 0 v = min(v(vdd), v(lo270_src))
r_lo0   lo0_ramp   lo_0   100
r_lo90  lo90_ramp  lo_90  100
r_lo180 lo180_ramp lo_180 100
r_lo270 lo270_ramp lo_270 100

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
save vdd#branch b_rb#branch xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix
tran 2n 24u

meas tran i_ramp   avg b_rb#branch from=6u  to=7u
meas tran i_down   avg vdd#branch  from=14u to=17u
meas tran i_return avg b_rb#branch from=23u to=24u
meas tran gate_held avg xdut.gia1 from=7.5u to=8u
meas tran gate_down max xdut.gia1 from=14u to=17u

let bias_ua = -i_ramp * 1e6
print bias_ua
let power_down_ua = -i_down * 1e6
print power_down_ua
let bias_ua = -i_return * 1e6
print bias_ua
write startup.raw xdut.gia1 xdut.gia2 xdut.gib1 xdut.gib2 xdut.gqa1 xdut.gqa2 xdut.gqb1 xdut.gqb2 xdut.vb_mix
.endc

.end
