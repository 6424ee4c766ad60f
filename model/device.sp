* farlow-mixer model fit, drain current of the mixer devices
* ==============================================================================
* device.sp  drain current of one device of each channel, gate and drain swept
* ==============================================================================

.include header.spice
.include cells.spice
.include levels.spice

vsup   vdd 0 {vdd}
.csparam gate_top={vdd}

* pair A's first device of each channel is swept, every other gate is off
v_gate gate 0 0
xmix   vdd 0 gate 0 0 0 gate 0 0 0 bb_ip bb_in bb_qp bb_qn mixer_core

v_ip   bb_ip 0 {output_cm_i}
v_in   bb_in 0 {output_cm_i}
v_qp   bb_qp 0 {output_cm_q}
v_qn   bb_qn 0 {output_cm_q}

.control
set num_threads=1
dc v_gate 0 $&gate_top 2m
write device.raw i(v_ip) i(v_qp)
dc v_gate 0 $&gate_top 10m v_ip 0.05 $&gate_top 25m
write device_drain.raw i(v_ip) v(bb_ip)
.endc

.end
