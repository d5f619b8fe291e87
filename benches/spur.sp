reference spur at the lock point's measured skew
* ============================================================================
* spur.sp   reference spur from the pump's ripple at the lock skew
* ============================================================================

* Kp is read in two transients of their own, each from its operating point,
* because half of the transconductor's answer passes its mirror (pole near
* 35 MHz) and the ring still creeps 10 ns after a step. It is the static
* gain, so the spur may read up to 3 dB high at 50 MHz.

.param code=491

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
vb2 band2 vss {vdd}
vb1 band1 vss 0
vb0 band0 vss 0
xidac  idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 isum vdd vss idac

* ----------------------------------------------------------------------------
* Clocks through kit buffers
* ----------------------------------------------------------------------------

* Both sources are rewritten by the control block: the reference once, at
* the end of the skew search, and the divider before each of its edges.
vref   ref_src  0   PULSE(0 {vdd} 4n 50p 50p 1.95n 4n)
vdiv   div_src  0   PULSE(0 {vdd} 4n 50p 50p 1.95n 4n)
vpen   pen_src  0   DC {vdd}
xref_buffer ref_src vss vss vdd vdd ref_in  sky130_fd_sc_hd__buf_2
xdiv_buffer div_src vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_2
xpen_buffer pen_src vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2

* mux input on ref_in, logic input on div_clk
xref_load ref_in  ref_in  vss vss vdd vdd ref_load sky130_fd_sc_hd__nand2_1
xdiv_load div_clk vss vss vdd vdd div_load sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Proportional path as in the analog top
* ----------------------------------------------------------------------------

* The pump's own filter (R to vcm, C across it) is inside the chargepump
* cell, as in the analog top.  vkp is 0 V through the search and the hold,
* and sets the transconductor's input for the ring gain.  bclamp is the
* bench's clamp of vp to vcm, open through the hold.
xpfd     ref_in div_clk pump_en up upb dn dnb vdd vss  pfd
xretimer up dn lead vdd vss                           retimer
xpump    up upb dn dnb icp_ref vcm vp vdd vss          chargepump
vkp      vg vp PWL(0 0 1 0)
xgm      vg vcm itrack iprop vdd vss                   gm
vclamp   clampc 0 PWL(0 1 35.5n 1 36n 0)
bclamp   vp vcm I = v(clampc) * (v(vp) - v(vcm)) * 0.01
xring    iunit fast band2 band1 band0 isum iprop itrack ring_out vdd vss ring

* first divider cell and mux input on the ring
xring_load ring_out vss vss vdd vdd ring_load sky130_fd_sc_hd__inv_4
xlead_load lead vss vss vdd vdd lead_load sky130_fd_sc_hd__inv_1

* wire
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

* ----------------------------------------------------------------------------
* Filter resistor replica
* ----------------------------------------------------------------------------

* The net pump charge per cycle leaves through the filter resistor once the
* ripple is periodic, so it is the mean of vp - vcm over R times the period.
* R is read at the corner from a replica of the pump's res_high_po (same
* length) at vcm's level, 50 mV across it.
vrr_a  rr_a  0  0.95
vrr_b  rr_b  0  0.9
xrr    rr_a rr_b vss sky130_fd_pr__res_high_po_0p35 L=33.7

.ic v(xring.r1)=0 v(xring.r2)={vdd}

* ----------------------------------------------------------------------------
* Skew search, hold and ring gain
* ----------------------------------------------------------------------------

.control
set num_threads=1
option klu
* Every operating point here ends in gmin stepping. A direct Newton start
* from the end of the first transient overflowed the bias resistor's body
* expression at ss ("out of range for ^"), which voids the run, so the
* direct attempt is skipped.
option noopiter
save v(vp) v(vcm) v(vg) v(ring_out) v(ref_in) v(div_clk) v(lead) v(vdd) i(vrr_b)

* trap; 40 ps at most through the search and hold, where only vp is read,
* 20 ps (about 55 points a ring cycle) for the ring's gain
let tstep = 40p
let tstep_kp = 20p
let dkp   = 15m
let t_end = 115n
let fsar  = 4n
let steps = vector(7)
let steps = 48p / 2^steps
let sar_skew = vector(8)
let sar_lead = vector(7)
let s = 0

