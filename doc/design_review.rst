.. ==============================================================================
.. design_review.rst  design review findings and their coverage
.. ==============================================================================

1 Design review
===============

The plan was reviewed before design work by reviewers who had no part in it and
who were given only the requirements and the plan. Each finding below was shown
with a concrete failing case. The plan was then changed, and the test or run
named in the last column covers the fix. Status gives the result of that test or run in
the sign-off run recorded in the README, on the schematic with the mixer core
extracted.

1.1 First review
----------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 21 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - At ss_cold (1.4 V, -40 C) a PMOS input pair with its gates at 0.55 V sits
       0.2 to 0.4 V below threshold, so the CM loop is open.
     - blocker
     - Both OTA inputs are divided to about 0.18 V by matched res_high_po
       dividers. The bleeders are sized at ss_cold.
     - stability bench at ss_cold; output_common_mode row at every corner
     - met: common mode 0.506 to 0.561 V at every corner, phase margin 69
       degrees or more
   * - DR-2
     - The gate bias resistor's noise at the IF does not cancel. With 100 kohm
       the DSB noise figure is near 30 dB.
     - blocker
     - Re{Z_gate} at 20 MHz is held to 50 ohm or less by a pfet_01v8
       pseudo-resistor of about 10 Mohm or more.
     - noise bench, which prints rg_share_pct beside nf_dsb_db
     - R_G share under 0.5% at every corner; the noise figure is missed
       (pending)
   * - DR-3
     - With the bias set by the idle device, the LO-high current falls at
       ss_hot and the gain is about 6 dB.
     - blocker
     - a near 0.6, b near 0.25, a replica that holds the LO-high device, R_L
       near 2.5 kohm.
     - conversion bench at every corner
     - met: 9.5 dB or more at every corner, 8.9 dB or more at 1.4 V
   * - DR-4
     - Four LO buffers driving 80 fF each draw 6.1 to 6.7 mA, so the supply
       current exceeds 10 mA.
     - major
     - b near 0.25 cuts each LO load to about 62 fF, and 50 to 70 ps edges are
       accepted.
     - supply_ma and lo_buffer_ma of the conversion bench at tt
     - supply met at tt (9.74 mA); the buffers draw 6.76 mA against their 5.5
       mA budget
   * - DR-5
     - The offset is largest at the cold corners, which the mismatch runs left
       out.
     - major
     - The mismatch rows run at tt, ss_cold and ff_cold, and each mixer device
       has W*L of 4 um^2 or more.
     - mismatch bench at tt, ss_cold and ff_cold
     - met at tt and ff_cold except the Q offset (pending); ss_cold samples
       unsettled (pending)
   * - DR-6
     - A transient started from the plain operating point leaves every gate
       b*vdd/2 from its running level, which reads the gain high.
     - major
     - Every transient starts from the LO-running state, and the post step
       refuses a record whose half-window gains differ by more than 0.1 dB.
     - tests of the post step (a growing and a settling record are refused);
       conversion and mismatch benches
     - met: tests pass, and every transient is checked; some ss_cold mismatch
       samples are refused (pending)
   * - DR-7
     - Four powers around -18 dBm do not reach the 1 dB point of a -12 dBm
       design.
     - major
     - RF is stepped from -24 dBm in 3 dB steps, and a run with no bracketing
       pair fails.
     - compression bench; tests with a known P1dB and with no bracket
     - met: -7.5 to -11.4 dBm at every corner
   * - DR-8
     - The sense tap adds a 200 MHz pole that takes the phase margin to about
       35 degrees.
     - major
     - Each upper divider resistor is bypassed by a MIM in the divider ratio,
       and the crossover is set at ss_cold.
     - stability bench at every corner
     - met: 69 to 74 degrees at every corner
   * - DR-9
     - A loop whose OTA is off balances at picoamperes and shows a kilohertz
       crossover with 90 degrees of margin.
     - major
     - The stability bench runs at the frozen-LO point and prints ugb_mhz,
       held to a floor by a project row.
     - cm_crossover row
     - met: 19 to 45 MHz at every corner
   * - DR-10
     - Four corners and 60 samples need about 250 CPU minutes, and the gain
       bench drove RF at 2.46 GHz.
     - major
     - Settled starts shorten each transient, compression is one stepped run,
       and RF is 2.44 GHz with LO at 2.42 GHz.
     - the CI time recorded in the README
     - recorded in the README; over the 30 minute aim (pending)
   * - DR-11
     - With en low the outputs push current into the filter model, and a
       restart by en was never run.
     - minor
     - The power-down figure is taken with the filter model powered down, and
       the startup bench takes en low and high again at full vdd.
     - startup bench at every corner; power_down_current row
     - met: under 1 uA at every corner
   * - DR-12
     - At ss_cold the beta multiplier's PMOS diode needs about 1.05 V, and the
       LO buffers switch slowly because Vtn + abs(Vtp) exceeds 1.4 V.
     - minor
     - One gate-source voltage stacks in each bias branch, and LO edges of 50
       to 70 ps are budgeted.
     - startup and conversion benches at ss_cold, with lo_edge_ps printed
     - bias starts at every corner; buffer swing 80% at ss_cold (pending)

