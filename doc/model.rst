.. ==============================================================================
.. model.rst  Verilog-A model of farlow-mixer and its fit
.. ==============================================================================

The Verilog-A model, model/farlow_mixer.va, has the ports of farlow_mixer and
drops into the same fixtures as the transistors. OpenVAF compiles it to
build/model/farlow_mixer.osdi (``make model``), and the sign-off configuration
loads it through its spice.osdi key. Each channel is written as

.. code-block:: text

   v_open = V_sat tanh( -G_m R_eff v_rf tanh(v_lo / V_lo) / V_sat ) + V_os
   v_p,n  = V_ref + V_cm,shift +- v_open / 2, each behind R_eff and C_out

where v_lo is lo_0 - lo_180 for I and lo_90 - lo_270 for Q. The rf pin
carries C_in, and en scales every output term through a smooth threshold at
vdd/2. The model is continuous in time and uses no event or delay function.
It draws no supply current and makes no noise.

The model bench (model/bench.py, a command bench of the sign-off
configuration) fits the parameters at each corner from block runs on the
configured netlists, which hold the extracted mixer core and the schematics
of the other blocks. None of the parameters is taken from the whole-circuit
conversion gain. The block runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Run
     - Circuit and analysis
     - Parameters
   * - drive
     - bias_gen, four lo_buffer, eight gate_coupler and mixer_core with the
       outputs held at 0.55 V, 16 ns transient with the gates started as in
       the rig, eight LO periods read
     - gate waveforms over one LO period, V_os from the mean differential
       output current times R_eff
   * - output
     - the same blocks and both cm_loop, every gate, bootstrap node and R_G
       gate held through chokes at 8 phases of the LO period, .op and .ac at
       20 MHz with a differential test current
     - R_eff and C_out from the admittance averaged over the phases,
       V_cm,shift from the mean common mode
   * - coupler
     - the same blocks held at the phase where pair A is furthest apart,
       outputs held at their common mode, .ac at 2.44 GHz from rf
     - G_m (rf to differential output current), the gate's rf share, C_in
   * - device
     - mixer_core alone, one device of each channel swept from 0 V to vdd by
       DC with its drain at the common mode, then one device with gate and
       drain swept
     - gm curve for the commutation, drain current table for V_sat

The output node's time constant is several LO periods, so at the IF it sees
the devices' conductance averaged over the period. R_eff is therefore the
reciprocal of the mean conductance over eight phases. A single held phase, in
which one device of each output is fully on, read R_eff 22% low in a model
bench run at tt (``signoff sim signoff/farlow.toml model --corner tt``, on
the schematic with the mixer core extracted), as the design notes record.

The commutation factor is the first harmonic of the conversion waveform
a(v_A1) gm(v_A1) - a(v_A2) gm(v_A2) over one LO period, taken from the drive
run's gate waveforms and the device run's gm curve, against its value at the
held phase. V_lo is then solved so that tanh(v_lo / V_lo), driven by the
bench's LO sources (0 V to vdd, 40 ps edges), has the same first harmonic.
V_lo therefore describes the softness of the gate drive, not a voltage at a
gate.

V_sat is set so that the model's input 1 dB point equals that of the core,
found quasi-statically from a second device run in which the drain is swept
as well as the gate. Each device of pair A takes its LO waveform plus its
share of the rf tone, its drain sits at the common mode plus or minus half the
IF output, and the IF output is found through the load of one output (R_eff,
C_out and the filter input) over a whole IF period. With the drains held at
the common mode the same estimate put the 1 dB point at -3.0 dBm at tt, and
with the drain swing at -9.7 dBm, against -10.4 dBm for the transistors in
the compression bench. The compression of the core therefore comes mostly
from the outputs' swing, which takes the on devices out of saturation, and the
model carries it as an output compression.

The bench then runs bench/conversion.sp on the transistors at the corner and
the same -40 dBm tone on the model, and prints gain_error_db, the model's gain
less the transistors', for I and Q. On the model alone it runs a compression
sweep around the core's 1 dB point (p1db_dbm) and a two-tone test with
-20 dBm tones at 2.44 and 2.45 GHz, whose third-order products at 10 and
40 MHz give iip3_dbm, the mean of the lower and upper intercepts. The
two-tone transient uses a 0.25 ps step ceiling, because at 1 ps the
simulator's own error in the product bins was within 10 dB of the products.
