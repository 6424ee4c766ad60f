* farlow-mixer conversion gain, RF 2.44 GHz, LO 2.42 GHz, IF 20 MHz
* ==============================================================================
* conversion.sp  whole-circuit conversion gain and supply current
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param vdd=1.8
.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

vrf    emf 0 sin(0 {rf_emf} 2.44g)

* LO buffers: their PMOS drain currents carry all that they draw from vdd.
* ngspice gives a PMOS drain current as positive when it conducts.
.save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) i(vsup)
.save
+ @m.xdut.xbuf_ip.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_ip.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_ip.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmp_lo.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_in.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_in.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_in.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp_en.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qp.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qp.xmp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qn.xmp_lo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmp_en.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf_qn.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbuf_qn.xmp3.msky130_fd_pr__pfet_01v8[id]
.tran 2p 90n

.control
run
let lo_buffer_supply = 0 * time
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_ip.xmp_lo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_ip.xmp_en.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_ip.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_ip.xmp2.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_ip.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_in.xmp_lo.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_in.xmp_en.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_in.xmp1.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_in.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_in.xmp3.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qp.xmp_lo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qp.xmp_en.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qp.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qp.xmp2.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qp.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qn.xmp_lo.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qn.xmp_en.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qn.xmp1.msky130_fd_pr__pfet_01v8[id]
let lo_buffer_supply = lo_buffer_supply + @m.xdut.xbuf_qn.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbuf_qn.xmp3.msky130_fd_pr__pfet_01v8[id]
write conversion.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.gia1) i(vsup) lo_buffer_supply
.endc
.end