1.2 Second review
-----------------

A second reading of the plan found the three cases in the following table. Each
held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 21 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2-1
     - A bias path that conducts more one way than the other rectifies the
       gate swing and pulls the gate mean down by up to 0.16 V at ss_cold. A
       run started at vb_mix never shows it, because the gate moves under 2 mV
       in 90 ns.
     - blocker
     - The pseudo-resistor is symmetric over the gate swing. A bench finds the
       gate mean at which the cycle-average bias-path current is zero.
     - gate_bias bench and the rows gate_bias_shift (every corner) and
       gate_bias_shift_mismatch (20 samples), each within 10 mV
     - met: shift within 0.3 mV at every corner, 3 sigma within 0.9 mV
   * - R2-2
     - No figure checks the 0.55 V common mode, and at 1.98 V the OTA output
       may not rise far enough to cut the bleeders, lifting the outputs by
       about 0.2 V.
     - major
     - The conversion bench prints each channel's output common mode.
     - output_common_mode row, 0.50 to 0.60 V at every corner
     - met at every corner and at 1.4 V; 0.496 V at one crossing (pending)
   * - R2-3
     - Compression referred to the -24 dBm step reads a -19 dBm design as
       about -18 dBm, because that step is already compressed.
     - major
     - The 1 dB drop is referred to the gain at -40 dBm, the first step of the
       same transient.
     - compression bench; test of a design already 0.3 dB down at -24 dBm
     - met: reference at -40 dBm, refused otherwise

1.3 Review of the first cut
---------------------------

