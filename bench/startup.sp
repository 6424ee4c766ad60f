* startup.sp  bias start-up from a supply ramp and from en
* ==============================================================================
* startup.sp  bias start-up, power-down current and en restart
* ==============================================================================

.include fixtures.spice

* ------------------------------------------------------------------------------
* Supplies and sequence
* ------------------------------------------------------------------------------
* Supply ramps in 1 us with en following it. en is low from 5 us to 25 us,
* long enough for the AC-coupled mixer gates to discharge through R_G.
vdd  vdd 0 pwl(0 0 1u {vdd})
ven  en_src 0 pwl(0 0 1u {vdd} 5u {vdd} 5.01u 0 25u 0 25.01u {vdd})
ren  en_src en 1k
vref vref_src 0 0.55
rref vref_src vref_cm 1k

xlna rf emf lna_model
vrf  emf 0 0

* LO held: lo_0 and lo_90 low, lo_180 and lo_270 high
v_lo0   lo0_src   0 0
v_lo90  lo90_src  0 0
v_lo180 lo180_src 0 pwl(0 0 1u {vdd})
v_lo270 lo270_src 0 pwl(0 0 1u {vdd})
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
save vdd#branch b_rb#branch
tran 5n 30u

meas tran i_ramp   avg b_rb#branch from=4u  to=5u
meas tran i_down   avg vdd#branch  from=20u to=25u
meas tran i_return avg b_rb#branch from=29u to=30u

let bias_ua = -i_ramp * 1e6
print bias_ua
let power_down_ua = -i_down * 1e6
print power_down_ua
let bias_ua = -i_return * 1e6
print bias_ua
.endc

.end
