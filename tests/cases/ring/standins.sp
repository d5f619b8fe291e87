* ============================================================================
* standins.sp   stand-in cells for the ring bench's own tests
* ============================================================================
* The ring runs at 100 MHz times (3 + band) plus 0.5 MHz times (1 + band / 10) a DAC code, and
* stops at band dead_band and code dead_code when dead is 1. The DAC gives
* 20 nA a code and the ring draws 1 mA per GHz.

.param dead=0 dead_band=0 dead_code=0

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
ebuf x vgnd a vgnd 1
.ends

.subckt sky130_fd_sc_hd__inv_4 a vgnd vnb vpb vpwr y
rin  a vgnd 1meg
rout y vgnd 1meg
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
rds d s 100k
.ends

.subckt bias en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss
runit iunit vss 100k
ricp  icp_ref vss 100k
rdac  idac_ref vss 100k
vvcm  vcm vss 0.9
rbn   vbn vss 100k
rbp   vbp vss 100k
.ends

.subckt idac idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss
bdac vdd iout i = 20n * (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)) / v(vdd)
.ends

.subckt gm vp vcm itrack iprop vdd vss
rtrack vdd itrack 10k
rprop  vdd iprop 1meg
.ends

.subckt ring iunit fast band2 band1 band0 isum iprop itrack out vdd vss
rsum   isum vss 10k
rtrack itrack vss 1k
rprop  iprop vss 1meg
rr1    r1 vss 1k
rr2    r2 vss 1k
bband  band vss v = (v(band0) + 2*v(band1) + 4*v(band2)) / v(vdd)
bcode  code vss v = v(isum) / 10k / 20n
bfreq  freq vss v = (1 - dead * (abs(v(band) - dead_band) < 0.5) * (abs(v(code) - dead_code) < 0.5))
+                   * (1e8 * (3 + v(band)) + 5e5 * (1 + v(band) / 10) * v(code))
bout   out vss v = v(freq) > 1 ? 0.9 + 0.9 * tanh(50 * sin(2 * pi * v(freq) * time - 1)) : 0
bsup   vdd vss i = 1e-3 * v(freq) / 1e9
.ends
