* farlow-mixer input 1 dB compression, RF stepped in available power
* ==============================================================================
* compression.sp  stepped-power transient for input P1dB
* ==============================================================================

.include fixtures.spice
.include rig.spice

* ------------------------------------------------------------------------------
* RF source
* ------------------------------------------------------------------------------
* The EMF amplitude is a DC level that the control block alters between steps,
* so the next power can follow the compression already seen. The EMF amplitude
* of P dBm behind 50 ohm is sqrt(0.4*10^(P/10)) V.
v_level  level 0 dc {sqrt(0.4*10**(-40/10))}
brf      emf 0 v = v(level) * sin(2*pi*rf_frequency*time)

.save v(rf) v(emf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)

* ------------------------------------------------------------------------------
* Power steps
* ------------------------------------------------------------------------------
* -40 dBm to 90 ns is the small-signal reference, measured from 40 ns after the
* gates have settled. Each later step lasts 55 ns and is measured over its last
* 50 ns. The sweep starts at the -18 dBm limit and rises by 6 dB while both
* channels are within 0.15 dB of the reference, then by 3 dB, so the bracketing
* pair is never more than 3 dB apart unless the gain falls by more than 1 dB
* within one 6 dB stride. The run stops once both channels are 1.3 dB down or
* after the -3 dBm step. The post step alone reads the P1dB. Its detrended
* drop read 0.1 dB under this estimate at ss_cold, so the margin is 0.3 dB.
.control
set num_threads=1

let first    = 40n
let window   = 50n
let stride   = 55n
let start    = -18
let last     = -3
let margin   = 1.3
let wide     = 0.15

let power    = start
let window_start = first
let window_end   = first + window
stop when time > 90n
tran 2p 420n
delete all
let done = 0
let steps = 0

while done eq 0
  let x = (v(bb_ip) - v(bb_in)) * cos(2*pi*20e6*time)
  let y = (v(bb_ip) - v(bb_in)) * sin(2*pi*20e6*time)
  meas tran x_i integ x from=$&window_start to=$&window_end
  meas tran y_i integ y from=$&window_start to=$&window_end
  let x = (v(bb_qp) - v(bb_qn)) * cos(2*pi*20e6*time)
  let y = (v(bb_qp) - v(bb_qn)) * sin(2*pi*20e6*time)
  meas tran x_q integ x from=$&window_start to=$&window_end
  meas tran y_q integ y from=$&window_start to=$&window_end
  let x = v(rf) * cos(2*pi*rf_frequency*time)
  let y = v(rf) * sin(2*pi*rf_frequency*time)
  meas tran x_rf integ x from=$&window_start to=$&window_end
  meas tran y_rf integ y from=$&window_start to=$&window_end
  unlet x y
  let gain_i = sqrt((x_i^2 + y_i^2) / (x_rf^2 + y_rf^2))
  let gain_q = sqrt((x_q^2 + y_q^2) / (x_rf^2 + y_rf^2))

  if steps eq 0
    let reference_i = gain_i
    let reference_q = gain_q
  else
    let drop_i = 20 * log10(reference_i / gain_i)
    let drop_q = 20 * log10(reference_q / gain_q)
    echo "step $&steps at $&power dBm: drop $&drop_i dB (I), $&drop_q dB (Q)"
    let least = drop_i
    let most  = drop_q
    if drop_q lt drop_i
      let least = drop_q
      let most  = drop_i
    end
    if least ge margin
      let done = 1
    end
    if power ge last
      let done = 1
    end
    if most lt wide
      let power = power + 6
    else
      let power = power + 3
    end
    if power gt last
      let power = last
    end
  end

  if done eq 0
    let steps = steps + 1
    let window_start = first + steps * stride
    let window_end   = window_start + window
    let level = sqrt(0.4 * 10^(power / 10))
    alter v_level dc = $&level
    stop when time > $&window_end
    resume
    delete all
  end
end

write compression.raw v(rf) v(emf) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
