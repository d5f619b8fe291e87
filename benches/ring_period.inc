* ============================================================================
* ring_period.inc   ring frequency over ten periods, window from first edges
* ============================================================================
* Control lines, included inside a bench's .control block in place of its
* transient. They leave the last run's plot current, with tstart and tstop
* (rising edges 4 and 14 of out), f_mhz and period_ok set in it.

* Probe runs
* A probe that shows no fourth rising edge is run again four times longer,
* up to three probes in all (20, 80 and 320 ns), so that a ring down to
* about 15 MHz is found.
set probe = 20e-9
set found = 0
repeat 3
  tran 16p $probe 0 16p
  let half = v(vdd)[0] / 2
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(out)=$&half rise=2
  meas tran edge_b when v(out)=$&half rise=4
  if edge_a > 0 & edge_b > edge_a
    set found = 1
    break
  end
  let next = $probe * 4
  set probe = "$&next"
  destroy all
end

* Measuring run
* It ends two periods after the fourteenth edge expected from the probe, and
* is run only where the probe ended before that.
let period_ok = 0
let tstart = 0
let tstop = 0
let f_mhz = 0
if $found = 1
  let window = edge_b + 12 * (edge_b - edge_a) / 2
  if window > $probe
    set window = "$&window"
    destroy all
    tran 16p $window 0 16p
    let half = v(vdd)[0] / 2
    let period_ok = 0
    let tstart = 0
    let tstop = 0
    let f_mhz = 0
  end
  meas tran tstart when v(out)=$&half rise=4
  meas tran tstop when v(out)=$&half rise=14
  if tstart > 0 & tstop > tstart
    let f_mhz = 10 / (tstop - tstart) / 1e6
    let period_ok = 1
  end
end
if period_ok = 0
  echo "ring bench: period measurement failed at point $point"
end
