* farlow-mixer model bench, conversion gain on the Verilog-A model
* ==============================================================================
* model_conversion.sp  conversion gain of the model at -40 dBm
* ==============================================================================

.include header.spice
.include fixtures.spice
.include card.spice
.include model_rig.spice

.param rf_emf={sqrt(8*50*1e-3*10**(-40/10))}
vrf    emf 0 sin(0 {rf_emf} {rf_frequency})

.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.tran 2p 80n

.control
set num_threads=1
run
write model_conversion.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc

.end