The first cut of the whole circuit was run at every corner and its failures
were traced to the causes in the following table. The revised plan was then
read again by one reviewer who had no part in it, by hand calculation, and
DR-22 to DR-26 are that reader's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 21 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-13
     - At ss_hot the stage before the last buffer stage swings 0.42 to 1.43 V,
       so the buffer output swings 0.44 V, the gate 0.079 V and the gain is
       2.2 dB. A larger C_LO makes it worse.
     - blocker
     - Every buffer stage is sized at 1.4 V on the slow process for a rail to
       rail swing into its real load, and the conversion bench prints the
       buffer output swing.
     - lo_buffer_swing row (90% of vdd) at every corner
     - met at every corner but ss_cold, 80% (pending)
   * - DR-14
     - At tt the LO-high mixer devices give 91% of the output noise at 20 MHz
       (70% flicker, 20% channel thermal) and the estimate is 23.3 dB.
     - blocker
     - Gate area, RF share and gm_on are budgeted for flicker against the LO
       power, the bleeders are degenerated, and the estimate freezes the gates
       at 16 phases of the same run's waveforms.
     - noise bench at every corner with its shares, and tests of the phase
       combination
     - 21.2 to 25.2 dB, out of reach after three recorded attempts (pending)
   * - DR-15
     - The constant-gm reference halves at -40 C while R_L's current does not,
       so the common mode is 1.167 V at ss_cold and 0.84 V at ff, -40 C,
       1.4 V, resistors high.
     - blocker
     - The CM loop adds current through PMOS bleeders and takes it through
       constant NMOS sinks whose current follows R_L's.
     - output_common_mode rows at each corner's supply and at 1.4 V, and the
       crossing runs
     - met: 0.506 to 0.561 V at every corner, 0.508 V or more at 1.4 V; 0.496 V
       at one crossing (pending)
   * - DR-16
     - At ss_cold the pfet chain of R_G carries under a femtoampere, so
       nothing sets the gate DC and the gates would settle in seconds.
     - major
     - R_G is one nfet in weak inversion whose source end and gate follow
       the LO, held between 40 Mohm and 1 Gohm, with a linear start-up tie.
     - gate_bias_resistance row and gate_settling row at every corner
     - met: R_G 77 to 288 Mohm, settling 1.1 to 2.0 us
   * - DR-17
     - Gates first settled at vb_mix stay at 0.68 V after en falls and the
       supply draws 271 uA at tt. The startup bench never charged them.
     - blocker
     - en low pulls every gate to vss through stacked nfets, and the startup
       bench settles the gates before en falls.
     - power_down_current row at every corner
     - met: under 1 uA at every corner
   * - DR-18
     - With en low the W=40 output PMOS of the four buffers leak 12.4 uA at
       ff_hot.
     - minor
     - The buffers are powered down through L=0.18 headers, so no wide device
       is off with full vdd across it.
     - power_down_current row at ff_hot
     - met: 0.82 uA at ff_hot
   * - DR-19
     - The mismatch bench ties every sample's gate mean to vb_mix. At ff_cold
       +10 mV on one gate moves the I offset by 36 mV.
     - major
     - Each sample finds its own eight gates' zero-mean-current points by DC
       and the transient starts every gate there.
     - mismatch bench at tt, ss_cold and ff_cold
     - bench runs at the three corners; start within about 5 mV (pending)
   * - DR-20
     - The noise, stability and gate_bias benches hold the gates at 0.25 of
       vdd, while the circuit gives 0.23 at tt and 0.06 at ss_hot.
     - major
     - Each bench takes the gate levels from its own transient of the
       circuit at that corner.
     - noise and stability benches at every corner
     - met: both benches take the levels of their own transient
   * - DR-21
     - bias_gen's replica and level-shift loops are feedback amplifiers with
       no stability figure.
     - major
     - The stability bench breaks every loop and prints its margin and
       crossover.
     - cm_phase_margin row, which judges every loop's pm_deg
     - met: 69 degrees or more for every loop, beta loop gain -5.5 to -6.2 dB
   * - DR-22
     - One gate mean moves its output by about 3.6 V/V at ff_cold, so four
       gates at 10 mV take 107 mV of the 100 mV offset limit.
     - major
     - Each gate's rectification and mismatch shift stay within 3 mV at
       3 sigma, and the offset budget carries the term.
     - gate_bias_shift_mismatch row at 3 mV; mismatch bench with each
       sample's own gate shifts
     - gate shift met (3 sigma within 0.9 mV); Q offset missed (pending)
   * - DR-23
     - With an R_G of 5 Mohm, Re{Z_gate} is 103 ohm at ss_hot and R_G alone
       takes the noise figure to about 18.4 dB.
     - major
     - R_G of 40 Mohm or more hot, and R_G's noise combined as slow against
       the LO.
     - gate_bias_resistance row; R_G's share in the noise bench
     - met: 77 Mohm or more, R_G share under 0.5%
   * - DR-24
     - A bare switch to vb_mix either stops the gate swing and traps the mean
       or rectifies it by about 25 mV, and the gate is still 16 mV off at
       20 us.
     - major
     - The tie is a 200 kohm res_high_po through a switch, linear and far
       above the gate reactance.
     - gate_settling row at every corner
     - met: 2.0 us or less at every corner
   * - DR-25
     - Buffers strong enough for ss_hot and four outputs at 1 mA take the
       supply to about 11.2 mA at tt.
     - major
     - The buffers are sized at ss_hot first, and the core is budgeted
       against what is left (9.4 mA in all).
     - supply_current row; lo_buffer_ma of the conversion bench at tt
     - met: 9.74 mA at tt, buffers 6.76 mA
   * - DR-26
     - I_RL/I_dev spans about 6 to 1 over the corners and crossings, while a
       bleeder share of 10 to 70% spans 3 to 1.
     - major
     - As DR-15, a loop that adds and takes current. The crossings include
       ff, -40 C, 1.98 V, resistors high.
     - output_common_mode rows and the crossing runs
     - met at every corner; 0.496 V at one crossing (pending)

1.4 Review of the design as built
---------------------------------

