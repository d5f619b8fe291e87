bias bench
* ============================================================================
* bias.sp   bias start-up, output currents, vcm and power
* ============================================================================

.param t_en   = 200n
.param t_fast = 1.2u
.param t_clk  = 2u
.param t_stop = 3u
.csparam supply   = {vdd}
.csparam half_vdd = {vdd/2}
.csparam t_fast_end = {t_fast}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup   vdd   0  {vdd}
vdrv   vdrv  0  {vdd}
vss    vss   0  0

* ----------------------------------------------------------------------------
* Enable, fast and ripple clock through kit buffers
* ----------------------------------------------------------------------------

ven    en_src    0  pwl(0 0  {t_en} 0  {t_en + 100p} {vdd})
vfast  fast_src  0  pwl(0 {vdd}  {t_fast} {vdd}  {t_fast + 100p} 0)
vclk   clk_src   0  pulse(0 {vdd} {t_clk} 100p 100p 9.9n 20n)
xen    en_src    vss vss vdrv vdrv  en    sky130_fd_sc_hd__buf_2
xfast  fast_src  vss vss vdrv vdrv  fast  sky130_fd_sc_hd__buf_2
xclk   clk_src   vss vss vdrv vdrv  clk   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias block
* ----------------------------------------------------------------------------

xdut   en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss  bias

* ----------------------------------------------------------------------------
* Consumer stand-ins
* ----------------------------------------------------------------------------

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

* cascode gate lines of the pump and gm, named loads
cvbn   vbn  vss  200f
cvbp   vbp  vdd  200f

* Pump ripple stand-in: 7 fF swung by a 50 MHz clock gives 12.6 fC per edge,
* near the 40 uA by 300 ps that the pump returns through its R each cycle.
cripple  clk  vcm  7f
cvcm_wire  vcm  vss  50f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Plain trap rings on the ammeter branch currents; xmu=0.45 damps it.
.options method=trap xmu=0.45
.control
set num_threads=1
tran 0.2n 3u 0 0.2n

* off state and final values
meas tran iunit_off   find i(vm_unit)  at=150n
meas tran iunit_fin   avg  i(vm_unit)  from=1.7u to=1.95u
meas tran icp_fin     avg  i(vm_cp)    from=1.7u to=1.95u
meas tran idac_fin    avg  i(vm_dac)   from=1.7u to=1.95u
meas tran vcm_fin     avg  v(vcm)      from=1.7u to=1.95u
meas tran vbn_fin     avg  v(vbn)      from=1.7u to=1.95u
meas tran vbp_fin     avg  v(vbp)      from=1.7u to=1.95u
meas tran isup        avg  i(vsup)     from=1.7u to=1.95u
meas tran t_enable    when v(en)=$&half_vdd rise=1
meas tran vcm_max     max  v(vcm)      from=2.2u to=3u
meas tran vcm_min     min  v(vcm)      from=2.2u to=3u

* start-up: last sample outside 1 % of the final current while fast is high
let outside  = abs(i(vm_unit) - iunit_fin) gt 0.01 * abs(iunit_fin)
let window   = (time gt t_enable) * (time lt t_fast_end)
let t_last   = vecmax(outside * window * time)

let iunit_ua      = iunit_fin * 1e6
let icp_ref_ua    = icp_fin * 1e6
let idac_ref_ua   = idac_fin * 1e6
let iunit_off_na  = iunit_off * 1e9
let vcm_v         = vcm_fin
let vbn_v         = vbn_fin
let vbp_v         = vbp_fin
let vcm_ripple_mv = (vcm_max - vcm_min) * 1e3
let bias_power_uw = -isup * supply * 1e6
let startup_ns    = (t_last - t_enable) * 1e9

echo "iunit_ua = $&iunit_ua"
echo "icp_ref_ua = $&icp_ref_ua"
echo "idac_ref_ua = $&idac_ref_ua"
echo "iunit_off_na = $&iunit_off_na"
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "bias_power_uw = $&bias_power_uw"

* A start-up that never left the band shows as no crossing, not as zero.
if t_last gt t_enable
  echo "startup_ns = $&startup_ns"
else
  echo "error: iunit never outside its final band after enable"
end
.endc

.end
