* ==============================================================================
* farlow_mixer.spice  I/Q single-layer mixer, top level with wire loads
* ==============================================================================

.subckt farlow_mixer vdd vss en rf lo_0 lo_90 lo_180 lo_270 vref_cm bb_ip bb_in bb_qp bb_qn

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The loop breaks of bias_gen (beta, shift) are joined here and nowhere else.
xbias     vdd vss en beta shift vb_mix vbp vctl tie en_b beta shift bias_gen

* ------------------------------------------------------------------------------
* LO buffers
* ------------------------------------------------------------------------------
xbuf_ip   vdd vss en lo_0   lo_ip                        lo_buffer
xbuf_in   vdd vss en lo_180 lo_in                        lo_buffer
xbuf_qp   vdd vss en lo_90  lo_qp                        lo_buffer
xbuf_qn   vdd vss en lo_270 lo_qn                        lo_buffer

* ------------------------------------------------------------------------------
* Gate couplers
* ------------------------------------------------------------------------------
* Pair B takes rf on vss, so that its C_RF is the dummy C_D.
xgate_ia1 lo_ip rf  vb_mix gia1 vdd vss vctl tie en_b     gate_coupler
xgate_ia2 lo_in rf  vb_mix gia2 vdd vss vctl tie en_b     gate_coupler
xgate_ib1 lo_in vss vb_mix gib1 vdd vss vctl tie en_b     gate_coupler
xgate_ib2 lo_ip vss vb_mix gib2 vdd vss vctl tie en_b     gate_coupler
xgate_qa1 lo_qp rf  vb_mix gqa1 vdd vss vctl tie en_b     gate_coupler
xgate_qa2 lo_qn rf  vb_mix gqa2 vdd vss vctl tie en_b     gate_coupler
xgate_qb1 lo_qn vss vb_mix gqb1 vdd vss vctl tie en_b     gate_coupler
xgate_qb2 lo_qp vss vb_mix gqb2 vdd vss vctl tie en_b     gate_coupler

* ------------------------------------------------------------------------------
* Mixer core
* ------------------------------------------------------------------------------
xmix      vdd vss gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2
+         bb_ip bb_in bb_qp bb_qn                        mixer_core

* ------------------------------------------------------------------------------
* Common-mode loops
* ------------------------------------------------------------------------------
xcm_i     vdd vss en vbp vref_cm bb_ip bb_in bb_ip bb_in cm_loop
xcm_q     vdd vss en vbp vref_cm bb_qp bb_qn bb_qp bb_qn cm_loop

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwire     vss rf lo_ip lo_in lo_qp lo_qn gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2
+         bb_ip bb_in bb_qp bb_qn vb_mix vbp             farlow_wire_loads

.ends farlow_mixer

* ==============================================================================
* Estimated wire loads outside the drawn core
* ==============================================================================
* The extracted core holds its gate spines, output tracks and R_L straps, so
* only the routes between blocks are estimated here. Lengths are of 0.4 um
* metal3 at 0.087 fF/um to substrate.
.subckt farlow_wire_loads vss rf lo_ip lo_in lo_qp lo_qn gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2
+ bb_ip bb_in bb_qp bb_qn vb_mix vbp

* Coupler plates below the core to the spine pin, about 40 um
c_gia1    gia1   vss  3.5f
c_gia2    gia2   vss  3.5f
c_gib1    gib1   vss  3.5f
c_gib2    gib2   vss  3.5f
c_gqa1    gqa1   vss  3.5f
c_gqa2    gqa2   vss  3.5f
c_gqb1    gqb1   vss  3.5f
c_gqb2    gqb2   vss  3.5f

* Buffer output to the C_LO plates of two couplers on opposite sides of the core
c_lo_ip   lo_ip  vss  10f
c_lo_in   lo_in  vss  10f
c_lo_qp   lo_qp  vss  10f
c_lo_qn   lo_qn  vss  10f

* Core output pin to the block edge with a branch to the CM sense divider, about 80 um
c_bb_ip   bb_ip  vss  7f
c_bb_in   bb_in  vss  7f
c_bb_qp   bb_qp  vss  7f
c_bb_qn   bb_qn  vss  7f

* rf split to four C_RF plates across the I and Q halves, the pad outside
c_rf      rf     vss  25f

* vb_mix to all eight R_G and the replica
c_vb_mix  vb_mix vss  30f

* vbp to both CM loop tails and the bias mirrors
c_vbp     vbp    vss  10f

.ends farlow_wire_loads
