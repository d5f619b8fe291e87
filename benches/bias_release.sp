* enkfab bias release bench
* ============================================================================
* bias_release.sp   band current through bias start, search and release
* ============================================================================

* Times count reference edges after reset release (rtl/enkfab_sequencer.sv,
* enkfab_band_search.sv, enkfab_quotient.sv and enkfab_integrator.sv). The
* logic holds bias_en and bias_fast high through reset, and the bench enables
* the bias at the release itself, the shortest reset, so that the bias has
* the least time. In the product:
*   edge   0  reset release: bias on, filters shorted, band 4, code 512
*   edge  52  search starts: code 227 (its count starts at edge 59)
*   edge 124  first step: band 4 -> 2 (count high at band 4)
*   edge 196  second step: band 2 -> 3 (count low at band 2)
*   edge 268  last step: band 3 -> 2 (count high at band 3), code still 227
*   edge 287  quotient done: code 227 -> 607, bias_fast falls, pump on
* Each search step is 72 cycles (8 to settle, 64 to count), and the band
* line follows the search's trial band one cycle later, so each count starts
* 7 cycles after its band switch. bias_fast stays high through the whole
* search: the sequencer lowers it only when the search is done, on the edge
* that loads the start code.
*
* n_dwell sets the length of a search step; shorter steps changed the
* current after the release (doc/failures.rst 3.12).

.param tref=20n t_enable=20n n_dwell=72
.param n_search=52 n_step1={n_search + n_dwell} n_step2={n_search + 2*n_dwell}
.param n_step3={n_search + 3*n_dwell} n_release={n_step3 + 19}
.param band_wait=4 band_1=2 band_2=3 band_3=2
.param code_wait=512 code_search=227 code_final=607

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Bias enable and filter bypass through kit buffers
* ----------------------------------------------------------------------------

.param tr=100p
ven_src   en_src   vss pwl(0 0 {t_enable} 0 {t_enable + tr} {vdd})
vfast_src fast_src vss pwl(0 {vdd} {t_enable + n_release*tref} {vdd}
+                          {t_enable + n_release*tref + tr} 0)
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
* Band and code lines
* ----------------------------------------------------------------------------