let tnext = 1.7 * fsar
stop when time > $&tnext
tran 10p $&t_end 0 $&tstep
let vh = v(vdd)[0]
let n = length(time) - 1
let rrep = 0.05 / i(vrr_b)[0]
let tdiv = 2 * fsar
alter @vdiv[pulse] = [ 0 $&vh $&tdiv 50p 50p 1.95n 4n ]

let k = 0
while k < 7
  let tedge = (k + 2) * fsar
  let tnext = tedge + 0.7 * fsar
  delete all
  stop when time > $&tnext
  resume
  let n = length(time) - 1
  let ld = v(lead)[n] gt vh / 2
  let sar_skew[k] = s
  let sar_lead[k] = ld
  if ld
    let s = s - steps[k]
  else
    let s = s + steps[k]
  end
  if k < 6
    let tdiv = tedge + fsar + s
    alter @vdiv[pulse] = [ 0 $&vh $&tdiv 50p 50p 1.95n 4n ]
  end
  let k = k + 1
end
let sar_skew[7] = s
let leads = mean(sar_lead) * 7
if leads lt 0.5 | leads gt 6.5
  echo "spur bench: lead did not change over the search, the decision point lies outside +-95 ps"
  quit 1
end

* hold: 50 MHz from 40 ns at the found source skew, to the end of the DFT
* window at 115 ns
let tdiv = 40n + s
alter @vref[pulse] = [ 0 $&vh 40n 50p 50p 9.95n 20n ]
alter @vdiv[pulse] = [ 0 $&vh $&tdiv 50p 50p 9.95n 20n ]
delete all
resume
wrdata spur_wave.txt v(vp) v(vcm) v(vg) v(ring_out) v(ref_in) v(div_clk) v(lead)

meas tran vp_mean avg v(vp) from=95n to=115n
meas tran vcm_mean avg v(vcm) from=95n to=115n
let x_op = vp_mean - vcm_mean
let kp_lo = x_op - dkp
let kp_hi = x_op + dkp
let sar_ps = sar_skew * 1e12
let hold_ps = s * 1e12
let x_op_mv = x_op * 1e3
echo "search source skew ps: $&sar_ps"
echo "search lead:           $&sar_lead"
echo "held source skew ps:   $&hold_ps"
echo "replica filter resistor ohm: $&rrep"
echo "hold window mean of vp less vcm mV: $&x_op_mv"

* the settings and windows for the post script; the let vectors above belong
* to this transient's plot, so they go out before the next one
echo "vdd $&vh" > spur_info.txt
echo "r_filter $&rrep" >> spur_info.txt
echo "period 20e-9" >> spur_info.txt
echo "dft_start 95e-9" >> spur_info.txt
echo "dft_stop 115e-9" >> spur_info.txt
echo "kp_start 4e-9" >> spur_info.txt
echo "kp_stop 12e-9" >> spur_info.txt
echo "held_skew_ps $&hold_ps" >> spur_info.txt

* ring gain about the window's mean offset of vp: two more transients of the
* same sample, each from its operating point, with the pump off, vp clamped
* to vcm and the transconductor's input held at vcm + x_op - dkp and then
* at vcm + x_op + dkp, 20 ps at most (the ring's frequency needs it; see the
* header). The ring starts from its .ic and is read from 4 to 12 ns.
alter vpen dc=0
alter @vclamp[pwl] = [ 0 1 1 1 ]
set kp_hi_v = $&kp_hi
alter @vkp[pwl] = [ 0 $&kp_lo 1 $&kp_lo ]
tran 10p 12n 0 $&tstep_kp
wrdata spur_kp_low.txt v(vg) v(vcm) v(ring_out)
* a shell variable, since kp_hi belongs to the first transient's plot
alter @vkp[pwl] = [ 0 $kp_hi_v 1 $kp_hi_v ]
tran 10p 12n 0 $&tstep_kp
wrdata spur_kp_high.txt v(vg) v(vcm) v(ring_out)

.endc

.end
