* farlow-mixer offset and I/Q gain mismatch, one mismatch sample
* ==============================================================================
* mismatch.sp  offset with LO alone, then I/Q gain with RF
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param vdd=1.8
.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

* RF starts at 46 ns, after the LO-only offset window from 25 ns
vrf    emf 0 sin(0 {rf_emf} 2.44g 46n)

.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.tran 2p 100n

.control
run
write mismatch.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
