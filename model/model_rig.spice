* ==============================================================================
* model_rig.spice  supplies, LO and loads around the Verilog-A model
* ==============================================================================

vsup   vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 1k
vref   vref_src 0 0.55
rref   vref_src vref_cm 1k

xlo0   lo_0   lo_source delay=0              start=0
xlo90  lo_90  lo_source delay={lo_period/4}  start=0
xlo180 lo_180 lo_source delay=0              start=1
xlo270 lo_270 lo_source delay={lo_period/4}  start=1

xlna   rf emf lna_model
nmix   vdd 0 en rf lo_0 lo_90 lo_180 lo_270 vref_cm bb_ip bb_in bb_qp bb_qn farlow_model
xbbi   bb_ip bb_in en bbf_model
xbbq   bb_qp bb_qn en bbf_model
