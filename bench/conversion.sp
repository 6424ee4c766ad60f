* farlow-mixer conversion gain, RF 2.44 GHz, LO 2.42 GHz, IF 20 MHz
* ==============================================================================
* conversion.sp  whole-circuit conversion gain, LO drive and supply current
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param vdd=1.8
.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

vrf    emf 0 sin(0 {rf_emf} {rf_frequency})

* LO buffers: the PMOS devices and headers whose sources sit on vdd carry all
* that the buffers draw. ngspice gives a PMOS drain current as positive when it
* conducts.
.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) v(xdut.gib1) v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn) i(vsup)
.save
+ @m.xdut.xbuf_ip.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmp_enb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_ip.xmh1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmh3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_in.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmp_enb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_in.xmh1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmh3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qp.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp_enb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qp.xmh1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmh3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qn.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmp_enb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qn.xmh1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmh3.msky130_fd_pr__pfet_01v8[id]
.tran 2p 90n

.control
run
let lo_buffer_supply = 0 * time
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_ip.xmp_lo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_ip.xmp_en.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_ip.xmp_enb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_ip.xmh1.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_ip.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_ip.xmh3.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_in.xmp_lo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_in.xmp_en.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_in.xmp_enb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_in.xmh1.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_in.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_in.xmh3.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qp.xmp_lo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qp.xmp_en.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qp.xmp_enb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qp.xmh1.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qp.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qp.xmh3.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qn.xmp_lo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qn.xmp_en.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qn.xmp_enb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qn.xmh1.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qn.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qn.xmh3.msky130_fd_pr__pfet_01v8[id]
write conversion.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) v(xdut.gib1) v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn) i(vsup) lo_buffer_supply
.endc
.end
