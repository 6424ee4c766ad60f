* farlow-mixer offset and I/Q gain mismatch, one mismatch sample
* ==============================================================================
* mismatch.sp  gate shifts by DC, I/Q gain with RF, offset with LO alone
* ==============================================================================

.include fixtures.spice
.include rig.spice

.param rf_dbm=-40
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}

* ------------------------------------------------------------------------------
* RF for the gain window, then LO alone for the offset window
* ------------------------------------------------------------------------------
* RF runs from the start and stops at 90 ns. Turning RF on mid-run started a
* slow drift of the Q output that failed the half-window check, so the gain
* window comes first.
venvelope envelope 0 pwl(0 {rf_emf} 90n {rf_emf} 90.1n 0)
brf    emf 0 v = v(envelope) * sin(2*pi*2.44e9*time)

* ------------------------------------------------------------------------------
* Gate probes
* ------------------------------------------------------------------------------
* For the DC sweep each gate is forced to vb_mix + v(sweep) through a closed
* switch and a 0 V probe, which reads the current into its bias path. The
* switches are open in the transient. The AC sources read each gate's share
* of its LO buffer's swing.
v_sweep  sweep  0 dc 0
v_probe  probe  0 dc 0
b_force  force  0 v = v(xdut.vb_mix) + v(sweep)
.model probe_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

s_ia1  force  probe_ia1  probe 0 probe_switch
s_ia2  force  probe_ia2  probe 0 probe_switch
s_ib1  force  probe_ib1  probe 0 probe_switch
s_ib2  force  probe_ib2  probe 0 probe_switch
s_qa1  force  probe_qa1  probe 0 probe_switch
s_qa2  force  probe_qa2  probe 0 probe_switch
s_qb1  force  probe_qb1  probe 0 probe_switch
s_qb2  force  probe_qb2  probe 0 probe_switch
v_ia1  probe_ia1  xdut.gia1  dc 0
v_ia2  probe_ia2  xdut.gia2  dc 0
v_ib1  probe_ib1  xdut.gib1  dc 0
v_ib2  probe_ib2  xdut.gib2  dc 0
v_qa1  probe_qa1  xdut.gqa1  dc 0
v_qa2  probe_qa2  xdut.gqa2  dc 0
v_qb1  probe_qb1  xdut.gqb1  dc 0
v_qb2  probe_qb2  xdut.gqb2  dc 0

i_lo_ip  0  xdut.lo_ip  dc 0 ac 1m
i_lo_in  0  xdut.lo_in  dc 0 ac 1m
i_lo_qp  0  xdut.lo_qp  dc 0 ac 1m
i_lo_qn  0  xdut.lo_qn  dc 0 ac 1m

.control
set num_threads=1
set gates = ( ia1 ia2 ib1 ib2 qa1 qa2 qb1 qb2 )
set drive = ( ip  in  in  ip  qp  qn  qn  qp  )

* ------------------------------------------------------------------------------
* Each gate's share of its buffer's swing at the LO
* ------------------------------------------------------------------------------
save all
ac lin 1 2.42g 2.42g
set index = 1
foreach gate $gates
  set buffer = $drive[$index]
  let share_{$gate} = abs(v(xdut.g{$gate}) / v(xdut.lo_{$buffer}))
  set index = $index + 1
end
set shares = $curplot

* ------------------------------------------------------------------------------
* Bias-path current of each gate against its offset from vb_mix
* ------------------------------------------------------------------------------
* The gate swings about +-share*vdd/2 with the buffer at full rail. Its mean
* settles where the bias-path current averaged over the two LO half-cycles
* is zero, which sets the gate shift that the transient starts from.
option gmin=1e-16 abstol=1e-16
alter v_probe dc = 1
dc v_sweep -0.5 0.5 1e-3
alter v_probe dc = 0
option gmin=1e-12 abstol=1e-12
let step = 1e-3
let supply = v(vdd)[0]
let points = length(v(sweep))
foreach gate $gates
  let current = i(v_{$gate})
  let share = real({$shares}.share_{$gate})
  let half = floor(share * supply / 2 / step + 0.5)
  let found = 0
  let k = half
  while k lt points - half - 1
    let here  = current[k + half] + current[k - half]
    let after = current[k + 1 + half] + current[k + 1 - half]
    if here le 0
      if after gt 0
        let found = v(sweep)[k] + step * here / (here - after)
      end
    end
    let k = k + 1
  end
  if found eq 0
    echo "error: no zero of the mean bias-path current of gate $gate"
    quit 1
  end
  let shift_mv = found * 1e3
  echo "gate_shift_{$gate}_mv = $&shift_mv"
  alter v_shift_{$gate} dc = $&found
end

* ------------------------------------------------------------------------------
* Gain and offset from the running LO
* ------------------------------------------------------------------------------
destroy all
save v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
tran 2p 116n
write mismatch.raw v(rf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
