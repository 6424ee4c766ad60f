* farlow-mixer mismatch bench checks: offset window without RF, finer step
* ==============================================================================
* mismatch_checks.sp  the mismatch bench, then its variants on the same sample
* ==============================================================================

.include mismatch.sp

.control
* ------------------------------------------------------------------------------
* Variants from the same gate start
* ------------------------------------------------------------------------------
* The gates keep the shifts that the mismatch bench found. Each variant
* changes one thing against its reference run, mismatch.raw. The run without
* RF shows whether the offset window has settled and how far the tone moves
* the DC.
alter v_rf_on dc = 0
tran 2p 110n
write checks_no_rf.raw
alter v_rf_on dc = 1

tran 2p 110n
write checks_fine.raw
.endc
.end
