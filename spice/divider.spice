* ============================================================================
* divider.spice   four-cell 2/3 divider with glitch-free reload
* ============================================================================

.subckt divider fin ratio4 ratio3 ratio2 ratio1 ratio0 ratio_load div_clk vdd vss

* ----------------------------------------------------------------------------
* 2/3 chain
* ----------------------------------------------------------------------------

* Cell 4 is the end of the chain, so its modin is tied high. With last set it
* holds and its modout stays high, which makes cell 3 the end (ratios 8..15).
xcell1   fin     mod2    p0    f1            mod1    vdd vss  div23_tspc
xcell2   f1      mod3    p1    f2            mod2    vdd vss  div23_tspc
xcell3   f2      mod4    p2    vss   f3      mod3    vdd vss  div23_static
xcell4   f3      vdd     p3    last  f4      mod4    vdd vss  div23_static

* ----------------------------------------------------------------------------
* Division clock
* ----------------------------------------------------------------------------

xclock   mod1    vss vss vdd vdd  div_clk  sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Load handshake
* ----------------------------------------------------------------------------

xsync1   div_clk ratio_load  vss vss vdd vdd  sync1  sky130_fd_sc_hd__dfxtp_1
xsync2   div_clk sync1       vss vss vdd vdd  sync2  sky130_fd_sc_hd__dfxtp_1
xsync3   div_clk sync2       vss vss vdd vdd  sync3  sky130_fd_sc_hd__dfxtp_1
xchange  sync2   sync3       vss vss vdd vdd  load   sky130_fd_sc_hd__xor2_1

* ----------------------------------------------------------------------------
* Reload register
* ----------------------------------------------------------------------------

* The register loads on the edge that starts a division cycle. Cells 1 and 2
* read their program bits within one input cycle of that edge, so the flops
* drive the cells directly, without buffers.
xmux0    p0      ratio0  load  vss vss vdd vdd  next0  sky130_fd_sc_hd__mux2_1
xmux1    p1      ratio1  load  vss vss vdd vdd  next1  sky130_fd_sc_hd__mux2_1
xmux2    p2      ratio2  load  vss vss vdd vdd  next2  sky130_fd_sc_hd__mux2_1
xmux3    p3      ratio3  load  vss vss vdd vdd  next3  sky130_fd_sc_hd__mux2_1
xmux4    p4      ratio4  load  vss vss vdd vdd  next4  sky130_fd_sc_hd__mux2_1

xbit0    div_clk next0  vss vss vdd vdd  p0  sky130_fd_sc_hd__dfxtp_1
xbit1    div_clk next1  vss vss vdd vdd  p1  sky130_fd_sc_hd__dfxtp_1
xbit2    div_clk next2  vss vss vdd vdd  p2  sky130_fd_sc_hd__dfxtp_1
xbit3    div_clk next3  vss vss vdd vdd  p3  sky130_fd_sc_hd__dfxtp_1
xbit4    div_clk next4  vss vss vdd vdd  p4  sky130_fd_sc_hd__dfxtp_1

xhold    p4      vss vss vdd vdd  last  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cf1      f1       vss  3f
cf2      f2       vss  2f
cf3      f3       vss  2f
cmod1    mod1     vss  2f
cmod2    mod2     vss  2f
cmod3    mod3     vss  2f
cmod4    mod4     vss  2f
cclock   div_clk  vss  6f
cp0      p0       vss  3f
cp1      p1       vss  3f
cp2      p2       vss  3f
cp3      p3       vss  3f
clast    last     vss  3f
cload    load     vss  2f

.ends
