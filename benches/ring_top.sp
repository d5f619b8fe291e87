* enkfab drawn ring top bench
* ============================================================================
* ring_top.sp   ring alone at its highest band and full-scale DAC current
* ============================================================================

.param idac_full=18u

vdd   vdd  0 {vdd}
vring vddr 0 {vdd}
vss   vss  0 0

* ----------------------------------------------------------------------------
* Unit and DAC currents through kit PMOS mirrors
* ----------------------------------------------------------------------------

iref_unit  punit vss 10u
xunit_d    punit punit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_o    iunit punit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

iref_dac   pdac  vss {idac_full}
xdac_d     pdac  pdac  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_o     isum  pdac  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The transconductor's tail diode takes itrack; at balance it adds no net
* current at iprop, so iprop carries the ring's own control current alone.
xtail      itrack itrack vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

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

xring iunit vss band2 band1 band0 isum iprop itrack out vddr vss ring

* first divider cell, mux input and their wire, as in the ring bench
xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire out vss 5f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1

* the ring bench's point 39: band 7 at full scale
set point = 39

tran 16p 55n 0 16p
.include $ROOT/benches/ring_period.inc

let fmax_mhz = f_mhz
print fmax_mhz
.endc

.end
