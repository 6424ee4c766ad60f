.. ==============================================================================
.. crossings.rst  runs at the crossings of the ranges
.. ==============================================================================

1 Crossings
===========

Each block's shortest bench was run once at the crossings of the
specification's ranges by ``make crossings`` (configuration
crossings/farlow_crossings.toml, ``--samples 0``), outside CI, on commit
502cede: the schematic with the mixer core extracted, before the gate
coupler's bootstrap capacitors were retrimmed and before the startup bench
took its power-down figure as printed. The crossings are listed in the
following table.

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

The figures of each run are given in the following table. The conversion
bench also runs each crossing at 1.4 V, and the gain there is given in
parentheses where the crossing's own supply is 1.98 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_db
     - output_cm_v
     - supply_ma
     - lo_swing_pct
     - CM pm_deg
     - gate_shift_mv, rg_mohm
     - gate_settle_us, power_down_ua
   * - ss_cold_high_supply
     - 13.51 (10.21)
     - 0.540
     - 10.31
     - 104.7 (80.2 at 1.4 V)
     - 66.6
     - 7.86, 147
     - 1.50, 0.0012
   * - ff_hot_low_supply
     - 8.89
     - 0.508
     - 7.95
     - 103.8
     - 73 to 74
     - 0.91, 142
     - 1.28, 0.31
   * - ss_hot_passives_low
     - 8.19
     - **0.496**
     - 7.72
     - 100.1
     - 72 to 73
     - 1.37, 192
     - 1.16, 0.016
   * - ss_cold_passives_low
     - 10.09
     - 0.504
     - 5.38
     - 93.4
     - 72 to 73
     - 2.46, 123
     - 0.96, 0.0006
   * - ff_cold_passives_high_low_supply
     - 11.58
     - 0.510
     - 6.05
     - 100.7
     - **no figure**
     - 4.00, 103
     - 1.70, 0.0011
   * - ff_cold_passives_high
     - 13.41 (11.58)
     - 0.548
     - 10.45
     - 104.7
     - 68 to 70
     - 7.16, 95
     - **no figure**

The supply current exceeds 10 mA at two crossings at 1.98 V, where no limit
applies, since the specification holds it at typical alone. The stretch gain
of 11 dB at 1.4 V is missed at four crossings, as at the corners.

1.2 Failures
------------

*Common mode at ss, 105 C, passives low.* The output common mode is 0.496 V,
4 mV under the 0.50 V floor of the project's rows. The sinks follow R_L's
current and take most of it at this crossing, and the bleeders at 1.4 V cannot
add enough. It stands in signoff/pending, because no corner of the
configuration reaches it.

*Stability transient at ff, -40 C, 1.4 V, passives high.* The stability
bench's transient stopped at 6.5 fs with a timestep too small at node rf, so
no margin was measured. The same stop was later seen at ss_cold in a sign-off
run. It stands in signoff/pending.

*Startup at ff, -40 C, 1.98 V, passives high.* The startup bench had not
finished after 30 minutes, the time-out with signoff's patience, while the
machine ran other simulations. It stands in signoff/pending.

*Power-down figure.* At ss_cold_high_supply the power-down current was read
as not measured, because signoff took 0.0012 uA for a unit error. The bench
now declares the figure as printed in uA, and the later crossings read it.
