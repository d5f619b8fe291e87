divider power-up: reset ratio through the logic in d_cosim
* ============================================================================
* divider_power_up.sp   reset ratio into a divider powered up at 31
* ============================================================================

.param fin_ghz = 0.8
.param tin     = {1e-9/fin_ghz}
.param release = 50n
.param ring_at = 200n
.csparam tin   = {1e-9/fin_ghz}
.csparam tstop = 1.1u

.include $ROOT/spice/divider.spice
.option method=trap
.options klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vss   vss   0  0

* ----------------------------------------------------------------------------
* Input clock, stand-in for the ring at 16 times the reference
* ----------------------------------------------------------------------------

* The ring starts at 200 ns, after the logic's first toggle of ratio_load,
* as when the bias is still starting at reset release.
vclock  clock_source  0  PULSE(0 {vdd} {ring_at} 80p 80p {tin/2-80p} {tin})
xfin1   clock_source  vss vss vdd vdd  fin_b  sky130_fd_sc_hd__clkinv_4
xfin2   fin_b         vss vss vdd vdd  fin    sky130_fd_sc_hd__clkinv_4

* ----------------------------------------------------------------------------
* Reference and reset
* ----------------------------------------------------------------------------

* The first reference edge comes at 1 ns, inside reset, because d_cosim
* drives no output before its first clock.
vref    ref_clk  0  PULSE(0 {vdd} 1n 100p 100p {10n-100p} 20n)
vrst    rst_n    0  PWL(0 0 {release} 0 {release+100p} {vdd})
vzero   zero     0  0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* One input and one output vector, most significant bit first. No register
* is written, so the divider must end at the reset ratio of 16.
aadc    [zero zero zero zero zero zero zero zero zero zero zero zero zero rst_n div_clk ref_clk]
+       [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d_rst_n d_div_clk d_ref_clk]  adc
alogic  [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d_rst_n d_div_clk d_ref_clk]
+       [q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19
+        d_ratio_load d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+        q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]  logic
adac    [d_ratio_load d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0]
+       [ld_source r4_source r3_source r2_source r1_source r0_source]  dac

.model adc    adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model dac    dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model logic  d_cosim(simulation="$ROOT/build/cosim/enkfab_cosim.so")

xbr4  r4_source  vss vss vdd vdd  ratio4      sky130_fd_sc_hd__buf_2
xbr3  r3_source  vss vss vdd vdd  ratio3      sky130_fd_sc_hd__buf_2
xbr2  r2_source  vss vss vdd vdd  ratio2      sky130_fd_sc_hd__buf_2
xbr1  r1_source  vss vss vdd vdd  ratio1      sky130_fd_sc_hd__buf_2
xbr0  r0_source  vss vss vdd vdd  ratio0      sky130_fd_sc_hd__buf_2
xbld  ld_source  vss vss vdd vdd  ratio_load  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Divider and detector load
* ----------------------------------------------------------------------------

xdut  fin ratio4 ratio3 ratio2 ratio1 ratio0 ratio_load div_clk vdd vss  divider

xpfd1  div_clk  vss  vss vss vdd vdd  pfd1  sky130_fd_sc_hd__dfxtp_1
xpfd2  div_clk  vss  vss vss vdd vdd  pfd2  sky130_fd_sc_hd__dfxtp_1
cdiv   div_clk  vss  5f

* ----------------------------------------------------------------------------
* Power-up state
* ----------------------------------------------------------------------------

* Reload bits at 31 and every synchroniser flop at 1, with ratio_load low.
* Each flop is set on its slave latch (a_891_413# high, a_1059_315# low for
* Q high), because a level on Q alone is lost when the operating point
* releases it.
.ic v(xdut.xbit0.a_891_413#)={vdd}  v(xdut.xbit0.a_1059_315#)=0  v(xdut.p0)={vdd}
.ic v(xdut.xbit1.a_891_413#)={vdd}  v(xdut.xbit1.a_1059_315#)=0  v(xdut.p1)={vdd}
.ic v(xdut.xbit2.a_891_413#)={vdd}  v(xdut.xbit2.a_1059_315#)=0  v(xdut.p2)={vdd}
.ic v(xdut.xbit3.a_891_413#)={vdd}  v(xdut.xbit3.a_1059_315#)=0  v(xdut.p3)={vdd}
.ic v(xdut.xbit4.a_891_413#)={vdd}  v(xdut.xbit4.a_1059_315#)=0  v(xdut.p4)={vdd}
.ic v(xdut.xsync1.a_891_413#)={vdd} v(xdut.xsync1.a_1059_315#)=0 v(xdut.sync1)={vdd}
.ic v(xdut.xsync2.a_891_413#)={vdd} v(xdut.xsync2.a_1059_315#)=0 v(xdut.sync2)={vdd}
.ic v(xdut.xsync3.a_891_413#)={vdd} v(xdut.xsync3.a_1059_315#)=0 v(xdut.sync3)={vdd}
.ic v(xdut.last)=0 v(ratio_load)=0 v(ratio4)={vdd} v(ratio3)=0 v(ratio2)=0 v(ratio1)=0 v(ratio0)=0

.control
set num_threads=1
* d_cosim lowers trtol to 1, so it is set back to 7 for fewer time points
set xtrtol=7

let step = tin/50
save v(fin) v(div_clk) v(ratio_load) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4)
+    v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(rst_n)
tran $&step $&tstop 0 $&step
wrdata divider_power_up.txt v(fin) v(div_clk) v(ratio_load) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4)
+      v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(rst_n)
echo "divider power-up: waveforms written"
rusage all
.endc

.end
