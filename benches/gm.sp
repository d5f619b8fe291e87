* enkfab gm bench
* ============================================================================
* gm.sp   transconductor sweep and Kp with the ring attached
* ============================================================================

.param b2=0 b1=1 b0=0 idac=9u

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Bias stand-ins (ideal references into bench PMOS mirrors)
* ----------------------------------------------------------------------------

iref_unit  punit vss 10u
xunit_d    punit punit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_o    iunit punit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_dac   pdac  vss {idac}
xdac_d     pdac  pdac  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_o     isum  pdac  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm        vcm   vss 0.9
vvp        vp    vss 0.9

* ----------------------------------------------------------------------------
* Band bits through kit buffers
* ----------------------------------------------------------------------------

vb2 b2in vss {vdd*b2}
vb1 b1in vss {vdd*b1}
vb0 b0in vss {vdd*b0}
xbuf2 b2in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 b1in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 b0in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Ring and transconductor
* ----------------------------------------------------------------------------

* Zero-volt sources are ammeters on the two gm to ring nets.
xgm    vp vcm gmtrack gmprop vdd vss gm
vprop  gmprop ctl 0
vtrack gmtrack itrack 0
xring  iunit band2 band1 band0 isum ctl itrack out vdd vss ring
xload  out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire  out vss 5f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Transfer at a 59 uA sum
* ----------------------------------------------------------------------------

dc vvp 0.75 1.05 0.002
let iprop = i(vprop)
let isum_track = i(vtrack)
let ilow = 1e30
let ihigh = 1e30
let ipmax = 1e30
let ipmin = 1e30
let ioff = 1e30
let itail = 1e30
meas dc ilow find iprop at=0.896
meas dc ihigh find iprop at=0.904
meas dc ipmax max iprop
meas dc ipmin min iprop
meas dc ioff find iprop at=0.9
meas dc itail find isum_track at=0.9
if abs(ilow) > 1e29 | abs(ihigh) > 1e29 | abs(ipmax) > 1e29 | abs(ipmin) > 1e29 | abs(ioff) > 1e29 | abs(itail) > 1e29
  echo "gm bench: a dc measurement failed"
  quit 1
end
if itail < 40u | itail > 80u
  echo "gm bench: itrack current out of range"
  quit 1
end
let gm_us = (ihigh - ilow) / 0.008 * 1e6
let iprop_max_ua = ipmax * 1e6
let iprop_min_ua = ipmin * 1e6
let x_pct = ipmax / itail * 100
let iprop_offset_na = ioff * 1e9
let itrack_ua = itail * 1e6
print gm_us iprop_max_ua iprop_min_ua x_pct iprop_offset_na itrack_ua

* ----------------------------------------------------------------------------
* Kp near 800 MHz, vp 20 mV either side of vcm
* ----------------------------------------------------------------------------

alterparam b2=1
alterparam b1=0
alterparam b0=0
alterparam idac=7u
reset

alter vvp dc=0.88
tran 16p 45n 0 16p
let tp = 0
meas tran tp trig v(out) val=0.9 rise=8 targ v(out) val=0.9 rise=28
if tp <= 0
  echo "gm bench: period at vp 0.88 V failed"
  quit 1
end
let f_low = 20 / tp / 1e6
set f_low = "$&f_low"

alter vvp dc=0.92
tran 16p 45n 0 16p
let tp = 0
meas tran tp trig v(out) val=0.9 rise=8 targ v(out) val=0.9 rise=28
if tp <= 0
  echo "gm bench: period at vp 0.92 V failed"
  quit 1
end
let f_high = 20 / tp / 1e6

let f_kp_mhz = (f_high + $f_low) / 2
let kp_mhz_per_v = (f_high - $f_low) / 0.04
print f_kp_mhz kp_mhz_per_v
.endc

.end
