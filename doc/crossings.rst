.. ==============================================================================
.. crossings.rst  runs at the crossings of the ranges
.. ==============================================================================

1 Crossings
===========

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, by ``make -j 2 crossings`` on commit 252e61c. The target runs
``signoff sim crossings/farlow_crossings.toml BENCH --corner CROSSING
--samples 0 -j 1`` for each bench and crossing, two at a time. The figures are
from the schematic blocks (bias_gen, lo_buffer, gate_coupler, cm_loop) with
the extracted mixer core. The gate bias path is the redesigned one of the
design notes, section 4, with the RF share on R_G's gate and the start-up tie
timed in bias_gen. The crossings are listed in the following table.

=====================================  =======  =======  =====  ===========
Crossing                               Process  vdd (V)  T (C)  Passives
=====================================  =======  =======  =====  ===========
ss_cold_high_supply                    ss       1.98     -40    high
ff_hot_low_supply                      ff       1.4      105    low
ss_hot_passives_low                    ss       1.4      105    low
ss_cold_passives_low                   ss       1.4      -40    low
ff_cold_passives_high_low_supply       ff       1.4      -40    high
ff_cold_passives_high                  ff       1.98     -40    high
=====================================  =======  =======  =====  ===========

1.1 Results
-----------

Of the 24 runs, 23 finished their simulation. The stability transient at
ff_cold_passives_high_low_supply stopped at 1.4 fs, and the post step of the
startup bench stopped at three crossings, so those four runs have no figure
(section 1.2). Every other run printed its figures.

The conversion and stability figures are given in the following table. The
conversion bench also runs each crossing at 1.4 V, and its figures there are
given in parentheses where the crossing's own supply is 1.98 V. The gain is
the lower of I and Q, the phase margin the lowest of the I, Q and shift loops,
and the crossover the lower of the I and Q loops' unity-gain frequencies.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_db
     - output_cm_v
     - supply_ma
     - lo_swing_pct
     - CM pm_deg
     - CM ugb_mhz
     - beta_loop_gain_db
   * - ss_cold_high_supply
     - 13.57 (10.26)
     - 0.543 (0.518)
     - 10.33 (4.94)
     - 104.8 (80.6)
     - 60.3
     - 33.7
     - -6.48
   * - ff_hot_low_supply
     - 9.07
     - 0.530
     - 7.99
     - 103.8
     - 64.8
     - 29.3
     - -5.81
   * - ss_hot_passives_low
     - 8.44
     - 0.523
     - 7.76
     - 100.3
     - 63.1
     - 32.0
     - -5.65
   * - ss_cold_passives_low
     - 10.24
     - 0.527
     - 5.40
     - 93.8
     - 59.4
     - 24.2
     - -5.17
   * - ff_cold_passives_high_low_supply
     - 11.69
     - 0.527
     - 6.05
     - 100.9
     - stopped
     - stopped
     - stopped
   * - ff_cold_passives_high
     - 13.44 (11.69)
     - 0.546 (0.527)
     - 10.45 (6.05)
     - 104.8 (100.9)
     - 62.8
     - 30.3
     - -6.55

The start-up figures are given in the following table. The bench checks two
events, a 1 us supply ramp with the LO held and a rising en with the LO
running. Each tie release is counted from the start of its event, and the
offset is the worst gate's mean less its r over the check window.
gate_settle_us is the later of the two checks, counted from its event.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_ua
     - power_down_ua
     - Ramp tie (us)
     - Ramp offset (mV)
     - en tie (us)
     - en offset (mV)
     - gate_settle_us
   * - ss_cold_high_supply
     - (12.75)
     - (0.0035)
     - 6.00
     - -3.39
     - 1.04
     - -18.54
     - fails
   * - ff_hot_low_supply
     - 18.02
     - 0.317
     - 11.80
     - -0.97
     - 2.10
     - -3.03
     - 13.81
   * - ss_hot_passives_low
     - 20.04
     - 0.020
     - 9.09
     - -0.83
     - 1.31
     - -5.11
     - 11.10
   * - ss_cold_passives_low
     - (11.68)
     - (0.0025)
     - 4.90
     - -2.81
     - 0.71
     - +25.36
     - fails
   * - ff_cold_passives_high_low_supply
     - (7.16)
     - (0.0038)
     - 14.63
     - -0.98
     - 3.59
     - no check
     - fails
   * - ff_cold_passives_high
     - 11.57
     - 0.0046
     - 10.34
     - -4.25
     - 2.70
     - -8.28
     - 12.35

