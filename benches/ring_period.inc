* ============================================================================
* ring_period.inc   ring frequency from rising edges 4 to 14 of out
* ============================================================================
* Control lines, included inside a bench's .control block after each tran.

let half = v(vdd)[0] / 2
let tstart = 0
let tstop = 0
meas tran tstart when v(out)=$&half rise=4
meas tran tstop when v(out)=$&half rise=14
if tstart <= 0 | tstop <= tstart
  echo "ring bench: period measurement failed at point $point"
  quit 1
end
let f_mhz = 10 / (tstop - tstart) / 1e6
