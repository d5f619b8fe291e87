* enkfab ring start bench
* ============================================================================
* ring_start.sp   band current settling after bias enable
* ============================================================================

.param b2=1 b1=0 b0=0
.param t_enable=20n wait=1u

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Bias enable and filter bypass through kit buffers
* ----------------------------------------------------------------------------

* Each line is a DC source in series with a step, so that the operating
* point with the bias on and its filters in can be taken from the same
* circuit before the transient.
ven_dc    en_src    en_step   0
ven_step  en_step   vss pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
vfast_dc  fast_src  fast_step 0
vfast_step fast_step vss pwl(0 {vdd} {t_enable + wait} {vdd} {t_enable + wait + 100p} 0)
xen    en_src   vss vss vdd vdd en   sky130_fd_sc_hd__buf_2
xfast  fast_src vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbias  en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias
cw_vcm  vcm  vss 10f
cw_fast fast vss 10f

* pump reference current into the pump's own input diode
xcp_load icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=4
+ ad=0.87 as=1.16 pd=4.74 ps=6.32 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

vvp vp vcm 0

* ----------------------------------------------------------------------------
* DAC at code 0, ring and transconductor as in the analog top
* ----------------------------------------------------------------------------

vb2 band2 vss {vdd*b2}
vb1 band1 vss {vdd*b1}
vb0 band0 vss {vdd*b0}

* The DAC is held at code 0, so itrack carries twice the band current alone.
xidac  idac_ref fast vss vss vss vss vss vss vss vss vss vss isum vdd vss idac
xgm    vp vcm gmtrack ctl vdd vss gm
vtrack gmtrack itrack 0
xring  iunit fast band2 band1 band0 isum ctl itrack out vdd vss ring
cw_iunit iunit vss 6f
cw_isum  isum  vss 5f
cw_ctl   ctl   vss 4f

* first divider cell, mux input and wire
xload  out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire  out vss 10f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------------
* Settled band current, bias on and filters in
* ----------------------------------------------------------------------------

op
let level = v(vdd)
alter ven_dc dc=$&level
alter vfast_dc dc=-$&level
op
let final_ua = i(vtrack) * 1e6
if final_ua <= 0
  echo "ring start bench: no band current at the operating point"
  quit 1
end
echo "$&final_ua" > ring_start_op.txt
alter ven_dc dc=0
alter vfast_dc dc=0
destroy all

* ----------------------------------------------------------------------------
* Start from bias enable
* ----------------------------------------------------------------------------

* No step limit is set: the ring's edges set the step, and only window
* averages of its current are read.
tran 100p 2.52u
wrdata ring_start.txt i(vtrack) v(en) v(fast)
.endc

.end
