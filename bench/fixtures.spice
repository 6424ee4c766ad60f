* ==============================================================================
* fixtures.spice  source, load and LO fixtures of the benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Bench frequencies
* ------------------------------------------------------------------------------
* Every deck and farlow/tone.py take the RF and LO from these two lines. A 50 ns
* window then holds 122 RF, 121 LO and one IF period.
.param rf_frequency = 2.44g
.param lo_frequency = 2.42g
.param lo_period    = {1 / lo_frequency}
.csparam rf_frequency = {rf_frequency}
.csparam lo_period    = {lo_period}

* ------------------------------------------------------------------------------
* LNA output: the deck's source behind 50 ohm, pad and wire at rf
* ------------------------------------------------------------------------------
.subckt lna_model rf emf
r_source emf rf 50
c_pad    rf  0   100f
.ends

* ------------------------------------------------------------------------------
* Baseband filter input: 40 kohm to a 0.55 V virtual ground, 0.5 pF a side
* ------------------------------------------------------------------------------
* The resistors are noiseless because their noise belongs to the filter.
* The switch opens with en low so that the filter is powered down too.
.subckt bbf_model inp inn en
r_p      inp tap_p 40k noisy=0
r_n      inn tap_n 40k noisy=0
s_p      tap_p ground_v en 0 bbf_power
s_n      tap_n ground_v en 0 bbf_power
v_ground ground_v 0 0.55
c_p      inp 0 0.5p
c_n      inn 0 0.5p
.model bbf_power sw vt=0.5 vh=0.1 ron=1 roff=1e13
.ends

* ------------------------------------------------------------------------------
* LO phase: 0 V to vdd, 40 ps edges, 100 ohm
* ------------------------------------------------------------------------------
* start = 0 begins low and rises at delay; start = 1 begins high and falls.
.subckt lo_source out params: delay=0 start=0 period={lo_period} edge=40p
v_lo  src 0 pulse({start*vdd} {(1-start)*vdd} {delay} {edge} {edge} {period/2-edge} {period})
r_lo  src out 100
.ends

* ------------------------------------------------------------------------------
* Gate settling switch
* ------------------------------------------------------------------------------
* Each mixer gate is AC-coupled, with a bias-path time constant of microseconds
* or more. The switch ties the gate through 5 kohm to a target while control
* is above 0.5 V. With control at 2 V (the operating point) the target is the
* gate's LO-running level, vb_mix - swing or vb_mix + swing as its LO stands,
* so the loops start near their running state. With control at 1 V the target
* is vb_mix plus the gate's own shift, so the gate mean settles there in a few
* ns whatever the LO duty cycle. The switch is open (1e15 ohm) for the rest of
* the run.
.subckt gate_settle gate lo vb shift control params: swing=0.225
b_target target 0 v = v(vb) + v(shift) + swing*(2*v(lo)/vdd - 1)*max(v(control) - 1, 0)
s_settle gate target control 0 settle_switch
.model settle_switch sw vt=0.5 vh=0.1 ron=5k roff=1e15
.ends
