* ============================================================================
* enkfab_analog.spice   analog top of the enkfab clock PLL
* ============================================================================

.subckt enkfab_analog ref_in band2 band1 band0
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ ratio4 ratio3 ratio2 ratio1 ratio0 ratio_load
+ pump_en bias_en bias_fast sel_ring rst_n
+ lead div_clk clk_out vddo vdd vss

* bias
xbias bias_en bias_fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias

* proportional path
xpfd ref_in div_clk pump_en up upb dn dnb vdd vss pfd
xretimer up dn lead vdd vss retimer
xpump up upb dn dnb icp_ref vcm vp vdd vss chargepump
xgm vp vcm itrack iprop vdd vss gm

* integral path
xidac idac_ref bias_fast dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 isum vdd vss idac

* oscillator
xring iunit bias_fast band2 band1 band0 isum iprop itrack ring_out vdd vss ring

* feedback divider
xdivider ring_out ratio4 ratio3 ratio2 ratio1 ratio0 ratio_load div_clk vdd vss divider

* output
xmux ref_in ring_out sel_ring rst_n mux_out vdd vss clkmux
xoutbuf mux_out clk_out vddo vss outbuf

* ----------------------------------------------------------------------------
* Estimated wire loads
*   Routes between blocks of a compact floorplan, about 0.1 to 0.2 fF/um on
*   metal 2 to 3 over 20 to 100 um.
* ----------------------------------------------------------------------------
cw_ref_in    ref_in     vss  8f
cw_div_clk   div_clk    vss  6f
cw_up        up         vss  3f
cw_upb       upb        vss  3f
cw_dn        dn         vss  3f
cw_dnb       dnb        vss  3f
cw_lead      lead       vss  4f
cw_vp        vp         vss  4f
cw_vcm       vcm        vss  10f
cw_iunit     iunit      vss  6f
cw_icp_ref   icp_ref    vss  6f
cw_idac_ref  idac_ref   vss  6f
cw_isum      isum       vss  5f
cw_iprop     iprop      vss  4f
cw_itrack    itrack     vss  4f
cw_ring_out  ring_out   vss  10f
cw_mux_out   mux_out    vss  5f

.ends enkfab_analog
