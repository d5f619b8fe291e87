* enkfab gm bench
* ============================================================================
* gm.sp   transconductor transfer and Kp with the ring attached
* ============================================================================

.param b2=0 b1=0 b0=0 code=512 dv=0

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Bias block, enabled with its filters in
* ----------------------------------------------------------------------------

ven    en_src   vss {vdd}
vfast  fast_src vss 0
xen    en_src   vss vss vdd vdd en   sky130_fd_sc_hd__buf_2
xfast  fast_src vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbias  en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias
cw_vcm vcm vss 10f

* pump reference current into the pump's own input diode
xcp_load icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=4
+ ad=0.87 as=1.16 pd=4.74 ps=6.32 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* vp sits dv above the bias block's own vcm
vvp    vp vcm {dv}

* ----------------------------------------------------------------------------
* Band and code bits, static
* ----------------------------------------------------------------------------

.func bit(value, k) {floor(floor(value + 0.5) / pow(2, k)) - 2 * floor(floor(value + 0.5) / pow(2, k + 1))}
vb2 band2 vss {vdd*b2}
vb1 band1 vss {vdd*b1}
vb0 band0 vss {vdd*b0}
vc9 code9 vss {vdd*bit(code, 9)}
vc8 code8 vss {vdd*bit(code, 8)}
vc7 code7 vss {vdd*bit(code, 7)}
vc6 code6 vss {vdd*bit(code, 6)}
vc5 code5 vss {vdd*bit(code, 5)}
vc4 code4 vss {vdd*bit(code, 4)}
vc3 code3 vss {vdd*bit(code, 3)}
vc2 code2 vss {vdd*bit(code, 2)}
vc1 code1 vss {vdd*bit(code, 1)}
vc0 code0 vss {vdd*bit(code, 0)}

* ----------------------------------------------------------------------------
* DAC, ring and transconductor as in the analog top
* ----------------------------------------------------------------------------

* Zero-volt sources are ammeters on the two gm to ring nets.
xidac  idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 isum vdd vss idac
xgm    vp vcm gmtrack gmprop vdd vss gm
vprop  gmprop ctl 0
vtrack gmtrack itrack 0
xring  iunit fast band2 band1 band0 isum ctl itrack out vdd vss ring
cw_isum isum vss 5f
cw_ctl  ctl  vss 4f

* first divider cell, mux input and wire
xload  out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire  out vss 10f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1

* Vectors made after a run belong to its plot and go with destroy, so every
* value kept across runs is made here first.
let band_mhz = vector(8)
let band = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let target = 0
let best = 0
let code_a = 0
let code_b = 0
let code_next = 0
let f_a = 0
let f_b = 0
let step = 0
let side = 0
let dv_now = 0
let f_side = vector(2)
let f_now = vector(2)

* ----------------------------------------------------------------------------
* Ring frequency at mid code in every band
* ----------------------------------------------------------------------------

while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  alterparam code = 512
  alterparam dv = 0
  reset
  tran 16p 70n 0 16p
  let half = v(vdd)[0] / 2
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(out)=$&half rise=6
  meas tran tstop when v(out)=$&half rise=22
  if tstart <= 0 | tstop <= tstart
    echo "gm bench: period failed in band $&band"
    quit 1
  end
  let band_mhz[band] = 16 / (tstop - tstart) / 1e6
  destroy all
  let band = band + 1
end
echo "band frequencies at code 512 (MHz): $&band_mhz"

* ----------------------------------------------------------------------------
* Code for each target, then Kp with vp 20 mV either side of vcm
* ----------------------------------------------------------------------------

let targets = vector(2)
let targets[0] = 800
let targets[1] = 500
let kp_found   = vector(2)
let f_found    = vector(2)
let band_found = vector(2)
let code_found = vector(2)

