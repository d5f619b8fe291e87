bias temperature and noise bench
* ============================================================================
* bias_tc.sp   output currents over temperature, iunit noise
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and steady controls through kit buffers
* ----------------------------------------------------------------------------

vsup   vdd   0  {vdd}  ac 1
vdrv   vdrv  0  {vdd}
vss    vss   0  0

ven    en_src    0  {vdd}
vfast  fast_src  0  0
xen    en_src    vss vss vdrv vdrv  en    sky130_fd_sc_hd__buf_2
xfast  fast_src  vss vss vdrv vdrv  fast  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias block and consumer stand-ins
* ----------------------------------------------------------------------------

xdut   en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss  bias

* ammeters into NMOS diodes standing in for the ring, pump and DAC inputs
vm_unit  iunit     unit_load  0
vm_cp    icp_ref   cp_load    0
vm_dac   idac_ref  dac_load   0
xunit_load  unit_load  unit_load  vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcp_load    cp_load    cp_load    vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdac_load   dac_load   dac_load   vss vss  sky130_fd_pr__nfet_01v8  W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cvbn   vbn  vss  200f
cvbp   vbp  vdd  200f
cvcm   vcm  vss  50f

* noise probe: the iunit current as a voltage, one volt per ampere
hunit  unit_noise  0  vm_unit  1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

* temperature sweep in 5 C steps; index 13 is 25 C
dc temp -40 125 5
let t_index = 13
let iunit_room = i(vm_unit)[t_index]
let icp_room   = i(vm_cp)[t_index]
let iunit_dev  = abs(i(vm_unit) / iunit_room - 1)
let icp_dev    = abs(i(vm_cp) / icp_room - 1)
let iunit_tc_pct = vecmax(iunit_dev) * 100
let icp_ref_tc_pct = vecmax(icp_dev) * 100
let iunit_cold_ua = i(vm_unit)[0] * 1e6
let iunit_room_ua = iunit_room * 1e6
let iunit_hot_ua  = i(vm_unit)[33] * 1e6
let icp_cold_ua   = i(vm_cp)[0] * 1e6
let icp_hot_ua    = i(vm_cp)[33] * 1e6

* A sweep of another length would put 25 C at another index.
if length(iunit_dev) eq 34
  echo "iunit_tc_pct = $&iunit_tc_pct"
  echo "icp_ref_tc_pct = $&icp_ref_tc_pct"
  echo "iunit_cold_ua = $&iunit_cold_ua"
  echo "iunit_room_ua = $&iunit_room_ua"
  echo "iunit_hot_ua = $&iunit_hot_ua"
  echo "icp_cold_ua = $&icp_cold_ua"
  echo "icp_hot_ua = $&icp_hot_ua"
else
  echo "error: temperature sweep is not 34 points from -40 C"
end

* KLU breaks noise analysis, so the sparse solver runs it.
option sparse
noise v(unit_noise) vsup dec 20 1k 10meg
setplot noise1
let f_10k = frequency[20]
let f_1m  = frequency[60]
let iunit_noise_pa_rthz_10k = onoise_spectrum[20] * 1e12
let iunit_noise_pa_rthz_1m  = onoise_spectrum[60] * 1e12
if (abs(f_10k / 10e3 - 1) lt 1e-6) and (abs(f_1m / 1e6 - 1) lt 1e-6)
  echo "iunit_noise_pa_rthz_10k = $&iunit_noise_pa_rthz_10k"
  echo "iunit_noise_pa_rthz_1m = $&iunit_noise_pa_rthz_1m"
else
  echo "error: noise points are not at 10 kHz and 1 MHz"
end
.endc

.end
