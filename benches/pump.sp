pump current against vp
* ============================================================================
* pump.sp   pump current and mismatch against vp
* ============================================================================

.param skew_ps = 0
.param vp_set  = 0.9

* ----------------------------------------------------------------------------
* Supplies and bias stand-ins
* ----------------------------------------------------------------------------

Vdd      vdd      0    {vdd}
Vss      vss      0    0
Iref     ref_gate 0    10u

* stand-in for the bias block: ideal 0.9 V vcm and an ideal 10 uA into a PMOS mirror
Vvcm     vcm      0    0.9
XMref_diode  ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0
XMref_mirror icp_ref  ref_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Clocks through kit buffers
* ----------------------------------------------------------------------------

Vref     ref_src  0    PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Vdiv     div_src  0    PULSE(0 {vdd} {5n + skew_ps * 1p} 50p 50p 9.95n 20n)
Ven      en_src   0    PULSE(0 {vdd} 0.5n 50p 50p 1u 2u)
xref_buffer ref_src vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xdiv_buffer div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xen_buffer  en_src  vss vss vdd vdd en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Detector, pump and retimer load
* ----------------------------------------------------------------------------

xpfd     ref div en up upb dn dnb vdd vss                 pfd
xpump    up upb dn dnb icp_ref vcm vp vdd vss             chargepump
xretimer up dn lead vdd vss                               retimer
* wire
Cup      up       vss  5f
Cdn      dn       vss  5f
Cupb     upb      vss  5f
Cdnb     dnb      vss  5f
Clead    lead     vss  10f

* ----------------------------------------------------------------------------
* vp held by a bench capacitor
* ----------------------------------------------------------------------------

* Vsense carries the switched current into vp. The filter current to vcm is the
* same in every run at one vp and drops out of the differences of charge.
Vsense   vp       vp_hold   DC 0 AC 1
Chold    vp_hold  0         1n
Rhold    vp_hold  vp_source 1G
Vhold    vp_source 0        {vp_set}
.ic v(vp_hold)={vp_set}

* ----------------------------------------------------------------------------
* Charge per reference cycle at three vp and three skews
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vsense) v(vp)
let vp_values   = vector(3) * 0.3 + 0.6
let skew_values = 2000 - vector(3) * 2000
let skew_window = 2n
let charge      = vector(9)
let drift       = vector(9)

let i = 0
while i < 3
  let j = 0
  while j < 3
    let vp_now = vp_values[i]
    let skew_now = skew_values[j]
    alterparam vp_set = $&vp_now
    alterparam skew_ps = $&skew_now
    reset
    tran 1p 12.5n 0 5p
    meas tran cycle_charge INTEG i(vsense) FROM=1.5n TO=11.5n
    meas tran vp_start FIND v(vp) AT=1.5n
    meas tran vp_end   FIND v(vp) AT=11.5n
    let charge[3 * i + j] = cycle_charge
    let drift[3 * i + j] = vp_end - vp_start
    destroy all
    let j = j + 1
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* charge order per vp is +2 ns, 0, -2 ns of skew
let icp_up = vector(3)
let icp_dn = vector(3)
let mismatch = vector(3)
let i = 0
while i < 3
  let icp_up[i] = (charge[3 * i] - charge[3 * i + 1]) / skew_window
  let icp_dn[i] = (charge[3 * i + 1] - charge[3 * i + 2]) / skew_window
  let mismatch[i] = 200 * (icp_up[i] - icp_dn[i]) / (icp_up[i] + icp_dn[i])
  let i = i + 1
end
let up_ua = icp_up[1] * 1e6
let dn_ua = icp_dn[1] * 1e6
let mismatch_now = abs(mismatch[1])
let mismatch_worst = vecmax(abs(mismatch))
let net_fc = abs(charge[4]) * 1e15
let drift_mv = vecmax(abs(drift)) * 1e3

echo vp V          $&vp_values
echo icp_up uA     $&icp_up
echo icp_dn uA     $&icp_dn
echo mismatch pct  $&mismatch
echo charge C      $&charge
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "icp_mismatch_pct = $&mismatch_now"
echo "icp_mismatch_worst_pct = $&mismatch_worst"
echo "net_charge_fc = $&net_fc"
echo "vp_drift_mv = $&drift_mv"

* ----------------------------------------------------------------------------
* Filter admittance at vp, switches idle, hold as an AC ground
* ----------------------------------------------------------------------------

alterparam vp_set = 0.9
reset
ac dec 1 1meg 10meg
let admittance = -i(vsense) / v(vp)
let points = length(admittance)
if points < 2
  echo "error: filter admittance needs two frequencies"
  quit 1
end
let rfilter_kohm = 1 / real(admittance[0]) / 1e3
let cfilter_pf = imag(admittance[1]) / (2 * pi * real(frequency[1])) * 1e12
let ripple_pole_mhz = 1e3 / (2 * pi * rfilter_kohm * cfilter_pf)
echo "rfilter_kohm = $&rfilter_kohm"
echo "cfilter_pf = $&cfilter_pf"
echo "ripple_pole_mhz = $&ripple_pole_mhz"
.endc
.end
