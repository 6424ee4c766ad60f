# farlow-mixer

Farlow-mixer is a 2.44 GHz I/Q direct-conversion downconversion mixer for the
receiver of a wireless microcontroller, in SKY130 (nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1), for supplies of 1.4 to 1.98 V and -40 to 105 C.
It takes the single-ended LNA output and four LO phases at 2.42 GHz, and drives
differential I and Q baseband at a 0.55 V common mode into the baseband filter.

## 1 Design

Each channel is a single-layer mixer. Four source-grounded nfet_01v8 devices
form two drain-coupled pairs, and every device both transconducts and
commutates, so exactly one transistor stands between each load and ground. The
gates of pair A carry RF plus LO and RF plus the LO complement, summed through
MIM capacitors. The gates of pair B carry the LO alone in the opposite sense,
so the LO feedthrough, the RF feedthrough and the RF square cancel at the
output and only the RF-LO product remains. The technique follows section 2 of
"A single-layer direct-conversion frequency mixer for low-voltage, low-power
multiband RF-SoC".

```
 rf ───────────────────────────────┬──────────────────────────┐
 lo_0, lo_180  ─► lo_buffer x2 ─► gate_coupler x4 (I) ─► gia1 gia2 gib1 gib2 ─┐
 lo_90, lo_270 ─► lo_buffer x2 ─► gate_coupler x4 (Q) ─► gqa1 gqa2 gqb1 gqb2 ─┤
                                         ▲ vb_mix                            ▼
 en ─► bias_gen ── vb_mix, vbp      mixer_core (I and Q quads, R_L) ─► bb_ip bb_in bb_qp bb_qn
                         └─ vbp ─► cm_loop I, cm_loop Q ◄── sense ──┘   ▲ bleeder current
 vref_cm ───────────────────────────────┘
```

The gate bias vb_mix comes from a beta multiplier whose resistor is
res_high_po like the loads, through a replica of one mixer unit held at the
gate's LO-high level above vb_mix, so gm·R_L tracks across corners. Each gate
is biased through R_G, one nfet in weak inversion whose far end and gate
follow the LO, so that it stays near 100 Mohm and symmetric over the swing. A
200 kohm tie holds every gate at vb_mix for the first microseconds after en
rises, and en low pulls every gate to vss. A PMOS-input five-transistor OTA in
each channel holds the baseband common mode at vref_cm through PMOS bleeders
that add current, against NMOS sinks whose current follows R_L's. The blocks
are listed in the following table.

| Cell | Contents | Source |
|---|---|---|
| mixer_core | I and Q quads, 8 devices of four nfet_01v8 units W=8 nf=2 L=0.25 (8 um2), four res_high_po loads of 7.4 kohm in four segments each | cells/mixer_core.sch, layout/mixer_core.tcl |
| gate_coupler | C_RF and C_LO MIM capacitors, R_G with its bootstrap dividers, start-up tie, power-down pull-down, 8 instances | cells/gate_coupler.sch |
| lo_buffer | NAND2 of LO and en, then three inverters with L=0.18 headers for power-down, 4 instances | cells/lo_buffer.sch |
| bias_gen | beta multiplier with start-up, LO-high replica with its level shift, R_G gate reference, start-up tie timer, power-down switches | cells/bias_gen.sch |
| cm_loop | compensated sense and reference dividers, OTA, bleeders and sinks, power-down switches, 2 instances | cells/cm_loop.sch |
| farlow_mixer | top level with the wire loads that the extracted core does not hold | spice/farlow_mixer.spice |

The mixer core is drawn by layout/mixer_core.tcl from the kit's Magic device
generators as a common-centroid array with end dummies, interleaved R_L
segments and a guard ring (doc/layout.rst). Every bench of the whole circuit
simulates the core's extraction and the other blocks' schematics.

![Drawn mixer core](doc/mixer_core_layout.png)

## 2 Ports