let point = 0
while point < 2
  let target = targets[point]
  let best = 0
  let band = 1
  while band < 8
    if abs(band_mhz[band] - target) < abs(band_mhz[best] - target)
      let best = band
    end
    let band = band + 1
  end
  let bit2 = floor(best / 4)
  let bit1 = floor(best / 2) - 2 * bit2
  let bit0 = best - 2 * floor(best / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * secant on the code, from code 512 and a second point 128 codes towards the target
  let code_a = 512
  let f_a = band_mhz[best]
  let code_b = 640
  if f_a > target
    let code_b = 384
  end
  let step = 0
  while step < 3
    alterparam code = $&code_b
    alterparam dv = 0
    reset
    tran 16p 70n 0 16p
    let half = v(vdd)[0] / 2
    let tstart = 0
    let tstop = 0
    meas tran tstart when v(out)=$&half rise=6
    meas tran tstop when v(out)=$&half rise=22
    if tstart <= 0 | tstop <= tstart
      echo "gm bench: period failed in the code search"
      quit 1
    end
    let f_now[0] = 16 / (tstop - tstart) / 1e6
    destroy all
    let f_b = f_now[0]
    let code_next = code_b + (target - f_b) * (code_b - code_a) / (f_b - f_a)
    let code_next = floor(code_next + 0.5)
    if code_next < 0
      let code_next = 0
    end
    if code_next > 1023
      let code_next = 1023
    end
    let code_a = code_b
    let f_a = f_b
    let code_b = code_next
    if code_b = code_a
      let step = 3
    end
    let step = step + 1
  end

  let side = 0
  while side < 2
    let dv_now = 0.04 * side - 0.02
    alterparam code = $&code_b
    alterparam dv = $&dv_now
    reset
    tran 16p 70n 0 16p
    let half = v(vdd)[0] / 2
    let tstart = 0
    let tstop = 0
    meas tran tstart when v(out)=$&half rise=6
    meas tran tstop when v(out)=$&half rise=22
    if tstart <= 0 | tstop <= tstart
      echo "gm bench: period failed in the Kp run"
      quit 1
    end
    let f_side[side] = 16 / (tstop - tstart) / 1e6
    destroy all
    let side = side + 1
  end
  let kp_found[point]   = (f_side[1] - f_side[0]) / 0.04
  let f_found[point]    = (f_side[1] + f_side[0]) / 2
  let band_found[point] = best
  let code_found[point] = code_b
  let point = point + 1
end

let kp800_mhz_per_v = kp_found[0]
let f800_mhz        = f_found[0]
let band800         = band_found[0]
let code800         = code_found[0]
let kp500_mhz_per_v = kp_found[1]
let f500_mhz        = f_found[1]
let band500         = band_found[1]
let code500         = code_found[1]
echo "kp800_mhz_per_v = $&kp800_mhz_per_v"
echo "f800_mhz = $&f800_mhz"
echo "band800 = $&band800"
echo "code800 = $&code800"
echo "kp500_mhz_per_v = $&kp500_mhz_per_v"
echo "f500_mhz = $&f500_mhz"
echo "band500 = $&band500"
echo "code500 = $&code500"

* ----------------------------------------------------------------------------
* Transfer at the 800 MHz point
* ----------------------------------------------------------------------------

let bit2 = floor(band800 / 4)
let bit1 = floor(band800 / 2) - 2 * bit2
let bit0 = band800 - 2 * floor(band800 / 2)
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam code = $&code800
alterparam dv = 0
reset
dc vvp -0.15 0.15 0.002
let iprop = i(vprop)
let isum_track = i(vtrack)
let ilow = 1e30
let ihigh = 1e30
let ipmax = 1e30
let ipmin = 1e30
let ioff = 1e30
let itail = 1e30
let vcm_dc = 1e30
let vtail = 1e30
meas dc ilow find iprop at=-0.004
meas dc ihigh find iprop at=0.004
meas dc ipmax max iprop
meas dc ipmin min iprop
meas dc ioff find iprop at=0
meas dc itail find isum_track at=0
meas dc vcm_dc find v(vcm) at=0
meas dc vtail find v(xgm.tail) at=0
let vzero = 1e30
meas dc vzero when iprop=0
if abs(ilow) > 1e29 | abs(ihigh) > 1e29 | abs(ipmax) > 1e29 | abs(ipmin) > 1e29 | abs(ioff) > 1e29 | abs(itail) > 1e29 | abs(vtail) > 1e29 | abs(vzero) > 1e29
  echo "gm bench: a dc measurement failed"
  quit 1
end
* The resized ring takes 128 to 694 uA over every band, code and crossing.
if itail < 100u | itail > 800u
  echo "gm bench: itrack current out of range"
  quit 1
end
let gm_us = (ihigh - ilow) / 0.008 * 1e6
let iprop_max_ua = ipmax * 1e6
let iprop_min_ua = ipmin * 1e6
let x_pct = ipmax / itail * 100
let iprop_offset_na = ioff * 1e9
let itrack_ua = itail * 1e6
let vcm_v = vcm_dc
let tail_vds_v = v(vdd)[0] - vtail
let offset_mv = vzero * 1e3
echo "gm_us = $&gm_us"
echo "iprop_max_ua = $&iprop_max_ua"
echo "iprop_min_ua = $&iprop_min_ua"
echo "x_pct = $&x_pct"
echo "iprop_offset_na = $&iprop_offset_na"
echo "offset_mv = $&offset_mv"
echo "itrack_ua = $&itrack_ua"
echo "vcm_v = $&vcm_v"
echo "tail_vds_v = $&tail_vds_v"

* tail unit's saturation margin with vp at vcm
alterparam dv = 0
reset
op
let tail_margin_v = 1e30
let tail_overdrive_v = 1e30
let tail_ratio_pct = 1e30
let tail_margin_v = abs(@m.xgm.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_overdrive_v = abs(@m.xgm.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xgm.xm1.msky130_fd_pr__pfet_01v8_lvt[vth])
let tail_ratio_pct = abs(@m.xgm.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) / abs(@m.xgm.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) * 100
if abs(tail_margin_v) > 1e29 | abs(tail_overdrive_v) > 1e29 | abs(tail_ratio_pct) > 1e29
  echo "gm bench: the tail's operating point could not be read"
  quit 1
end
echo "tail_margin_v = $&tail_margin_v"
echo "tail_overdrive_v = $&tail_overdrive_v"
echo "tail_ratio_pct = $&tail_ratio_pct"
.endc

.end
