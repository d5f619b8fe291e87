* enkfab drawn ring top bench
* ============================================================================
* ring_top.sp   drawn ring at band 7 and full-scale DAC code
* ============================================================================

vdd   vdd  0 {vdd}
vring vddr 0 {vdd}
vss   vss  0 0

* ----------------------------------------------------------------------------
* Bias, DAC and transconductor cells from their schematics
* ----------------------------------------------------------------------------

* The ring's configuration signs off the ring alone, so these cells are
* defined here from their xschem netlists, which comment out their own
* .subckt lines.
.subckt bias en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss
.include $ROOT/build/netlist/bias.spice
.ends bias

.subckt idac idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 iout vdd vss
.include $ROOT/build/netlist/idac.spice
.ends idac

.subckt gm vp vcm itrack iprop vdd vss
.include $ROOT/build/netlist/gm.spice
.ends gm

ven   en   vss {vdd}
vfast fast vss 0
xbias en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias

* pump reference current into the pump's own input diode
xcp_load icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=4
+ ad=0.87 as=1.16 pd=4.74 ps=6.32 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* code 1023 on static lines
vcode code vss {vdd}
xidac idac_ref fast code code code code code code code code code code
+     isum vdd vss idac

* transconductor at balance
xgm vcm vcm itrack iprop vdd vss gm

* ----------------------------------------------------------------------------
* Band 7 through kit buffers, bypass open
* ----------------------------------------------------------------------------

vband bandin vss {vdd}
xbuf2 bandin vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 bandin vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 bandin vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Ring and its next stage
* ----------------------------------------------------------------------------

xring iunit fast band2 band1 band0 isum iprop itrack out vddr vss ring

* wire estimates of the analog top
cw_iunit    iunit    vss 6f
cw_idac_ref idac_ref vss 6f
cw_icp_ref  icp_ref  vss 6f
cw_vcm      vcm      vss 10f
cw_isum     isum     vss 5f
cw_iprop    iprop    vss 4f
cw_itrack   itrack   vss 4f

* first divider cell, mux input and their wire, as in the ring bench
xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire out vss 5f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1

* the ring bench's point 39: band 7 at full scale
set point = 39
.include $ROOT/benches/ring_period.inc

if period_ok = 1
  let fmax_mhz = f_mhz
  print fmax_mhz
else
  quit 1
end
.endc

.end
