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
res_high_po like the loads, through a replica of one mixer finger held at the
LO-high gate level, so gm·R_L tracks across corners. A PMOS-input
five-transistor OTA in each channel holds the baseband common mode at vref_cm
through two PMOS bleeders. The blocks are listed in the following table.

| Cell | Contents | Source |
|---|---|---|
| mixer_core | I and Q quads, 8 devices of 4 nfet_01v8 fingers W=8 L=0.25, four res_high_po loads of 2.5 kohm | cells/mixer_core.sch |
| gate_coupler | C_RF and C_LO MIM capacitors and a symmetric pfet_01v8 pseudo-resistor bias path, 8 instances | cells/gate_coupler.sch |
| lo_buffer | NAND2 of LO and en, then a tapered inverter chain, 4 instances | cells/lo_buffer.sch |
| bias_gen | beta multiplier with start-up, LO-high replica, vdd/8 level shift, power-down switches | cells/bias_gen.sch |
| cm_loop | compensated sense and reference dividers, OTA, bleeders, power-down switches, 2 instances | cells/cm_loop.sch |
| farlow_mixer | top level with estimated wire loads | spice/farlow_mixer.spice |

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

RESULTS_TABLE

## 4 Use

The kit is found under PDK_ROOT (default /opt/pdk). Two commands do all the
set-up on a fresh machine with the tools of this workplace.

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, netlists the cells and runs the whole circuit at typical, printing its figures |
| `bash .ci/run` | the whole check that CI runs: packages, netlists, `make test`, then `signoff run` on every configuration in signoff/ |

`make test` runs the measurement tests alone.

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

The mixer gates are AC-coupled with a bias-path time constant of microseconds
to milliseconds. Every transient therefore starts with each gate tied to
vb_mix through 5 kohm by a bench switch for the first 20 ns, with the LO
running, so the gates reach their LO-running state. The switch is open during
every measurement window. The post step takes the straight line through the
window's two ends out of each record and refuses a record whose two
half-window gains differ by more than 0.1 dB.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The noise bench runs .noise at 20 MHz with the LO frozen in each of
its two states, each gate held at its LO-high or LO-low level by a 10 H choke
from the bench. The circuit's output noise is the mean of the two states, less
the source resistor's own part. The source noise is referred through the
conversion gain from the source EMF, taken from the bench's own transient,
once for each sideband. The estimate counts the flicker noise of a switching
device at half its density, where a cyclostationary analysis would count a
quarter, so it errs high.

The stability bench rebuilds the top level from its leaves so that each
common-mode loop can be broken at its sense ports, and injects a common-mode
voltage there (Middlebrook). The gates are frozen as in the noise bench. The
loop's unity-gain frequency is printed beside the phase margin.

## 6 Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaves and symbols, netlisted by `make netlists` into build/cells |
| spice/ | the hand-written top level |
| bench/ | ngspice decks and fixtures |
| farlow/ | measurement code (Python, numpy and scipy) |
| tests/ | pytest of the measurement code, with its cases in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
