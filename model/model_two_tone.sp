* farlow-mixer model bench, two-tone intercept on the Verilog-A model
* ==============================================================================
* model_two_tone.sp  tones at 2.44 and 2.45 GHz, -20 dBm each
* ==============================================================================

.include header.spice
.include fixtures.spice
.include card.spice
.include model_rig.spice

* IF tones at 20 and 30 MHz, third-order products at 10 and 40 MHz, all whole
* in the 100 ns window
.param tone_emf={sqrt(8*50*1e-3*10**(-20/10))}
vrf    emf tone_2 sin(0 {tone_emf} {rf_frequency})
vrf2   tone_2 0   sin(0 {tone_emf} {rf_frequency + 10meg})

.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
* A 0.25 ps step ceiling keeps the simulator's own error in the product bins
* some 30 dB under the products. At 1 ps it was near them.
.tran 0.25p 130n

.control
set num_threads=1
run
write two_tone.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc

.end