The ports of farlow_mixer are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.98 V |
| en | input | enable, active high; low powers every block down |
| rf | input | RF from the LNA output, single-ended, AC-coupled inside |
| lo_0, lo_90, lo_180, lo_270 | input | LO phases at 2.42 GHz, CMOS levels, each a quarter period after the one before |
| vref_cm | input | baseband common-mode reference, 0.55 V |
| bb_ip, bb_in, bb_qp, bb_qn | output | I and Q baseband |

## 3 Results

The figures below come from the CI run on commit b0f2271 (`bash .ci/run` on a
clean clone, `signoff run` on both configurations, verdicts SIGNOFF PASS for the core configuration and SIGNOFF OPEN for the whole circuit). In
every bench the mixer core is simulated from its extraction and the other
blocks from their schematics with estimated wire loads, so each figure is
marked "extracted core". The noise figure is an estimate from .noise at 16
frozen LO phases, as section 5 describes. The Verilog-A model is not built
yet. The specification's rows are listed first, then the project's own rows.

Every figure in the table is from that CI run. The mismatch figures are the
mean plus and minus 3 sigma of the 20 samples' post steps. At ss_cold 7 of
the 20 samples failed the half-window settling check, so the mismatch rows
are not measured there.

| Row | Limit | tt | Other corners | Source | Status |
|---|---|---|---|---|---|
| Conversion gain, whole circuit at tt | 8 dB min | 11.66 dB | | extracted core | met |
| Conversion gain, every corner and at 1.4 V | 8 dB min | 11.66 dB (10.90 at 1.4 V) | 10.24 (ss_cold), 10.45 (ss_hot), 9.54 (ff_hot), 11.60 (ff_cold); 10.24 (ss_cold), 10.45 (ss_hot), 8.89 (ff_hot), 10.41 (ff_cold) at 1.4 V | extracted core | met |
| Quadrature, Q against I | 85 to 95 deg | 90.13 deg | 90.08 to 90.30 | extracted core | met |
| Input P1dB | -18 dBm min | -10.44 dBm | -7.69 (ss_cold), -11.44 (ss_hot), -9.93 (ff_hot), -9.43 (ff_cold) | extracted core | met |
| DSB noise figure, estimate | 18 dB max | 22.54 dB | 22.90 (ss_cold), 25.19 (ss_hot), 23.87 (ff_hot), 21.21 (ff_cold) | extracted core | missed after three attempts, pending |
| I/Q gain mismatch, 3 sigma of 20 | 0.6 dB max | -0.39 to 0.40 dB | -0.30 to 0.35 (ff_cold); ss_cold not measured, 7 of 20 samples unsettled | extracted core | not measured at ss_cold, pending |
| I offset, 3 sigma of 20 | 100 mV max | -76 to 72 mV | -66 to 77 (ff_cold); ss_cold as above | extracted core | not measured at ss_cold, pending |
| Q offset, 3 sigma of 20 | 100 mV max | -111 to 73 mV | -108 to 80 (ff_cold); ss_cold as above | extracted core | missed, pending |
| Phase margin, every loop | 50 deg min | 70.4 deg | 68.0 (ss_cold), 72.0 (ss_hot), 73.5 (ff_hot), 68.9 (ff_cold); level-shift loop 90 to 93 | extracted core | met |
| Supply current at tt | 10 mA max | 9.73 mA (LO buffers 6.75 mA) | | extracted core | met |
| Bias start-up current | 5 uA min | 15.8 uA | 8.3 (ss_cold), 14.1 (ss_hot), 24.3 (ff_hot), 16.4 (ff_cold) | extracted core | met |
| Model agreement | 1 dB max | | | | model not built, pending |
| IIP3 on the model (stretch) | -8 dBm min | | | | model not built |
| Gain at 1.4 V (stretch) | 11 dB min | 10.90 | 10.24 (ss_cold), 10.45 (ss_hot), 8.89 (ff_hot), 10.41 (ff_cold) | extracted core | missed, printed |
| Output common mode | 0.50 to 0.60 V | 0.535 V | 0.506 (ss_cold), 0.511 (ss_hot), 0.561 (ff_hot), 0.543 (ff_cold) | extracted core | met |
| Output common mode at 1.4 V | 0.50 to 0.60 V | 0.510 V | 0.506 (ss_cold), 0.511 (ss_hot), 0.508 (ff_hot), 0.507 (ff_cold) | extracted core | 0.506 (ss_cold), 0.511 (ss_hot), 0.508 (ff_hot), 0.508 (ff_cold)STATUS |
| LO buffer swing | 90% of vdd min | 105.0% | 80.4 (ss_cold), 92.4 (ss_hot), 104.5 (ff_hot), 106.0 (ff_cold) | extracted core | missed at ss_cold, pending |
| CM loop crossover | 10 MHz min | 37.3 MHz | 18.8 (ss_cold), 27.6 (ss_hot), 44.9 (ff_hot), 43.8 (ff_cold) | extracted core | met |
| Beta multiplier loop gain | -20 to -3 dB | -6.12 dB | -5.53 (ss_cold), -6.15 (ss_hot), -6.20 (ff_hot), -6.08 (ff_cold) | extracted core | met |
| Power-down current | 10 uA max | 0.004 uA | 0.0006 (ss_cold), 0.016 (ss_hot), 0.82 (ff_hot), 0.002 (ff_cold) | extracted core | met |
| Gate settling after en | 20 us max | 1.32 us | 1.59 (ss_cold), 1.96 (ss_hot), 1.08 (ff_hot), 1.04 (ff_cold) | extracted core | met |
| Gate bias shift | 10 mV max | -0.06 mV | 0.23 (ss_cold), 0.24 (ss_hot), -0.04 (ff_hot), 0.00 (ff_cold) | schematic coupler | met |
| Gate bias shift, 3 sigma of 20 | 3 mV max | -0.32 to 0.18 mV | -0.09 to 0.53 (ss_cold), -0.86 to 0.82 (ff_cold) | schematic coupler | met |
| R_G with the LO running | 40 to 1000 Mohm | 127 Mohm | 179 (ss_cold), 288 (ss_hot), 98 (ff_hot), 77 (ff_cold) | schematic coupler | met |
| I/Q gain balance, nominal (core configuration) | 0.2 dB max | -0.028 dB | -0.013 (ss_cold), -0.013 (ss_hot), -0.016 (ff_hot), -0.002 (ff_cold) | extracted core | met |