At the three failed crossings signoff took no figure. The bias and
power-down currents in parentheses are those that the deck printed, and the
tie times and offsets were read from the same run's record with the bench's
own period means, outside signoff.

The gate bias figures are given in the following table. The shift is the
zero of the mean bias-path current less vb_mix, without RF, with a -18 dBm
tone and with a -10 dBm tone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gate_shift_mv
     - gate_shift_rf_mv
     - -10 dBm (mV)
     - rg_mohm
   * - ss_cold_high_supply
     - -3.97
     - -3.63
     - 7.48
     - 122
   * - ff_hot_low_supply
     - -0.76
     - -0.23
     - 6.87
     - 328
   * - ss_hot_passives_low
     - -0.85
     - -0.38
     - 6.82
     - 378
   * - ss_cold_passives_low
     - -1.15
     - -0.16
     - 7.10
     - 120
   * - ff_cold_passives_high_low_supply
     - 3.13
     - 2.59
     - 13.30
     - 267
   * - ff_cold_passives_high
     - -0.52
     - -1.42
     - 9.74
     - 228

Every gate_bias row is met at every crossing. The shift without RF lies
between -3.97 mV (ss_cold_high_supply) and 3.13 mV
(ff_cold_passives_high_low_supply) against 10 mV, and R_G between 120 and
378 Mohm. The -10 dBm tone lifts the gate by up to 13.3 mV at
ff_cold_passives_high_low_supply, a little more than the 7 to 12 mV at the
corners that the compression steps do not yet take in. Apart from the
supply_current row and the stretch gain discussed in section 1.2, every
conversion and stability row that applies is met. The gain at the crossing's
own supply is at least 8.44 dB (ss_hot_passives_low), the output common mode
lies between 0.518 and 0.546 V, the CM phase margin is at least 59.4 degrees
and the beta multiplier's loop gain lies between -6.55 and -5.17 dB.

1.2 Misses and failures
-----------------------

*Gate settling after a rising en.* The startup bench fails at three
crossings, and each failure is a row of the pending list. The supply-ramp
check passed at all six, within 4.3 mV of r.

=====================================  ==================================================
Crossing                               Failure
=====================================  ==================================================
ss_cold_high_supply                    qb1 -18.54 mV from r, 2.60 us after the release
ss_cold_passives_low                   ia2 +25.36 mV from r, 2.92 us after the release
ff_cold_passives_high_low_supply       tie of 3.59 us, check 0.045 us after the release
=====================================  ==================================================

At ss_cold_high_supply the tie's release steps the gates down by about 7 mV
for one LO phase and 15 mV for the other, against 7.4 mV at tt for the gates
whose LO was high. At
ss_cold_passives_low the gates stand about 34 mV above r during the tie, the
offset that also misses gate_settling at the ss_cold corner. At
ff_cold_passives_high_low_supply the tie after en outlasts the bench's record
of 3.8 us, so the check cannot be placed, and the gates stand +26 to +29 mV
above r at the release. Each is described in the design notes, section 6.3.
Because the post step stops, bias_startup and power_down_current have no
figure at these crossings either, although the deck printed currents well
inside both rows. At ff_cold_passives_high the en check passed with the
check window only 0.93 us after a 2.70 us tie, close to the 0.5 us that the
bench requires.

