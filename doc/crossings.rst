.. ==============================================================================
.. crossings.rst  runs at the crossings of the ranges
.. ==============================================================================

1 Crossings
===========

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, by ``make -j 2 crossings
CROSSING_OUT=/tmp/cross/crossings`` on commit d388db0. The target runs
``signoff sim crossings/farlow_crossings.toml BENCH --corner CROSSING
--samples 0 -j 1`` for each bench and crossing, two at a time. The circuit is
the schematic with the mixer core extracted. The gate bias path (gate couplers,
bias_gen and the start-up tie) is the one at that commit, before its redesign,
so the startup and gate_bias figures below hold for that path only and must be
rerun once the new path is in. The crossings are listed in the following
table.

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

Every one of the 24 runs finished and printed its figures. The conversion and
stability figures are given in the following table. The conversion bench also
runs each crossing at 1.4 V, and its figures there are given in parentheses
where the crossing's own supply is 1.98 V. The phase margin is the lower of
the I and Q loops and the crossover the lower of their unity-gain frequencies.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_db
     - output_cm_v
     - supply_ma
     - lo_swing_pct
     - CM pm_deg
     - CM ugb_mhz
   * - ss_cold_high_supply
     - 13.52 (10.15)
     - 0.543 (0.518)
     - 10.32
     - 104.7 (80.4)
     - 59.9
     - 33.6
   * - ff_hot_low_supply
     - 9.02
     - 0.530
     - 7.98
     - 103.8
     - 64.7
     - 29.3
   * - ss_hot_passives_low
     - 8.37
     - 0.523
     - 7.75
     - 100.1
     - 63.0
     - 32.0
   * - ss_cold_passives_low
     - 10.15
     - 0.527
     - 5.39
     - 93.5
     - 59.3
     - 24.2
   * - ff_cold_passives_high_low_supply
     - 11.62
     - 0.527
     - 6.04
     - 100.8
     - 64.5
     - 16.0
   * - ff_cold_passives_high
     - 13.40 (11.62)
     - 0.546 (0.527)
     - 10.44
     - 104.7
     - 61.6
     - 29.9

The start-up and gate bias figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias_ua
     - gate_settle_us
     - power_down_ua
     - gate_shift_mv
     - rg_mohm
   * - ss_cold_high_supply
     - 12.75
     - 1.50
     - 0.0021
     - -1.94
     - 112
   * - ff_hot_low_supply
     - 18.02
     - 1.28
     - 0.314
     - 0.08
     - 146
   * - ss_hot_passives_low
     - 20.04
     - 1.16
     - 0.017
     - 0.12
     - 200
   * - ss_cold_passives_low
     - 11.68
     - 0.96
     - 0.0015
     - 0.47
     - 130
   * - ff_cold_passives_high_low_supply
     - 7.16
     - 1.71
     - 0.0019
     - 0.68
     - 117
   * - ff_cold_passives_high
     - 11.57
     - 1.57
     - 0.0029
     - -1.37
     - 116

Every row that applies at a crossing is met. The conversion gain is at least
8.37 dB (ss_hot_passives_low), the output common mode lies between 0.518 and
0.546 V, and the CM phase margin is at least 59.3 degrees.

1.2 Misses and failures
-----------------------

*Supply current at 1.98 V.* signoff judges the supply current row at
ss_cold_high_supply (10.32 mA) and ff_cold_passives_high (10.44 mA) and
prints it as missed, so those two conversion runs exit 1. The specification
holds the supply current at typical (1.8 V, 27 C) alone, so no limit applies
at these crossings.

*Stretch gain at 1.4 V.* The 11 dB of the stretch row is met only at the two
ff, -40 C, passives-high crossings (11.62 dB). It is missed at the other four,
down to 8.37 dB at ss_hot_passives_low, as at the corners.

*LO buffer swing at 1.4 V.* The 1.4 V run of ss_cold_high_supply is the
ss_cold corner itself and swings 80.4%, the out-of-reach miss of the LO buffer
swing row (doc/lo_buffer_attempts).

1.3 Failures of earlier runs
----------------------------

The earlier crossing run, on commit 502cede, met three failures. Each was
rerun here, and none remains.

*Common mode at ss, 105 C, 1.4 V, passives low.* It was 0.496 V, under the
0.50 V floor of the project's common-mode rows, because the CM OTA's gain of
about 28 dB left 46 mV of error where the bleeders carry most of the mixer
current. The OTA's input pair was lengthened to L=0.5 and its load to L=2
(design notes, section 6.2), and the crossing now reads 0.523 V.

*Stability transient at ff, -40 C, 1.4 V, passives high.* The transient had
stopped at 6.5 fs with a timestep too small at node rf. With the bench's step
ceiling and node shunts it now finishes, with a margin of 64.5 degrees and a
crossover of 16.0 MHz.

*Startup at ff, -40 C, 1.98 V, passives high.* The run had not finished
within its time-out on a loaded machine. It now finishes, with the gates
settled 1.57 us after en and 0.0029 uA with en low.
