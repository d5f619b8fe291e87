idac start bench
* ============================================================================
* idac_start.sp   DAC settling after bias enable and code steps
* ============================================================================

.param t_en   = 20n
.param t_wait = 1u
.param dwell  = 150n

* start = 1 enables the bias at t_en with its filters shorted for the start
* wait; start = 0 runs with the bias enabled and released from time zero.
.param start  = 1
.param code   = 511

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup   vdd   0  {vdd}
vdrv   vdrv  0  {vdd}
vss    vss   0  0

* ----------------------------------------------------------------------------
* Bias enable and start wait through kit buffers
* ----------------------------------------------------------------------------

* The DC values are the settled state, which the op before each run reads.
ven    en_src    0  dc {vdd}  pwl(0 {vdd*(1 - start)}  {t_en} {vdd*(1 - start)}  {t_en + 100p} {vdd})
vfast  fast_src  0  dc 0      pwl(0 {vdd*start}  {t_en + t_wait} {vdd*start}  {t_en + t_wait + 100p} 0)
xen    en_src    vss vss vdrv vdrv  en    sky130_fd_sc_hd__buf_2
xfast  fast_src  vss vss vdrv vdrv  fast  sky130_fd_sc_hd__buf_2

xbias  en fast iunit icp_ref idac_ref_out vcm vbn vbp vdd vss  bias
vm_ref  idac_ref_out  idac_ref  0

* bias outputs the DAC does not use, into NMOS diodes
xunit_load  iunit    iunit    vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcp_load    icp_ref  icp_ref  vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cw_idac_ref  idac_ref  vss  6f

* ----------------------------------------------------------------------------
* Code through kit buffers
* ----------------------------------------------------------------------------

* One voltage holds the code value. The start runs hold it at the code; the
* step run walks 511, 512, 511, 512, 544, 512, 496, 528, 496 with one dwell each.
vcode  code  0  pwl(0 {code}
+ {1*dwell} {code + (1 - start)*(511 - code)}  {1*dwell + 50p} {code + (1 - start)*(512 - code)}
+ {2*dwell} {code + (1 - start)*(512 - code)}  {2*dwell + 50p} {code + (1 - start)*(511 - code)}
+ {3*dwell} {code + (1 - start)*(511 - code)}  {3*dwell + 50p} {code + (1 - start)*(512 - code)}
+ {4*dwell} {code + (1 - start)*(512 - code)}  {4*dwell + 50p} {code + (1 - start)*(544 - code)}
+ {5*dwell} {code + (1 - start)*(544 - code)}  {5*dwell + 50p} {code + (1 - start)*(512 - code)}
+ {6*dwell} {code + (1 - start)*(512 - code)}  {6*dwell + 50p} {code + (1 - start)*(496 - code)}
+ {7*dwell} {code + (1 - start)*(496 - code)}  {7*dwell + 50p} {code + (1 - start)*(528 - code)}
+ {8*dwell} {code + (1 - start)*(528 - code)}  {8*dwell + 50p} {code + (1 - start)*(496 - code)})
.func bit(value, k) {floor(floor(value + 0.5) / pow(2, k)) - 2 * floor(floor(value + 0.5) / pow(2, k + 1))}
b9  c9_src  0  v = {vdd} * bit(v(code), 9)
b8  c8_src  0  v = {vdd} * bit(v(code), 8)
b7  c7_src  0  v = {vdd} * bit(v(code), 7)
b6  c6_src  0  v = {vdd} * bit(v(code), 6)
b5  c5_src  0  v = {vdd} * bit(v(code), 5)
b4  c4_src  0  v = {vdd} * bit(v(code), 4)
b3  c3_src  0  v = {vdd} * bit(v(code), 3)
b2  c2_src  0  v = {vdd} * bit(v(code), 2)
b1  c1_src  0  v = {vdd} * bit(v(code), 1)
b0  c0_src  0  v = {vdd} * bit(v(code), 0)
xb9  c9_src  vss vss vdrv vdrv  code9  sky130_fd_sc_hd__buf_2
xb8  c8_src  vss vss vdrv vdrv  code8  sky130_fd_sc_hd__buf_2
xb7  c7_src  vss vss vdrv vdrv  code7  sky130_fd_sc_hd__buf_2
xb6  c6_src  vss vss vdrv vdrv  code6  sky130_fd_sc_hd__buf_2
xb5  c5_src  vss vss vdrv vdrv  code5  sky130_fd_sc_hd__buf_2
xb4  c4_src  vss vss vdrv vdrv  code4  sky130_fd_sc_hd__buf_2
xb3  c3_src  vss vss vdrv vdrv  code3  sky130_fd_sc_hd__buf_2
xb2  c2_src  vss vss vdrv vdrv  code2  sky130_fd_sc_hd__buf_2
xb1  c1_src  vss vss vdrv vdrv  code1  sky130_fd_sc_hd__buf_2
xb0  c0_src  vss vss vdrv vdrv  code0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* DAC into the ring's sum diode
* ----------------------------------------------------------------------------

xdut  idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss  idac

* Copies of the ring's sum diode XM11 and the gate of its mirror XM13.
vm_out  iout  isum  0
xsum_diode   isum    isum  vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsum_mirror  vdd     isum  vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cw_isum  isum  vss  5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Plain trap rings on the ammeter branch current; xmu=0.45 damps it.
.options method=trap xmu=0.45
.control
set num_threads=1

* start-up from bias enable, one run a code, each against its settled op
foreach value 0 31 511 512 1023
  alterparam code = $value
  reset
  op
  set settled = $&i(vm_out)
  set reference = $&i(vm_ref)
  tran 1n 2.5u 0 2n
  let final = 0 * time + $settled
  let final_ref = 0 * time + $reference
  wrdata idac_start_{$value}.txt i(vm_out) v(en) v(fast) final i(vm_ref) final_ref
end

* code steps with the bias settled and released from time zero
alterparam start = 0
alterparam code = 511
reset
tran 20p 1.35u 0 50p
wrdata idac_step.txt i(vm_out) v(code)
.endc

.end
