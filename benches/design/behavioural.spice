* ============================================================================
* behavioural.spice   design-time stand-ins for the leaf cells
* ============================================================================
* Used only while designing, to close the loop before each block is swapped
* for its transistors. Nothing here is signed off.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.subckt bias en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss
bunit    vdd iunit    i = 10u * (v(en, vss) > 0.9)
bcp      vdd icp_ref  i = 10u * (v(en, vss) > 0.9)
bdac     vdd idac_ref i = 10u * (v(en, vss) > 0.9)
vcm_src  vcm_int vss 0.9
rcm      vcm_int vcm 100
vbn_src  vbn vss 0.75
vbp_src  vbp vss 1.05
.ends bias

* ----------------------------------------------------------------------------
* PFD and retimer
* ----------------------------------------------------------------------------
.subckt pfd ref div en up upb dn dnb vdd vss
aref    [ref div en] [dref ddiv den] pfd_adc
ahigh   dhigh pfd_one
aup     dhigh dref dnull drst dup   dupb pfd_ff
adn     dhigh ddiv dnull drst ddn   ddnb pfd_ff
aboth   [dup ddn] dboth pfd_and
aoff    den doff pfd_inv
arst    [dboth doff] drst pfd_or
aout    [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
anull   dnull pfd_zero
.model pfd_adc  adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model pfd_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model pfd_ff   d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model pfd_and  d_and(rise_delay=100p fall_delay=100p)
.model pfd_or   d_or(rise_delay=50p fall_delay=50p)
.model pfd_inv  d_inverter(rise_delay=10p fall_delay=10p)
.model pfd_one  d_pullup
.model pfd_zero d_pulldown
.ends pfd

.subckt retimer up dn lead vdd vss
ain     [up dn] [dup ddn] ret_adc
ahold   dup ddn dnull dnull dlead dleadb ret_ff
aout    [dlead] [lead] ret_dac
anull   dnull ret_zero
.model ret_adc  adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model ret_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model ret_ff   d_dff(clk_delay=10p rise_delay=10p fall_delay=10p)
.model ret_zero d_pulldown
.ends retimer

* ----------------------------------------------------------------------------
* Charge pump and transconductor
* ----------------------------------------------------------------------------
.subckt chargepump up upb dn dnb icp_ref vcm vp vdd vss
rref    icp_ref vss 60k
bpump   vss vp i = 37u * ((v(up, vss) > 0.9) - (v(dn, vss) > 0.9))
rfilt   vp vcm 20k
cfilt   vp vcm 0.9p
.ends chargepump

.subckt gm vp vcm itrack iprop vdd vss
rtrack  vdd itrack 10k
bgm     vss iprop i = 0.015 * (v(vdd, itrack) / 10k) * tanh(v(vp, vcm) / 0.0728)
.ends gm

* ----------------------------------------------------------------------------
* Current DAC
* ----------------------------------------------------------------------------
.subckt idac idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss
rref    idac_ref vss 60k
bdac    vdd iout i = 18u / 1024 * (512 * (v(code9, vss) > 0.9) + 256 * (v(code8, vss) > 0.9)
+  + 128 * (v(code7, vss) > 0.9) + 64 * (v(code6, vss) > 0.9) + 32 * (v(code5, vss) > 0.9)
+  + 16 * (v(code4, vss) > 0.9) + 8 * (v(code3, vss) > 0.9) + 4 * (v(code2, vss) > 0.9)
+  + 2 * (v(code1, vss) > 0.9) + (v(code0, vss) > 0.9))
.ends idac

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Current is sensed as a voltage across a resistor, and the phase is the
* charge of a 1 F capacitor, one volt a cycle.
.param ring_hz_per_amp = 10.0e12
.subckt ring iunit fast band2 band1 band0 isum iprop itrack out vdd vss
runit   iunit vss 60k
rsum    isum vss 30k
vprop   prop_ref vss 0.6
rprop   iprop prop_ref 10k
bband   band vss v = 10u * (3 + (v(band0, vss) > 0.9) + 2 * (v(band1, vss) > 0.9)
+  + 4 * (v(band2, vss) > 0.9))
btrack  itrack vss i = v(band) + v(isum, vss) / 30k
bphase  vss phase i = ring_hz_per_amp * (v(band) + v(isum, vss) / 30k + v(iprop, prop_ref) / 10k)
cphase  phase vss 1
bout    out vss v = 0.9 * (1 + tanh(4 * sin(6.283185307 * v(phase))))
.ic v(phase) = 0
.ends ring

* ----------------------------------------------------------------------------
* Divider, mux and buffer
* ----------------------------------------------------------------------------
.subckt divider fin ratio4 ratio3 ratio2 ratio1 ratio0 ratio_load div_clk vdd vss
ain     [fin] [dfin] div_adc
adiv    dfin ddiv div_by
aout    [ddiv] [div_clk] div_dac
.model div_adc  adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model div_by   d_fdiv(div_factor=16 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
.model div_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider

.subckt clkmux ref ring sel out vdd vss
bmux    out vss v = (v(sel, vss) > 0.9) * v(ring, vss) + (v(sel, vss) <= 0.9) * v(ref, vss)
.ends clkmux

.subckt outbuf in out vdd vss
bbuf    out vss v = v(in, vss)
.ends outbuf
