* farlow-mixer conversion gain, RF 2.44 GHz, LO 2.42 GHz, IF 20 MHz
* ==============================================================================
* conversion.sp  whole-circuit conversion gain and supply current
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param vdd=1.8
.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

vrf    emf 0 sin(0 {rf_emf} 2.44g)

.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) i(vsup)
.tran 2p 90n

.control
run
write conversion.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) i(vsup)
.endc
.end