The planted faults were both caught: the R_L segment left out of the layout
fails LVS, and the sense-divider bypass lifted off its tap takes the CM loop's
phase margin under 50 degrees. The drawn core is clean in Magic DRC and the
kit's KLayout deck and matches in netgen LVS, and its area is 11899 um2. At tt
the noise estimate puts 44.8% of the output noise in the mixer devices'
flicker, 34.4% in their channel noise, 20.1% in the bleeders, 0.55% in R_L
and 0.19% in R_G. The whole CI run, from the build to the last verdict, took
65 minutes on 8 cores, well over the aim of 30 minutes, mostly in the 60 mismatch samples (about 3 CPU minutes each) and the
60 gate_bias samples.

Every miss stands in signoff/pending with its figure and cause. The noise
figure is out of reach in this architecture within the 10 mA supply, as
doc/noise_attempts.rst records. The LO buffers do not swing rail to rail at
ss_cold, although the gain there is met. The crossings of the ranges are
recorded in doc/crossings.rst.

## 4 Use

The kit is found under PDK_ROOT (default /opt/pdk). Two commands do all the
set-up on a fresh machine with the tools of this workplace.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, netlists the cells, draws the core and runs the whole circuit at typical, printing its figures |
| `bash .ci/run` | the whole check that CI runs: packages, netlists, layout, `make test`, then `signoff run` on every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (results in doc/crossings.rst) |
| `make layout-plot` | regenerates doc/mixer_core_layout.png from the drawn core |

`make test` runs the measurement tests alone. The design has no clocked
logic, so no logic bench, reset test or digital flow applies.

The project needs `signoff`, the sign-off command of this workplace, which runs
the benches at every corner and holds each figure to the specification. Only
its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss
is on the pending list, signoff/pending, which CI prints.

