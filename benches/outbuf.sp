outbuf bench
* ============================================================================
* outbuf.sp   output buffer edges, duty and power into 1 pF
* ============================================================================

.param period = 1.25n
.param tedge  = 50p
.csparam supply   = {vdd}
.csparam period_s = {period}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The buffer has its own source so that its power excludes the driver.
Vdrive  vdrive  0  {vdd}
Vbuffer vbuffer 0  {vdd}

* ----------------------------------------------------------------------------
* Drive and load
* ----------------------------------------------------------------------------

Vclock clock_src 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {period/2 - tedge} {period})
Xdrive clock_src 0 0 vdrive vdrive in sky130_fd_sc_hd__buf_2
* wire
Cin_wire in 0 5f

Xdut in out vbuffer 0 outbuf

* clock-tree input and wire
Cload out 0 1p

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.options method=trap
.control
set num_threads=1
tran 5p 15n 0 25p

let lo  = 0.1 * supply
let mid = 0.5 * supply
let hi  = 0.9 * supply

* steady state from the eighth cycle, power over four whole periods
meas tran rise_s   trig v(out) val=$&lo  rise=8 targ v(out) val=$&hi  rise=8
meas tran fall_s   trig v(out) val=$&hi  fall=8 targ v(out) val=$&lo  fall=8
meas tran high_s   trig v(out) val=$&mid rise=8 targ v(out) val=$&mid fall=8
meas tran cycle_s  trig v(out) val=$&mid rise=8 targ v(out) val=$&mid rise=12
meas tran start_s  when v(out)=$&mid rise=8
let stop_s = start_s + 4 * period_s
meas tran current  avg i(vbuffer) from=$&start_s to=$&stop_s

let outbuf_rise_ps  = rise_s * 1e12
let outbuf_fall_ps  = fall_s * 1e12
let outbuf_duty_pct = high_s / (cycle_s / 4) * 100
let outbuf_power_mw = -current * supply * 1e3
print outbuf_rise_ps outbuf_fall_ps outbuf_duty_pct outbuf_power_mw
.endc
.end
