* farlow-mixer model fit, RF transconductance and input capacitance
* ==============================================================================
* coupler.sp  rf to held-output current at the RF, LO held
* ==============================================================================

.include header.spice
.include cells.spice
.include fixtures.spice
.include farlow_mixer.spice
.include levels.spice
.include frozen.spice

v_rf   rf 0 dc 0 ac 1

v_ip   bb_ip 0 {output_cm_i}
v_in   bb_in 0 {output_cm_i}
v_qp   bb_qp 0 {output_cm_q}
v_qn   bb_qn 0 {output_cm_q}

.control
set num_threads=1
ac lin 1 $&rf_frequency $&rf_frequency
write coupler.raw i(v_rf) i(v_ip) i(v_in) i(v_qp) i(v_qn) v(gia1) v(gia2) v(gqa1) v(gqa2)
.endc

.end
