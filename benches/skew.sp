pump charge against reference-to-divider skew
* ============================================================================
* skew.sp   pump charge per cycle against skew
* ============================================================================

.param code=491
.param skew0=-59.3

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

* The divider period is 5 ps longer than the reference period, so the source
* skew steps by 5 ps a cycle from skew0 on the first cycle.
vref   ref_src  0   PULSE(0 {vdd} 5.0037n 50p 50p 9.95n 20n)
vdiv   div_src  0   PULSE(0 {vdd} {5.0037n + skew0 * 1p} 50p 50p 9.95n 20.005n)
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

let skew   = vector(21)
let charge = vector(21)
let lead_k = vector(21)
let widths = vector(2)
let levels = vector(3)
let part   = 0
let first  = 0
let count  = 0
let t_stop = 0

* The sweep runs in two parts, and the grid sits 0.7 ps off the round
* skews, because at ss the time step collapsed wherever the source skew was
* exactly +30 ps.
while part < 2
  if part = 0
    alterparam skew0 = -59.3
    let first = 0
    let count = 16
    let t_stop = 363n
  else
    alterparam skew0 = 20.7
    let first = 16
    let count = 5
    let t_stop = 143n
  end
  reset
  tran 7p $&t_stop 0 20p

* Skew is read at the detector's inputs. The running charge is averaged over
* 5 ns at each end of a cycle, four ring periods, because the ring ripples
* vcm and the vp hold with it.
  let half = v(vdd)[0] / 2
  let qrun = integ(i(vsense))
  let k = 0
  while k < count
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
    let skew[first + k]   = (t_div - t_ref) * 1e12
    let charge[first + k] = (q_to - q_from) * 1e15
    let lead_k[first + k] = lead_now / v(vdd)[0]
    let k = k + 1
  end

* UP and DN pulse widths on the zero-skew cycle, levels over the first part
  if part = 0
    let t_zero = 5n + 20n * 12 - 2n
    meas tran up_on  when v(up)=$&half rise=1 td=$&t_zero
    meas tran up_off when v(up)=$&half fall=1 td=$&t_zero
    meas tran dn_on  when v(dn)=$&half rise=1 td=$&t_zero
    meas tran dn_off when v(dn)=$&half fall=1 td=$&t_zero
    let widths[0] = (up_off - up_on) * 1e12
    let widths[1] = (dn_off - dn_on) * 1e12
    meas tran vcm_mean avg v(vcm) from=40n to=360n
    meas tran tail_mean avg v(xgm.tail) from=40n to=360n
    meas tran idle_mean avg v(xpump.idle) from=40n to=360n
    let levels[0] = vcm_mean
    let levels[1] = v(vdd)[0] - tail_mean
    let levels[2] = (idle_mean - vcm_mean) * 1e3
  end
  destroy all
  let part = part + 1
end

echo "skew ps:      $&skew"
echo "charge fC:    $&charge"
echo "lead:         $&lead_k"

* slopes in fC/ps, 1 fC/ps is 1000 uA; the ends are fitted over eight and
* seven points, since the up side is shorter when the null is positive
let sx  = skew[8,12]
let sq  = charge[8,12]
let slope_zero = mean((sx - mean(sx)) * (sq - mean(sq))) / mean((sx - mean(sx)) * (sx - mean(sx)))
let nx  = skew[0,7]
let nq  = charge[0,7]
let slope_dn = mean((nx - mean(nx)) * (nq - mean(nq))) / mean((nx - mean(nx)) * (nx - mean(nx)))
let px  = skew[14,20]
let pq  = charge[14,20]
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

let up_width_ps   = widths[0]
let dn_width_ps   = widths[1]
let vcm_v          = levels[0]
let tail_vds_v     = levels[1]
let idle_offset_mv = levels[2]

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
