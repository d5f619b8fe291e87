retimer decision point against skew
* ============================================================================
* retimer.sp   retimer decision point against skew
* ============================================================================

.param skew_ps = 0

* ----------------------------------------------------------------------------
* Supplies and bias stand-ins
* ----------------------------------------------------------------------------

Vdd      vdd      0    {vdd}
Vss      vss      0    0
Vvcm     vcm      0    0.9
Iref     ref_gate 0    10u

* stand-in for the bias block: ideal 10 uA into a PMOS mirror
XMref_diode  ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMref_mirror icp_ref  ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Clocks through kit buffers
* ----------------------------------------------------------------------------

Vref     ref_src  0    PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
Vdiv     div_src  0    PULSE(0 {vdd} {2n + skew_ps * 1p} 50p 50p 9.95n 20n)
Ven      en_src   0    PULSE(0 {vdd} 0.5n 50p 50p 1u 2u)
xref_buffer ref_src vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xdiv_buffer div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xen_buffer  en_src  vss vss vdd vdd en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Detector, retimer and pump load
* ----------------------------------------------------------------------------

xpfd     ref div en up upb dn dnb vdd vss                 pfd
xretimer up dn lead vdd vss                               retimer
xpump    up upb dn dnb icp_ref vcm vp vdd vss             chargepump
* wire
Cup      up       vss  5f
Cdn      dn       vss  5f
Cupb     upb      vss  5f
Cdnb     dnb      vss  5f
Clead    lead     vss  10f

* the logic samples lead on the falling reference edge, div loaded alike
xref_inverter ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xdiv_inverter div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1
xlead_sample  refb lead vss vss vdd vdd lead_sampled sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(up) v(dn) v(lead) v(lead_sampled) v(vdd)
let coarse_step = 10
let fine_step   = 2
let fine_span   = 20
let coarse_n    = 41
let fine_n      = 21

* lead and its stability at one skew per run
let coarse_skew = vector(coarse_n) * coarse_step - 200
let coarse_lead = vector(coarse_n)
let fine_skew   = vector(fine_n)
let fine_lead   = vector(fine_n)
let unstable    = 0
let runs        = 0

* zero skew pulse widths
alterparam skew_ps = 0
reset
tran 1p 6n 0 5p
let half = 0.5 * v(vdd)[0]
meas tran up_width TRIG v(up) VAL=$&half RISE=1 TARG v(up) VAL=$&half FALL=1
meas tran dn_width TRIG v(dn) VAL=$&half RISE=1 TARG v(dn) VAL=$&half FALL=1
let width_min = up_width - (up_width gt dn_width) * (up_width - dn_width)
set pulse_min = $&width_min
set half = $&half
destroy all
let pulse_min = $pulse_min
let half = $half

let k = 0
while k < coarse_n + fine_n
  if k < coarse_n
    let skew = coarse_skew[k]
  else
    let skew = fine_skew[k - coarse_n]
  end
  alterparam skew_ps = $&skew
  reset
  tran 1p 13n 0 5p
  meas tran t_up TRIG AT=0 TARG v(up) VAL=$&half RISE=1
  meas tran t_dn TRIG AT=0 TARG v(dn) VAL=$&half RISE=1
  let t_settled = t_up + (t_dn gt t_up) * (t_dn - t_up) + 2n
  meas tran lead_settled FIND v(lead) AT=$&t_settled
  meas tran lead_end     FIND v(lead) AT=11.9n
  meas tran lead_logic   FIND v(lead_sampled) AT=12.5n
  let decision = lead_end gt half
  let moved = (lead_settled gt half) ne decision
  let missed = (lead_logic gt half) ne decision
  let unstable = unstable + moved + missed
  if k < coarse_n
    let coarse_lead[k] = decision
  else
    let fine_lead[k - coarse_n] = decision
  end
  let runs = runs + 1
  destroy all

  if k eq coarse_n - 1
    let flip = 0
    let found = 0
    let i = 1
    while i < coarse_n
      if coarse_lead[i] ne coarse_lead[i - 1]
        let found = found + 1
        let flip = coarse_skew[i]
      end
      let i = i + 1
    end
    let fine_skew = vector(fine_n) * fine_step + flip - fine_span
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* one rising flip in each sweep, the fine one inside the coarse one
let fine_found = 0
let offset = 0
let i = 1
while i < fine_n
  if fine_lead[i] ne fine_lead[i - 1]
    let fine_found = fine_found + 1
    let offset = 0.5 * (fine_skew[i] + fine_skew[i - 1])
  end
  let i = i + 1
end
let rising = (coarse_lead[0] eq 0) and (coarse_lead[coarse_n - 1] eq 1)
let rising = rising and (fine_lead[0] eq 0) and (fine_lead[fine_n - 1] eq 1)
let monotonic = (found eq 1) and (fine_found eq 1) and rising
let pulse_ps = pulse_min * 1e12

echo coarse skew ps  $&coarse_skew
echo coarse lead     $&coarse_lead
echo fine skew ps    $&fine_skew
echo fine lead       $&fine_lead
echo "sweep_runs = $&runs"
echo "lead_monotonic = $&monotonic"
echo "lead_unstable_runs = $&unstable"
echo "pfd_min_pulse_ps = $&pulse_ps"
if monotonic
  echo "offset_ps = $&offset"
else
  echo "error: lead does not flip once from 0 to 1, no offset"
end
.endc
.end