*Stability transient at ff, -40 C, 1.4 V, passives high.* The transient
stopped at 1.4 fs with a timestep too small at the branch of v_inj_shift,
after an operating point that needed gmin stepping, so cm_phase_margin,
cm_crossover and beta_loop_gain have no figure at
ff_cold_passives_high_low_supply. It is a row of the pending list, and
section 1.3 compares it with the earlier run.

*Supply current at 1.98 V.* The supply_current row is limited to tt, but
signoff judges it at a named crossing too. It prints the row as missed at
ss_cold_high_supply (10.33 mA) and ff_cold_passives_high (10.45 mA), so those
two conversion runs exit 1. The specification holds the supply current at
typical (1.8 V, 27 C) alone, so no limit applies at these crossings and the
design does not fail there.

*Stretch gain at 1.4 V.* The 11 dB of the stretch row is met only at the two
ff, -40 C, passives-high crossings (11.69 dB). It is missed at the other four,
down to 8.44 dB at ss_hot_passives_low, as at the corners.

*LO buffer swing at 1.4 V.* The 1.4 V run of ss_cold_high_supply is the
ss_cold corner itself and swings 80.6%, the out-of-reach miss of the LO buffer
swing row (design notes, section 6.1). signoff judges the row at the
crossing's own supply only.

1.3 Against the run on d388db0
------------------------------

The crossing run on d388db0 used the gate bias path before its redesign, and
its startup bench checked only the gates' own final mean. The conversion and
stability figures moved by little. The gain rose by 0.04 to 0.11 dB and the
supply current by at most 0.02 mA, the output common mode lies within 1 mV of
the earlier run, and the phase margin and crossover moved by at most 1.2 degrees
and 0.4 MHz.

R_G moved from 112 to 200 Mohm to 120 to 378 Mohm. It about doubled at the
hot crossings and at ff, -40 C, as expected from the R_G replica's current
being halved (design notes, section 4.4), but it changed by less than 10% at
ss, -40 C (112 to 122 and 130 to 120 Mohm), which the design notes do not
explain. The shift without RF moved from -1.94 to 0.68 mV
to -3.97 to 3.13 mV. It moved most at ss at 1.98 V (-1.94 to -3.97 mV) and
at ff at 1.4 V with the passives high (0.68 to 3.13 mV), neither of them
near the three corners at which C_GD centres the shift, and both stay inside
the 10 mV of the row.

The stability transient at ff_cold_passives_high_low_supply finished on
d388db0 (64.5 degrees, 16.0 MHz) and now stops at 1.4 fs with a timestep too
small at the branch of v_inj_shift, the break in bias_gen's shift loop. Its
operating point needed gmin stepping. The bench did not change between the
two runs, while bias_gen and gate_coupler took the new gate bias path, and
which part of it trips the transient is not found. A hand run of the same
deck with every node shunted by 1 Gohm went through (design notes,
section 6.3), which points at a node of very high impedance, but the shunt
loads the gate bias path, so its figures are not recorded here.

gate_settle_us now reads 11.1 to 13.8 us where it read 0.96 to 1.71 us. The
bench now checks the supply ramp as well as the rising en, and after a ramp
the tie is held until the ramp detector drains (design notes, section 4.4),
9.1 to 11.8 us at the passing crossings. The earlier run's three startup
passes at ss_cold_high_supply, ss_cold_passives_low and
ff_cold_passives_high_low_supply were taken against each gate's own final
mean, which hides a gate that stands away from r (design notes, section 4.4),
so they do not carry over to the present check.

1.4 Failures of earlier runs
----------------------------

The run on 502cede met three failures, and none of them recurred on
d388db0. The common mode at ss_hot_passives_low was 0.496 V until the CM OTA's
input pair and load were lengthened (design notes, section 6.2), and it now
reads 0.523 V. The stability transient at ff_cold_passives_high_low_supply
stopped at 6.5 fs at node rf until the bench took its step ceiling and node
shunts, and here it stops again at another node (section 1.2). The
startup run at ff_cold_passives_high did not finish within its time-out on a
loaded machine, and it now finishes.
