pump charge against reference-to-divider skew
* ============================================================================
* skew.sp   pump charge per cycle against skew
* ============================================================================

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
xidac  idac_ref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 isum vdd vss idac

* ----------------------------------------------------------------------------
* Clocks through kit buffers
* ----------------------------------------------------------------------------

* Two cycles at zero skew, then one cycle at each skew from -50 to +50 ps in
* 5 ps steps. Skew is the divider edge less the reference edge.
vref   ref_src  0   PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
vdiv   div_src  0   PWL(0 0
+     5.000n 0      5.050n {vdd}     15.000n {vdd}     15.050n 0
+    25.000n 0     25.050n {vdd}     35.000n {vdd}     35.050n 0
+    44.950n 0     45.000n {vdd}     54.950n {vdd}     55.000n 0
+    64.955n 0     65.005n {vdd}     74.955n {vdd}     75.005n 0
+    84.960n 0     85.010n {vdd}     94.960n {vdd}     95.010n 0
+   104.965n 0    105.015n {vdd}    114.965n {vdd}    115.015n 0
+   124.970n 0    125.020n {vdd}    134.970n {vdd}    135.020n 0
+   144.975n 0    145.025n {vdd}    154.975n {vdd}    155.025n 0
+   164.980n 0    165.030n {vdd}    174.980n {vdd}    175.030n 0
+   184.985n 0    185.035n {vdd}    194.985n {vdd}    195.035n 0
+   204.990n 0    205.040n {vdd}    214.990n {vdd}    215.040n 0
+   224.995n 0    225.045n {vdd}    234.995n {vdd}    235.045n 0
+   245.000n 0    245.050n {vdd}    255.000n {vdd}    255.050n 0
+   265.005n 0    265.055n {vdd}    275.005n {vdd}    275.055n 0
+   285.010n 0    285.060n {vdd}    295.010n {vdd}    295.060n 0
+   305.015n 0    305.065n {vdd}    315.015n {vdd}    315.065n 0
+   325.020n 0    325.070n {vdd}    335.020n {vdd}    335.070n 0
+   345.025n 0    345.075n {vdd}    355.025n {vdd}    355.075n 0
+   365.030n 0    365.080n {vdd}    375.030n {vdd}    375.080n 0
+   385.035n 0    385.085n {vdd}    395.035n {vdd}    395.085n 0
+   405.040n 0    405.090n {vdd}    415.040n {vdd}    415.090n 0
+   425.045n 0    425.095n {vdd}    435.045n {vdd}    435.095n 0
+   445.050n 0    445.100n {vdd}    455.050n {vdd}    455.100n 0 )
vpen   pen_src  0   {vdd}
xref_buffer ref_src vss vss vdd vdd ref_in  sky130_fd_sc_hd__buf_2
xdiv_buffer div_src vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_2
xpen_buffer pen_src vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2

* mux input on ref_in, logic input on div_clk
xref_load ref_in  ref_in  vss vss vdd vdd ref_load sky130_fd_sc_hd__nand2_1
xdiv_load div_clk vss vss vdd vdd div_load sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Proportional path as in the analog top
* ----------------------------------------------------------------------------

xpfd     ref_in div_clk pump_en up upb dn dnb vdd vss  pfd
xretimer up dn lead vdd vss                           retimer
xpump    up upb dn dnb icp_ref vcm vp vdd vss          chargepump
xgm      vp_hold vcm itrack iprop vdd vss              gm
xring    iunit band2 band1 band0 isum iprop itrack ring_out vdd vss ring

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
* vp held at vcm
* ----------------------------------------------------------------------------

* vsense carries the pump's switched current. The 1 nF hold from vp to vcm
* keeps the filter's own R and C idle, so each cycle's integral is the net
* pump charge.
vsense   vp      vp_hold  0
chold    vp_hold vcm      1n

.ic v(xring.r1)=0 v(xring.r2)={vdd}

* ----------------------------------------------------------------------------
* Charge per cycle, null and slopes
* ----------------------------------------------------------------------------

* Gear: trap stopped on the loop of vsense, the hold and the filter capacitor.
.options method=gear
.control
set num_threads=1
save i(vsense) v(up) v(dn) v(lead) v(vcm) v(vdd) v(xgm.tail) v(xpump.idle) v(vp) v(ref_in) v(div_clk)
tran 5p 465n 0 20p

