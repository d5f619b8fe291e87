idac bench
* ============================================================================
* idac.sp   DAC transfer, linearity and 511 to 512 settling
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup   vdd   0  {vdd}
vdrv   vdrv  0  {vdd}
vss    vss   0  0

* ----------------------------------------------------------------------------
* Reference from the bias block, enabled and released
* ----------------------------------------------------------------------------

* Static for the sweep and the code step; the start-up run enables the bias
* at t_en with its filters shorted for the 50-cycle start wait.
.param start = 0
.param t_en  = 20n
.param t_open = {t_en + 1u}
ven    en_src    0  pwl(0 {vdd*(1 - start)}  {t_en} {vdd*(1 - start)}  {t_en + 100p} {vdd})
vfast  fast_src  0  pwl(0 {vdd*start}  {t_open} {vdd*start}  {t_open + 100p} 0)
xen    en_src    vss vss vdrv vdrv  en    sky130_fd_sc_hd__buf_2
xfast  fast_src  vss vss vdrv vdrv  fast  sky130_fd_sc_hd__buf_2
xbias  en fast iunit icp_ref idac_ref_out vcm vbn vbp vdd vss  bias
vm_ref  idac_ref_out  idac_ref  0

* unused bias outputs into NMOS diodes
xunit_load  iunit    iunit    vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcp_load    icp_ref  icp_ref  vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Code: one voltage holds the code value, bits go out through kit buffers
* ----------------------------------------------------------------------------

* The DC sweep sets vcode itself; the transient steps it from 511 to 512.
vcode  code  0  pwl(0 511  100n 511  100.05n {512 - start})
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
* DAC and ring stand-in
* ----------------------------------------------------------------------------

xdut  idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss  idac

* Stand-in for the ring's isum diode, which also carries the band current.
vm_out   iout  isum  0
iband    vdd   isum  40u
xisum    isum  isum  vss vss  sky130_fd_pr__nfet_01v8  W=10 L=1 nf=2
+ ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
cisum_wire  isum  vss  20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Plain trap rings on the ammeter branch currents; xmu=0.45 damps it.
.options method=trap xmu=0.45
.control
set num_threads=1

* transfer over every code
dc vcode 0 1023 1
let iout_all = i(vm_out)
let iref     = i(vm_ref)[0]
let i0       = iout_all[0]
let ifs      = iout_all[1023]
let lsb      = (ifs - i0) / 1023
let steps    = iout_all[1,1023] - iout_all[0,1022]
let dnl      = steps / lsb - 1
let inl      = (iout_all - i0) / lsb - v(code)
let vout     = v(isum)

let idac_fs_ua       = ifs * 1e6
let idac_lsb_na      = lsb * 1e9
let idac_zero_na     = i0 * 1e9
let idac_fs_ratio    = ifs / iref
let idac_dnl_min_lsb = vecmin(dnl)
let idac_dnl_max_lsb = vecmax(dnl)
let idac_inl_lsb     = vecmax(abs(inl))
let idac_dnl_511_lsb = dnl[511]
let idac_dnl_255_lsb = dnl[255]
let idac_dnl_767_lsb = dnl[767]
let idac_vout_min_v  = vecmin(vout)
let idac_vout_max_v  = vecmax(vout)

* A sweep with another code count would index the wrong points.
if length(iout_all) eq 1024
  echo "idac_fs_ua = $&idac_fs_ua"
  echo "idac_lsb_na = $&idac_lsb_na"
  echo "idac_zero_na = $&idac_zero_na"
  echo "idac_fs_ratio = $&idac_fs_ratio"
  echo "idac_dnl_min_lsb = $&idac_dnl_min_lsb"
  echo "idac_dnl_max_lsb = $&idac_dnl_max_lsb"
  echo "idac_inl_lsb = $&idac_inl_lsb"
  echo "idac_dnl_255_lsb = $&idac_dnl_255_lsb"
  echo "idac_dnl_511_lsb = $&idac_dnl_511_lsb"
  echo "idac_dnl_767_lsb = $&idac_dnl_767_lsb"
  echo "idac_vout_min_v = $&idac_vout_min_v"
  echo "idac_vout_max_v = $&idac_vout_max_v"
else
  echo "error: code sweep is not 1024 points"
end

* code list for the record, every 32 codes and both sides of each major carry
compose listed values 0 1 32 64 96 128 160 192 224 255 256 288 320 352 384 416 448 480 511 512 544 576 608 640 672 704 736 767 768 800 832 864 896 928 960 992 1022 1023
let k = 0
while k lt length(listed)
  let code_now = listed[k]
  let iout_ua = iout_all[code_now] * 1e6
  echo "code $&code_now: iout $&iout_ua uA"
  let k = k + 1
end

* 511 to 512 step, settled within one LSB
tran 10p 300n 0 20p
meas tran t_step when v(code)=511.5 rise=1
meas tran i_final avg i(vm_out) from=250n to=300n
let outside = abs(i(vm_out) - i_final) gt dc1.lsb
let t_last  = vecmax(outside * time)
let idac_settle_ns = (t_last - t_step) * 1e9
if t_last gt t_step
  echo "idac_settle_ns = $&idac_settle_ns"
else
  echo "error: iout never left its final band after the step"
end

* start-up from bias enable at code 511, every low bit on, against the
* settled value of the DC sweep
alterparam start = 1
reset
tran 100p 2.5u 0 1n
let i_settled = dc1.iout_all[511]
meas tran i_open find i(vm_out) at=1.02u
meas tran i_last find i(vm_out) at=2.5u
let outside_start = abs(i(vm_out) - i_settled) gt dc1.lsb
let t_last_start  = vecmax(outside_start * time)
let idac_open_error_lsb = (i_open - i_settled) / dc1.lsb
let idac_end_error_lsb  = (i_last - i_settled) / dc1.lsb
echo "idac_open_error_lsb = $&idac_open_error_lsb"
echo "idac_end_error_lsb = $&idac_end_error_lsb"
if t_last_start lt 2.4u
  let idac_startup_ns = (t_last_start - 20n) * 1e9
  echo "idac_startup_ns = $&idac_startup_ns"
else
  echo "error: iout not within one LSB of its settled value 2.4 us after bias enable"
  quit 1
end
.endc

.end
