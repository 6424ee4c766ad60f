* farlow-mixer mismatch bench with the I and Q LO phases swapped
* ==============================================================================
* mismatch_swapped.sp  the mismatch bench, with I driven at Q's LO timing
* ==============================================================================

.control
* ------------------------------------------------------------------------------
* I and Q LO phases swapped
* ------------------------------------------------------------------------------
* lo_0 and lo_180 take the quarter-period delay of lo_90 and lo_270, which
* start at once, before the mismatch bench's own runs. An offset that belongs
* to the LO timing then moves to the other channel, and one that belongs to
* the circuit stays.
let quarter = lo_period / 4
foreach source xlo0 xlo90 xlo180 xlo270
  let pulse = @v.{$source}.v_lo[pulse]
  let low = pulse[0]
  let high = pulse[1]
  let delay = quarter - pulse[2]
  let rise = pulse[3]
  let fall = pulse[4]
  let width = pulse[5]
  let period = pulse[6]
  alter @v.{$source}.v_lo[pulse] = [ $&low $&high $&delay $&rise $&fall $&width $&period ]
end
.endc

.include mismatch.sp
.end