The design as built on commit 898fb56 was read by one reviewer with the
specification, the plan and the project, and each finding was run at tt on a
copy with one bench edited. A second reader then checked the revised gate
bias plan by hand calculation and found DR-32 to DR-35. Status gives the
result in the sign-off run recorded in the README, or in the run named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 21 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-27
     - tt, the LO started 3 us after en: the four gates whose buffer was held
       low stood +229 mV above vb_mix 3 us later and did not move, because R_G
       conducts exponentially one way and saturates near V_T/R_G the other.
     - blocker
     - R_G's gate carries half the gate's RF share, so R_G is odd in the RF,
       but not in a slow displacement. The tie fires on every rising en, and
       the datasheet states the sequence: the LO runs before en rises, and en
       falls whenever the LO stops.
     - make startup-records (late LO record); the datasheet's sequence; pending
       gate_bias_slow_displacement
     - open: the late-LO record on 3e45f79 left the gates 212 to 214 mV above r
       3.3 us after the LO started (pending gate_bias_slow_displacement)
   * - DR-28
     - tt, en following a 20 us supply ramp: the tie timer, an RC from en, made
       no pulse, and gia1 stayed 0.66 V under vb_mix for about a millisecond.
     - blocker
     - The tie's timer is charged from the beta multiplier's current, so the
       pulse starts once the bias runs, whatever the ramp.
     - startup bench (1 us ramp, en tied to vdd) at every corner; make startup-
       records (100 us ramp)
     - met in CI at four corners: the tie fired after the 1 us ramp with en
       tied to vdd (release 6.2 to 15.6 us, gates within 4.5 mV of r); at
       ss_cold the ramp check passed but the run has no figure (pending
       gate_settling); the 100 us ramp record is not finished (pending
       startup_ramp_record)
   * - DR-29
     - every corner: the settling figure took each gate's own final mean over a
       record that ended 6 us after en, so a gate 0.2 V off passed.
     - major
     - Each gate's period means are compared with its coupler's r, held at
       vb_mix by R_X, 2 us after each tie release, where a released gate can
       only relax toward its level. farlow/settle.py refuses a gate that is
       still moving.
     - gate_settling row; tests/test_settle.py with a slowly relaxing gate that
       must fail
     - met: the check fails a gate more than 10 mV from r (ss_cold, 45 mV, in
       CI), and its test with a relaxing gate fails as it must
   * - DR-30
     - tt, a 2.44 GHz tone on rf: R_G rectified it, and the gate's zero-current
       mean rose by 13.4 mV at -18 dBm and 62.3 mV at -10 dBm. Compression read
       its P1dB with the gates pinned at vb_mix.
     - major
     - C_RG puts about half the gate's RF share on R_G's gate, so that R_G's
       current is odd in the RF across it. The compression steps still start
       from the gate level without RF.
     - gate_bias bench with a -18 dBm tone, row gate_bias_shift_rf (10 mV at
       every corner); pending compression_steady_gate
     - partly met: gate_bias_shift_rf -0.69 mV at tt and -0.57 to 1.56 mV over
       the corners in CI; compression steps still start from the level without
       RF (pending compression_steady_gate)
   * - DR-31
     - the CI run on 898fb56 took 537 CPU minutes, 331 of them in the mismatch
       bench, whose ss_cold operating points converged only through the
       transient fallback and 7 of whose 20 ss_cold samples were unsettled.
     - major
     - One transient a mismatch sample with the offset from an LO-alone window
       before RF, three DC points a phase, a 4 ps step ceiling checked against
       2 ps, and vb_mix and vctl held in the DC points. gate_bias and startup
       were shortened.
     - the CPU table of the README and the minutes that .ci/run prints
     - open: 46 minutes and 352 run-minutes in the CI run on 47962dc,
       mismatch 125 (pending ci_time)
   * - DR-32
     - tt, a 100 us ramp with en tied to vdd: a tie timed from bias-ready ends
       with 0.75 V of ramp to come, and the gates end the ramp 0.11 to 0.17 V
       off.
     - blocker
     - 1.9 pF of MIM from vdd into a diode holds the tie's timer in reset while
       vdd rises fast enough, so after a 1 us ramp the pulse ends after the
       ramp.
     - startup bench (1 us ramp); make startup-records (100 us ramp)
     - met for the 1 us ramp in CI at four corners; the 100 us ramp record is
       not finished (pending startup_ramp_record)
   * - DR-33
     - tt: the supply budget assumed the 8 um2 gate network and the noise
       budget the 16 um2 one.
     - blocker
     - The budgets hold the design as built. The noise row stands out of reach
       with three records, and the gate network's additions come out of the
       0.27 mA left.
     - supply_current row; noise_figure row with its out_of_reach records
     - met: supply 9.76 mA at tt in CI; noise_figure printed as out of reach,
       21.2 to 25.2 dB
   * - DR-34
     - tt: carrying the RF onto r and rg would need about 80 fF at r, 38 fF
       more on each LO buffer and 158 fF on rf.
     - major
     - R_G's gate alone takes the RF, through C_RG, a MIM of 1.9 x 1.9 um a
       coupler, so the LO load and rf hardly change.
     - gate_bias_shift_rf row; supply_current row; noise_figure row
     - met: C_RG is a 1.9 um MIM; supply rose from 9.73 to 9.76 mA at tt and
       the noise estimate at tt
       from 22.54 to 22.52 dB
   * - DR-35
     - startup records reaching 20 us past each event would take 400 to 900 CPU
       minutes, and 60 mismatch transients at the old step at least 114.
     - major
     - Each gate is checked 2 us after the tie releases. The 100 us ramp and
       the late LO run outside CI. The mismatch transient runs at a 4 ps
       ceiling.
     - the CPU table of the README
     - open: startup 29.4 and mismatch 125.2 run-minutes in the CI run on
       47962dc (pending ci_time)
   * - DR-36
     - A ramp slower than 1 us with en tied to vdd can end the tie early. A
       rising en soon after power-up lengthens it.
     - major
     - en tied to vdd only with the 1 us ramp.
     - startup bench
     - open (startup_ramp_record)
