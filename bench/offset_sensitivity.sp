* farlow-mixer offset sensitivity to a known step on one instance of each part
* ==============================================================================
* offset_sensitivity.sp  the mismatch bench, then one step a part and channel
* ==============================================================================

.include mismatch.sp

.control
* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* The reference is the mismatch bench's own run, mismatch.raw. Each run below
* steps one instance on the I side and another on the Q side, since the two
* channels share only their bias. Every instance is on the positive output.
* A gate shift stands for the mixer device's threshold with the opposite
* sign, because the gate floats for the whole run. The R_L segment is the
* extracted core's x44, which ends at bb_ip. Every transient makes its own
* plot current, so the steps are kept in a plot of their own and the bench
* returns to it after each run.
setplot new
set keep = $curplot
let gate_step = 5m
let vth_step  = 5m
let res_step  = 0.01
echo "gate_step_v = $&gate_step"
echo "vth_step_v = $&vth_step"
echo "res_step = $&res_step"

let body_rl   = @r.xdut.xmix.x44.x0.rbody[resistance]
let head_rl   = @r.xdut.xmix.x44.x0.rhead[resistance]
let body_bleed = @r.xdut.xcm_q.xr7.rbody[resistance]
let head_bleed = @r.xdut.xcm_q.xr7.rhead[resistance]
let body_sink = @r.xdut.xcm_i.xr10.rbody[resistance]
let head_sink = @r.xdut.xcm_i.xr10.rhead[resistance]
echo "rl_body_ohm = $&body_rl"
echo "rl_head_ohm = $&head_rl"
echo "bleeder_res_body_ohm = $&body_bleed"
echo "bleeder_res_head_ohm = $&head_bleed"
echo "sink_res_body_ohm = $&body_sink"
echo "sink_res_head_ohm = $&head_sink"

* Gates: pair A on I, pair B on Q
let shift_ia1 = @v_shift_ia1[dc]
let shift_qb1 = @v_shift_qb1[dc]
let stepped = shift_ia1 + gate_step
alter v_shift_ia1 dc = $&stepped
let stepped = shift_qb1 + gate_step
alter v_shift_qb1 dc = $&stepped
tran 4p 110n
write sensitivity_gates.raw
setplot $keep
alter v_shift_ia1 dc = $&shift_ia1
alter v_shift_qb1 dc = $&shift_qb1

* Thresholds: bleeder on I, sink on Q
let old_bleed = @m.xdut.xcm_i.xm8.msky130_fd_pr__pfet_01v8[delvto]
let old_sink  = @m.xdut.xcm_q.xm13.msky130_fd_pr__nfet_01v8[delvto]
let stepped = old_bleed + vth_step
alter @m.xdut.xcm_i.xm8.msky130_fd_pr__pfet_01v8[delvto] = $&stepped
let stepped = old_sink + vth_step
alter @m.xdut.xcm_q.xm13.msky130_fd_pr__nfet_01v8[delvto] = $&stepped
tran 4p 110n
write sensitivity_thresholds.raw
setplot $keep
alter @m.xdut.xcm_i.xm8.msky130_fd_pr__pfet_01v8[delvto] = $&old_bleed
alter @m.xdut.xcm_q.xm13.msky130_fd_pr__nfet_01v8[delvto] = $&old_sink

* Resistor bodies: R_L segment on I, bleeder degeneration on Q
let stepped = body_rl * (1 + res_step)
alter @r.xdut.xmix.x44.x0.rbody[resistance] = $&stepped
let stepped = body_bleed * (1 + res_step)
alter @r.xdut.xcm_q.xr7.rbody[resistance] = $&stepped
tran 4p 110n
write sensitivity_resistors.raw
setplot $keep
alter @r.xdut.xmix.x44.x0.rbody[resistance] = $&body_rl
alter @r.xdut.xcm_q.xr7.rbody[resistance] = $&body_bleed

* Sink degeneration on I, pair A gate on Q
let stepped = body_sink * (1 + res_step)
alter @r.xdut.xcm_i.xr10.rbody[resistance] = $&stepped
let shift_qa1 = @v_shift_qa1[dc]
let stepped = shift_qa1 + gate_step
alter v_shift_qa1 dc = $&stepped
tran 4p 110n
write sensitivity_mixed.raw
.endc
.end
