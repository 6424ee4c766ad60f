* ==============================================================================
* frozen.spice  drive blocks and core with every gate held at one LO phase
* ==============================================================================

* Each gate, bootstrap node r and R_G gate node rg is held through a 10 H choke
* at its level in the drive run, at the moment that the channel's pair A is
* furthest apart. The chokes are open at the RF and the IF, so the blocks'
* own impedances set every small-signal figure.
.subckt held node params: level=0
v_level level 0 {level}
l_choke level node 10
.ends

* ------------------------------------------------------------------------------
* Supplies and LO at the held phase
* ------------------------------------------------------------------------------
vsup   vdd    0 {vdd}
ven    en     0 {vdd}
v_lo0  lo_0   0 {vdd}
v_lo180 lo_180 0 0
v_lo90 lo_90  0 {vdd}
v_lo270 lo_270 0 0

* ------------------------------------------------------------------------------
* Drive blocks and core
* ------------------------------------------------------------------------------
xbias     vdd 0 en beta shift vb_mix vbp vctl tie en_b beta shift bias_gen

xbuf_ip   vdd 0 en lo_0   lo_ip lo_buffer
xbuf_in   vdd 0 en lo_180 lo_in lo_buffer
xbuf_qp   vdd 0 en lo_90  lo_qp lo_buffer
xbuf_qn   vdd 0 en lo_270 lo_qn lo_buffer

xgate_ia1 lo_ip rf vb_mix gia1 vdd 0 vctl tie en_b gate_coupler
xgate_ia2 lo_in rf vb_mix gia2 vdd 0 vctl tie en_b gate_coupler
xgate_ib1 lo_in 0  vb_mix gib1 vdd 0 vctl tie en_b gate_coupler
xgate_ib2 lo_ip 0  vb_mix gib2 vdd 0 vctl tie en_b gate_coupler
xgate_qa1 lo_qp rf vb_mix gqa1 vdd 0 vctl tie en_b gate_coupler
xgate_qa2 lo_qn rf vb_mix gqa2 vdd 0 vctl tie en_b gate_coupler
xgate_qb1 lo_qn 0  vb_mix gqb1 vdd 0 vctl tie en_b gate_coupler
xgate_qb2 lo_qp 0  vb_mix gqb2 vdd 0 vctl tie en_b gate_coupler

xmix      vdd 0 gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2 bb_ip bb_in bb_qp bb_qn mixer_core

xwire     0 rf lo_ip lo_in lo_qp lo_qn gia1 gia2 gib1 gib2 gqa1 gqa2 gqb1 gqb2
+         bb_ip bb_in bb_qp bb_qn vb_mix vbp farlow_wire_loads

* ------------------------------------------------------------------------------
* Held nodes
* ------------------------------------------------------------------------------
xhia1  gia1         held level={held_gia1}
xhia2  gia2         held level={held_gia2}
xhib1  gib1         held level={held_gib1}
xhib2  gib2         held level={held_gib2}
xhqa1  gqa1         held level={held_gqa1}
xhqa2  gqa2         held level={held_gqa2}
xhqb1  gqb1         held level={held_gqb1}
xhqb2  gqb2         held level={held_gqb2}

xhria1 xgate_ia1.r  held level={held_r_ia1}
xhria2 xgate_ia2.r  held level={held_r_ia2}
xhrib1 xgate_ib1.r  held level={held_r_ib1}
xhrib2 xgate_ib2.r  held level={held_r_ib2}
xhrqa1 xgate_qa1.r  held level={held_r_qa1}
xhrqa2 xgate_qa2.r  held level={held_r_qa2}
xhrqb1 xgate_qb1.r  held level={held_r_qb1}
xhrqb2 xgate_qb2.r  held level={held_r_qb2}

xhgia1 xgate_ia1.rg held level={held_rg_ia1}
xhgia2 xgate_ia2.rg held level={held_rg_ia2}
xhgib1 xgate_ib1.rg held level={held_rg_ib1}
xhgib2 xgate_ib2.rg held level={held_rg_ib2}
xhgqa1 xgate_qa1.rg held level={held_rg_qa1}
xhgqa2 xgate_qa2.rg held level={held_rg_qa2}
xhgqb1 xgate_qb1.rg held level={held_rg_qb1}
xhgqb2 xgate_qb2.rg held level={held_rg_qb2}
