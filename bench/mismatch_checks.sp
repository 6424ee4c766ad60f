* farlow-mixer mismatch bench checks: offset without RF, step ceiling, 40 MHz IF
* ==============================================================================
* mismatch_checks.sp  the mismatch bench, then its variants on the same sample
* ==============================================================================

.include mismatch.sp

.control
* ------------------------------------------------------------------------------
* Variants from the same gate start
* ------------------------------------------------------------------------------
* The gates keep the shifts that the mismatch bench found. Each variant
* changes one thing against its reference run, mismatch.raw.
alter v_rf_on dc = 0
tran 2p 90n
write checks_no_rf.raw
alter v_rf_on dc = 1

tran 4p 90n
write checks_ceiling.raw

let if40_ghz = 1e-9 / lo_period + 0.04
echo "if40_rf_ghz = $&if40_ghz"
alter v_rf_ghz dc = $&if40_ghz
tran 2p 65n
write checks_if40.raw
.endc
.end
