* raw-file reader case: known tones and a known current
* ==============================================================================
* tones.sp  known tones for the raw reader and the post step
* ==============================================================================
* 30 mV at 20 MHz on I, 15 mV on Q leading by 90 degrees, 10 mV of RF at rf,
* 2 mA drawn from vsup, 1.5 mA of LO-buffer current, a 0.3 V square at the
* pair-A gate with 50 ps edges, a 0.4 V pulse of a third duty at the pair-B
* gate, and LO-buffer outputs of which lo_in swings least (1.6 V of 1.8 V).

.param period=413.2231p
vrf    rf 0 sin(0 10m 2.44g)
bip    bb_ip 0 v = 0.55 + 15m*cos(2*pi*20e6*time) + 5m*cos(2*pi*2.42e9*time)
bin    bb_in 0 v = 0.55 - 15m*cos(2*pi*20e6*time) + 5m*cos(2*pi*2.42e9*time)
bqp    bb_qp 0 v = 0.56 + 7.5m*cos(2*pi*20e6*time + pi/2)
bqn    bb_qn 0 v = 0.56 - 7.5m*cos(2*pi*20e6*time + pi/2)
vgate  xdut.gia1 0 pulse(0.65 0.95 0 62.5p 62.5p {period/2-62.5p} {period})
vgateb xdut.gib1 0 pulse(0.55 0.95 0 20p 20p {period/3-20p} {period})
vloip  xdut.lo_ip 0 pulse(0 1.8 0 40p 40p {period/2-40p} {period})
vloin  xdut.lo_in 0 pulse(1.7 0.1 0 40p 40p {period/2-40p} {period})
vloqp  xdut.lo_qp 0 pulse(0.05 1.75 {period/4} 40p 40p {period/2-40p} {period})
vloqn  xdut.lo_qn 0 pulse(1.8 0 {period/4} 40p 40p {period/2-40p} {period})
vsup   vdd 0 1.8
rsup   vdd 0 900

.tran 2p 90n

.control
run
let lo_buffer_supply = 1.5e-3 + 0 * time
write tones.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) v(xdut.gib1)
+ v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn) i(vsup) lo_buffer_supply
set filetype=ascii
write tones_ascii.raw v(rf) v(bb_ip) i(vsup)
.endc
.end
