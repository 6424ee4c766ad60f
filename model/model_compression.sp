* farlow-mixer model bench, compression curve on the Verilog-A model
* ==============================================================================
* model_compression.sp  conversion gain of the model at each rf step
* ==============================================================================

.include header.spice
.include fixtures.spice
.include card.spice
.include model_rig.spice

vrf    emf 0 sin(0 1m {rf_frequency})

.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

.control
set num_threads=1
source sweep.control
let step = 0
while step < length(amplitudes)
  let amplitude = amplitudes[step]
  alter @vrf[sin] = [ 0 $&amplitude $&rf_frequency ]
  tran 2p 80n
  let number = step
  set suffix = "$&number"
  write compression_{$suffix}.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
  let step = step + 1
end
.endc

.end
