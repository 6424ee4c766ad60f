* farlow-mixer offset and I/Q gain mismatch, one mismatch sample
* ==============================================================================
* mismatch.sp  I/Q gain with RF, then offset with LO alone
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param vdd=1.8
.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

* ------------------------------------------------------------------------------
* RF for the gain window, then LO alone for the offset window
* ------------------------------------------------------------------------------
* RF runs from the start and stops at 90 ns. Turning RF on mid-run started a
* slow drift of the Q output that failed the half-window check, so the gain
* window comes first.
venvelope envelope 0 pwl(0 {rf_emf} 90n {rf_emf} 90.1n 0)
brf    emf 0 v = v(envelope) * sin(2*pi*2.44e9*time)

.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.tran 2p 116n

.control
run
write mismatch.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
