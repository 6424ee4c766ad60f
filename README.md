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

The figures below come from the sign-off run of CI on commit 186e019 (`signoff
run signoff/farlow.toml`, verdict SIGNOFF OPEN), all simulated on the
schematic with estimated wire loads. No block is drawn yet, so no figure comes
from an extracted layout, and the Verilog-A model is not built yet. The
specification's rows are listed first, followed by the project's own rows.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| Conversion gain, whole circuit at tt | 8 dB min | 10.31 dB | | met |
| Conversion gain, every corner | 8 dB min | 10.31 dB | 3.15 (ss_cold), 2.19 (ss_hot), 6.67 (ff_hot), 10.57 (ff_cold) | missed, pending |
| Quadrature, Q against I | 85 to 95 deg | 89.99 deg | 89.98 to 90.00 | met |
| Input P1dB | -18 dBm min | -9.28 dBm | -12.39 (ss_hot), -9.99 (ff_hot), -8.60 (ff_cold), none found up to -3 dBm (ss_cold) | not measured at ss_cold, pending |
| DSB noise figure, estimate | 18 dB max | 23.3 dB | 29.9 (ss_cold), 31.9 (ss_hot), 24.4 (ff_hot), 22.1 (ff_cold) | missed, pending |
| I/Q gain mismatch, 3 sigma of 20 | 0.6 dB max | -0.32 to 0.27 dB | -0.27 to 0.24 (ff_cold); 15 of 20 ss_cold samples unsettled | not measured at ss_cold, pending |
| I offset, 3 sigma of 20 | 100 mV max | -37 to 29 mV | -33 to 31 (ff_cold); ss_cold as above | not measured at ss_cold, pending |
| Q offset, 3 sigma of 20 | 100 mV max | -49 to 46 mV | -50 to 45 (ff_cold); ss_cold as above | not measured at ss_cold, pending |
| CM loop phase margin | 50 deg min | 72.1 deg | 73.6 (ss_hot), 74.6 (ff_hot), 74.6 (ff_cold); loop gain under 20 dB at ss_cold | not measured at ss_cold, pending |
| Supply current at tt | 10 mA max | 8.39 mA (LO buffers 5.44 mA) | | met |
| Bias start-up current | 5 uA min | 15.8 uA | 8.3 to 24.3 | met |
| Model agreement | 1 dB max | | | model not built, pending |
| IIP3 on the model (stretch) | -8 dBm min | | | model not built |
| Gain at 1.4 V (stretch) | 11 dB min | 9.11 dB | 2.19 to 8.71 | missed, printed |
| Output common mode | 0.50 to 0.60 V | 0.537 V | 0.546 to 0.552, 1.167 (ss_cold) | missed at ss_cold, pending |
| CM loop crossover | 10 MHz min | 52.0 MHz | 41.2 to 71.7; ss_cold as above | not measured at ss_cold, pending |
| Power-down current | 10 uA max | 0.018 uA | 12.45 (ff_hot), under 0.1 elsewhere | missed at ff_hot, pending |
| Gate bias shift | 10 mV max | 0.003 mV | within 0.8; under the simulator's floor at ss_cold | not measured at ss_cold, pending |
| Gate bias shift, 3 sigma of 20 | 10 mV max | -7.7 to 6.8 mV | -13.7 to 10.8 (ff_cold); ss_cold as above | missed, pending |

The same run gave an LO edge (20 to 80%) at a mixer gate of 42 ps and a gate
swing of 0.42 V peak to peak at tt, against 59 ps and 0.15 V at ss_cold. The
noise estimate at tt puts 0.0002% of the circuit's noise in the eight gate
bias paths. The whole CI run, from the build to the verdict, took 21 minutes
on 8 cores. In that run one conversion transient took 76 s of wall time, one
mismatch sample 101 s, the noise bench 46 s and the compression bench 467 s,
which is twice its plan of 4 minutes because its nine 55 ns steps make a
530 ns transient. After that run the startup, noise and stability benches took
en and vref_cm through 1 kohm as the other benches do. Rerun at every corner
with signoff sim, their rows kept the same status and the noise estimate moved
by 0.05 dB at most.

Every miss stands in signoff/pending with its figure and cause. Most come
from two first-cut faults at the slow corners: the beta multiplier's current
falls to half at ss_cold, which starves the mixer and the CM loop, and the LO
buffers give too little gate swing at 1.4 V on the slow process. The noise
figure misses at every corner, because the mixer devices' own thermal and
flicker noise at 20 MHz dominate.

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