## 5 Benches

Every bench is a plain ngspice deck in bench/. The transient benches share
bench/rig.spice and bench/fixtures.spice: RF from a source behind 50 ohm with
100 fF of pad and wire, LO phases from 0 V to vdd with 40 ps edges through
100 ohm, and the baseband filter input as 40 kohm to a 0.55 V virtual ground
with 0.5 pF per side. RF is 2.44 GHz and LO 2.42 GHz, so a 50 ns window holds
a whole number of RF, LO and IF periods and the FFT is coherent. A Python post
step (farlow/post.py) reads the raw file of each run.

The mixer gates are AC-coupled with a bias-path time constant of tens of
microseconds. Every transient therefore starts with each gate tied through
5 kohm by a bench switch to its LO-running level about vb_mix for the first
20 ns, with the LO running, and each coupler's bootstrap nodes start at their
running levels. The switch is open during every measurement window. The post
step takes the straight line through the window's two ends out of each record
and refuses a record whose two half-window gains differ by more than 0.1 dB.
The benches are listed in the following table.

| Bench | What it runs | Figures |
|---|---|---|
| conversion | one transient at -40 dBm RF, at the corner's supply and again at 1.4 V | gain_db (I, Q), quadrature_deg, iq_gain_db, supply_ma, output_cm_v, lo_buffer_ma, lo_swing_pct, gate_swing_v, gate_high_v, lo_edge_ps |
| compression | one transient, -40 dBm reference, then RF from -18 dBm in 6 dB and then 3 dB steps until both channels are 1.3 dB down | p1db_dbm (I, Q) |
| noise | a transient for the gate levels and the gain, then .noise at 20 MHz at 16 frozen phases of one LO period | nf_dsb_db, nf_two_state_db, shares by group |
| mismatch | each sample's own gate zero-current points by DC at 8 phases, one transient with RF, then LO alone | iq_gain_db, offset_i_mv, offset_q_mv |
| stability | a transient for the gate levels, then .ac with the gates frozen and each loop broken by voltage and current injection | pm_deg, ugb_mhz (CM loops), shift_ugb_mhz, beta_loop_gain_db |
| startup | supply ramp, gate settling from vss after en, en low from settled gates, en high again, LO at a twentieth of its rate | bias_ua, gate_settle_us, power_down_ua |
| gate_bias | one coupler and its partner with the LO running, the gate mean stepped about vb_mix | gate_shift_mv, rg_mohm |

The noise figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The noise bench takes the
gate, bootstrap and output levels at 16 phases of the last LO period of its own
transient, holds them there through 10 H chokes, and runs .noise at 20 MHz in
each phase. Parts that are white at the IF (channel thermal noise, R_L, the
bleeders) pass the periodically switched circuit as the mean of their output
density over the phases. Parts that are slow against the LO (each device's
flicker noise and R_G's noise behind the gate capacitance) pass as the square
of the mean of their amplitude. The source noise is referred through the
conversion gain from the source EMF, taken from the same transient, once for
each sideband. The plain mean of the two LO states is printed beside it as
nf_two_state_db, which counts a switched device's flicker at half its
density rather than a quarter and leaves out the transitions.

The stability bench rebuilds the top level from its leaves and the top level's
wire loads, so that each loop can be broken: both common-mode loops at their
sense ports, and bias_gen's level-shift and beta-multiplier loops at their
port pairs. The beta multiplier is positive feedback below unity gain, so it
prints its peak loop gain in place of a margin.

## 6 Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaves and symbols, netlisted by `make netlists` into build/cells |
| spice/ | the hand-written top level and its wire loads |
| layout/ | the Magic script of the mixer core and the script that plots it |
| bench/ | ngspice decks and fixtures |
| farlow/ | measurement code (Python, numpy and scipy) |
| tests/ | pytest of the measurement code, its cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the two configurations, their locked limits and the pending list |
| crossings/ | the configuration of the crossing runs |
| doc/ | design review, design notes, noise attempts, crossings and the layout |
