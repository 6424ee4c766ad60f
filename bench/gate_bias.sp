gate_bias  bias-path current of one gate coupler against gate offset
* ==============================================================================
* gate_bias.sp  bias-path current of one gate coupler
* ==============================================================================

.include fixtures.spice

.param vb_level = 0.8

* The bias path carries picoamperes or less, so gmin and the current tolerance
* are lowered below it. At ss and -40 C it carries under a femtoampere and the
* sweep sits at the solver's floor there.
.options gmin=1e-16 abstol=1e-16

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
v_supply vdd 0  {vdd}
v_bias   vb  0  {vb_level}
v_lo     lo  0  0
v_rf     rf  0  0
v_offset g   vb 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut lo rf vb g vdd 0 gate_coupler

* ------------------------------------------------------------------------------
* Sweep and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
dc v_offset -0.45 0.45 1m

* The raw file holds v(offset), v(g) - v(vb) in volts, and i(i_bias), the
* current from g into the bias path toward vb in amperes, positive when the
* gate sits above vb.
let offset = v(g) - v(vb)
let i_bias = -i(v_offset)
settype voltage offset
write gate_bias.raw offset i_bias

* small-signal resistance from the points 5 mV either side of vb
let rg_mohm = (offset[455] - offset[445]) / (i_bias[455] - i_bias[445]) / 1e6
print rg_mohm
.endc

.end