* Each band and code line is a source that steps with the edge of the
* logic's flops, from the values of the sequence above: the product's lines
* come from flops in the logic, and the deck's lines load only the ring's
* band switches and the DAC's switch gates. v(band) and v(code) carry the
* values for the post, which finds the events from them.
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}
.param t_s={t_enable + n_search*tref}
.param t_1={t_enable + n_step1*tref}
.param t_2={t_enable + n_step2*tref}
.param t_3={t_enable + n_step3*tref}
.param t_r={t_enable + n_release*tref}
vband band 0 pwl(0 {band_wait} {t_1} {band_wait} {t_1 + tr} {band_1}
+                {t_2} {band_1} {t_2 + tr} {band_2} {t_3} {band_2} {t_3 + tr} {band_3})
vcode code 0 pwl(0 {code_wait} {t_s} {code_wait} {t_s + tr} {code_search}
+                {t_r} {code_search} {t_r + tr} {code_final})
vband2 band2 vss pwl(0 {vdd*bit(band_wait,2)} {t_1} {vdd*bit(band_wait,2)} {t_1 + tr} {vdd*bit(band_1,2)}
+ {t_2} {vdd*bit(band_1,2)} {t_2 + tr} {vdd*bit(band_2,2)} {t_3} {vdd*bit(band_2,2)} {t_3 + tr} {vdd*bit(band_3,2)})
vband1 band1 vss pwl(0 {vdd*bit(band_wait,1)} {t_1} {vdd*bit(band_wait,1)} {t_1 + tr} {vdd*bit(band_1,1)}
+ {t_2} {vdd*bit(band_1,1)} {t_2 + tr} {vdd*bit(band_2,1)} {t_3} {vdd*bit(band_2,1)} {t_3 + tr} {vdd*bit(band_3,1)})
vband0 band0 vss pwl(0 {vdd*bit(band_wait,0)} {t_1} {vdd*bit(band_wait,0)} {t_1 + tr} {vdd*bit(band_1,0)}
+ {t_2} {vdd*bit(band_1,0)} {t_2 + tr} {vdd*bit(band_2,0)} {t_3} {vdd*bit(band_2,0)} {t_3 + tr} {vdd*bit(band_3,0)})
vcode9 code9 vss pwl(0 {vdd*bit(code_wait,9)} {t_s} {vdd*bit(code_wait,9)} {t_s + tr} {vdd*bit(code_search,9)}
+ {t_r} {vdd*bit(code_search,9)} {t_r + tr} {vdd*bit(code_final,9)})
vcode8 code8 vss pwl(0 {vdd*bit(code_wait,8)} {t_s} {vdd*bit(code_wait,8)} {t_s + tr} {vdd*bit(code_search,8)}
+ {t_r} {vdd*bit(code_search,8)} {t_r + tr} {vdd*bit(code_final,8)})
vcode7 code7 vss pwl(0 {vdd*bit(code_wait,7)} {t_s} {vdd*bit(code_wait,7)} {t_s + tr} {vdd*bit(code_search,7)}
+ {t_r} {vdd*bit(code_search,7)} {t_r + tr} {vdd*bit(code_final,7)})
vcode6 code6 vss pwl(0 {vdd*bit(code_wait,6)} {t_s} {vdd*bit(code_wait,6)} {t_s + tr} {vdd*bit(code_search,6)}
+ {t_r} {vdd*bit(code_search,6)} {t_r + tr} {vdd*bit(code_final,6)})
vcode5 code5 vss pwl(0 {vdd*bit(code_wait,5)} {t_s} {vdd*bit(code_wait,5)} {t_s + tr} {vdd*bit(code_search,5)}
+ {t_r} {vdd*bit(code_search,5)} {t_r + tr} {vdd*bit(code_final,5)})
vcode4 code4 vss pwl(0 {vdd*bit(code_wait,4)} {t_s} {vdd*bit(code_wait,4)} {t_s + tr} {vdd*bit(code_search,4)}
+ {t_r} {vdd*bit(code_search,4)} {t_r + tr} {vdd*bit(code_final,4)})
vcode3 code3 vss pwl(0 {vdd*bit(code_wait,3)} {t_s} {vdd*bit(code_wait,3)} {t_s + tr} {vdd*bit(code_search,3)}
+ {t_r} {vdd*bit(code_search,3)} {t_r + tr} {vdd*bit(code_final,3)})
vcode2 code2 vss pwl(0 {vdd*bit(code_wait,2)} {t_s} {vdd*bit(code_wait,2)} {t_s + tr} {vdd*bit(code_search,2)}
+ {t_r} {vdd*bit(code_search,2)} {t_r + tr} {vdd*bit(code_final,2)})
vcode1 code1 vss pwl(0 {vdd*bit(code_wait,1)} {t_s} {vdd*bit(code_wait,1)} {t_s + tr} {vdd*bit(code_search,1)}
+ {t_r} {vdd*bit(code_search,1)} {t_r + tr} {vdd*bit(code_final,1)})
vcode0 code0 vss pwl(0 {vdd*bit(code_wait,0)} {t_s} {vdd*bit(code_wait,0)} {t_s + tr} {vdd*bit(code_search,0)}
+ {t_r} {vdd*bit(code_search,0)} {t_r + tr} {vdd*bit(code_final,0)})

* ----------------------------------------------------------------------------
* DAC, ring and transconductor as in the analog top
* ----------------------------------------------------------------------------

xidac  idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+      isum_dac vdd vss idac
* DAC output current alone, to tell its share of a drift from the band's
vdac   isum_dac isum 0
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
* Sequence from bias enable
* ----------------------------------------------------------------------------

* The step is left to the ring's edges: a 100 ps print step would cap it at
* 100 ps and cost a fifth more time for the same 10 ns window means (within
* 0.01% at tt). Only window averages of the band current are read. The run
* ends 0.6 us after the release, t_enable + n_release*tref + 0.6u: 6.36 us
* at n_dwell = 72 (3.48 us at 24).
tran 1n 6.36u
wrdata bias_release.txt i(vtrack) v(en) v(fast) v(band) v(code) i(vdac)
.endc

.end
