vcm and transconductor tail with the pump idle
* ============================================================================
* vcm.sp   vcm and gm tail headroom with the pump idle
* ============================================================================

.param code=688

* ----------------------------------------------------------------------------
* Supplies, bias block and DAC
* ----------------------------------------------------------------------------

vdd    vdd      0   {vdd}
vss    vss      0   0

ven    en_src   vss {vdd}
vfast  fast_src vss 0
xen    en_src   vss vss vdd vdd en   sky130_fd_sc_hd__buf_2
xfast  fast_src vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
xbias  en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias

.func bit(value, k) {floor(floor(value + 0.5) / pow(2, k)) - 2 * floor(floor(value + 0.5) / pow(2, k + 1))}
vc9 code9 vss {vdd*bit(code, 9)}
vc8 code8 vss {vdd*bit(code, 8)}
vc7 code7 vss {vdd*bit(code, 7)}
vc6 code6 vss {vdd*bit(code, 6)}
vc5 code5 vss {vdd*bit(code, 5)}
vc4 code4 vss {vdd*bit(code, 4)}
vc3 code3 vss {vdd*bit(code, 3)}
vc2 code2 vss {vdd*bit(code, 2)}
vc1 code1 vss {vdd*bit(code, 1)}
vc0 code0 vss {vdd*bit(code, 0)}

* band 5 at code 688 is the ring's 800 MHz setting at ss
vb2 band2 vss {vdd}
vb1 band1 vss 0
vb0 band0 vss {vdd}
xidac  idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 isum vdd vss idac

* ----------------------------------------------------------------------------
* Proportional path as in the analog top, pump idle
* ----------------------------------------------------------------------------

* pump_en low holds the detector in reset, so both idle currents flow
vref   ref_in   vss 0
vdiv   div_clk  vss 0
vpen   pump_en  vss 0

xpfd     ref_in div_clk pump_en up upb dn dnb vdd vss  pfd
xretimer up dn lead vdd vss                           retimer
xpump    up upb dn dnb icp_ref vcm vp vdd vss          chargepump
xgm      vp vcm itrack iprop vdd vss                   gm
xring    iunit fast band2 band1 band0 isum iprop itrack ring_out vdd vss ring
xring_load ring_out vss vss vdd vdd ring_load sky130_fd_sc_hd__inv_4

.control
set num_threads=1
op
let vcm_v          = v(vcm)
let tail_vds_v     = v(vdd) - v(xgm.tail)
let idle_offset_mv = (v(xpump.idle) - v(vcm)) * 1e3
let vp_offset_mv   = (v(vp) - v(vcm)) * 1e3
echo "vcm_v = $&vcm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "idle_offset_mv = $&idle_offset_mv"
echo "vp_offset_mv = $&vp_offset_mv"
.endc

.end