* Skew is read at the detector's inputs. The running charge is averaged over
* 5 ns at each end of a cycle, four ring periods, because the ring ripples
* vcm and the vp hold with it.
let half   = v(vdd)[0] / 2
let qrun   = integ(i(vsense))
let skew   = vector(21)
let charge = vector(21)
let lead_k = vector(21)
let k = 0
while k < 21
  let t_edge  = 5n + 20n * (k + 2)
  let t_look  = t_edge - 3n
  let t_from1 = t_edge - 7.5n
  let t_from2 = t_edge - 2.5n
  let t_to1   = t_edge + 12.5n
  let t_to2   = t_edge + 17.5n
  let t_lead  = t_edge + 5n
  meas tran t_ref when v(ref_in)=$&half rise=1 td=$&t_look
  meas tran t_div when v(div_clk)=$&half rise=1 td=$&t_look
  meas tran q_from avg qrun from=$&t_from1 to=$&t_from2
  meas tran q_to   avg qrun from=$&t_to1 to=$&t_to2
  meas tran lead_now find v(lead) at=$&t_lead
  let skew[k]   = (t_div - t_ref) * 1e12
  let charge[k] = (q_to - q_from) * 1e15
  let lead_k[k] = lead_now / v(vdd)[0]
  let k = k + 1
end
echo "skew ps:      $&skew"
echo "charge fC:    $&charge"
echo "lead:         $&lead_k"

* slopes in fC/ps, 1 fC/ps is 1000 uA
let sx  = skew[8,12]
let sq  = charge[8,12]
let slope_zero = mean((sx - mean(sx)) * (sq - mean(sq))) / mean((sx - mean(sx)) * (sx - mean(sx)))
let nx  = skew[0,2]
let nq  = charge[0,2]
let slope_dn = mean((nx - mean(nx)) * (nq - mean(nq))) / mean((nx - mean(nx)) * (nx - mean(nx)))
let px  = skew[18,20]
let pq  = charge[18,20]
let slope_up = mean((px - mean(px)) * (pq - mean(pq))) / mean((px - mean(px)) * (px - mean(px)))
let steps = (charge[1,20] - charge[0,19]) / (skew[1,20] - skew[0,19])
let step_min = vecmin(steps[7,12])
let slope_end = slope_up
if slope_dn > slope_up
  let slope_end = slope_dn
end
let pump_slope_ratio = slope_zero / slope_end
let pump_step_ratio  = step_min / slope_end
let icp_up_ua = slope_up * 1000
let icp_dn_ua = slope_dn * 1000
let pump_charge_zero_fc = charge[10]

* UP and DN pulse widths on the zero-skew cycle
let t_zero = 5n + 20n * 12 - 2n
meas tran up_on  when v(up)=$&half rise=1 td=$&t_zero
meas tran up_off when v(up)=$&half fall=1 td=$&t_zero
meas tran dn_on  when v(dn)=$&half rise=1 td=$&t_zero
meas tran dn_off when v(dn)=$&half fall=1 td=$&t_zero
let up_width_ps = (up_off - up_on) * 1e12
let dn_width_ps = (dn_off - dn_on) * 1e12

meas tran vcm_mean avg v(vcm) from=40n to=460n
meas tran tail_mean avg v(xgm.tail) from=40n to=460n
meas tran idle_mean avg v(xpump.idle) from=40n to=460n
let vcm_v = vcm_mean
let tail_vds_v = v(vdd)[0] - tail_mean
let idle_offset_mv = (idle_mean - vcm_mean) * 1e3

echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "pump_charge_zero_fc = $&pump_charge_zero_fc"
echo "pump_slope_ratio = $&pump_slope_ratio"
echo "pump_step_ratio = $&pump_step_ratio"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "vcm_v = $&vcm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "idle_offset_mv = $&idle_offset_mv"

* null by linear interpolation between the two skews that bracket zero charge
let null_found = 0
let k = 0
while k < 20
  if null_found = 0
    if charge[k] <= 0 & charge[k + 1] > 0
      let null_ps = skew[k] - charge[k] * (skew[k + 1] - skew[k]) / (charge[k + 1] - charge[k])
      let null_found = 1
    end
  end
  let k = k + 1
end
if null_found = 0
  echo "error: no zero of the net charge between -50 and +50 ps"
  quit 1
end
let pump_null_ps = abs(null_ps)
echo "pump_null_signed_ps = $&null_ps"
echo "pump_null_ps = $&pump_null_ps"
.endc

.end
