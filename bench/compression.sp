* farlow-mixer input 1 dB compression, RF stepped in available power
* ==============================================================================
* compression.sp  stepped-power transient for input P1dB
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Power steps
* ------------------------------------------------------------------------------
* Each step lasts 55 ns and is measured over its last 50 ns, after the gates
* have settled in the first 20 ns of the run. The first step, at -40 dBm, is
* the small-signal reference and lasts to 90 ns; from -24 dBm the steps rise
* by 3 dB. The EMF amplitude of P dBm behind 50 ohm is sqrt(0.4*10^(P/10)) V.
.func emf_of(p) {sqrt(0.4*10**(p/10))}
vstep  envelope 0 pwl(
+ 0n     {emf_of(-40)} 90n  {emf_of(-40)}
+ 90.1n  {emf_of(-24)} 145n {emf_of(-24)}
+ 145.1n {emf_of(-21)} 200n {emf_of(-21)}
+ 200.1n {emf_of(-18)} 255n {emf_of(-18)}
+ 255.1n {emf_of(-15)} 310n {emf_of(-15)}
+ 310.1n {emf_of(-12)} 365n {emf_of(-12)}
+ 365.1n {emf_of(-9)}  420n {emf_of(-9)}
+ 420.1n {emf_of(-6)}  475n {emf_of(-6)}
+ 475.1n {emf_of(-3)}  530n {emf_of(-3)} )
brf    emf 0 v = v(envelope) * sin(2*pi*2.44e9*time)

.save v(rf) v(emf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.tran 2p 530n

.control
run
write compression.raw v(rf) v(emf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
