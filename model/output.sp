* farlow-mixer model fit, output impedance and common mode
* ==============================================================================
* output.sp  output impedance of each channel at the IF, LO phases held
* ==============================================================================

.include header.spice
.include cells.spice
.include fixtures.spice
.include farlow_mixer.spice
.include levels.spice
.include frozen.spice

xlna   rf emf lna_model
vemf   emf 0 0

xcm_i  vdd 0 en vbp vref_cm bb_ip bb_in bb_ip bb_in cm_loop
xcm_q  vdd 0 en vbp vref_cm bb_qp bb_qn bb_qp bb_qn cm_loop
vref   vref_cm 0 0.55

* differential test current, 1 A across each pair
i_ip   0 bb_ip dc 0 ac 0.5
i_in   0 bb_in dc 0 ac 0.5 180
i_qp   0 bb_qp dc 0 ac 0.5
i_qn   0 bb_qn dc 0 ac 0.5 180

.control
set num_threads=1
source phases.control
.endc

.end
