* enkfab ring bench
* ============================================================================
* ring.sp   ring range over bands and DAC codes
* ============================================================================

.param band=0 code=0
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

vdd   vdd  0 {vdd}
vring vddr 0 {vdd}
vss   vss  0 0

* ----------------------------------------------------------------------------
* Bias and DAC cells
* ----------------------------------------------------------------------------

ven   en   vss {vdd}
vfast fast vss 0
xbias en fast iunit icp_ref idac_ref vcm vbn vbp vdd vss bias

* pump reference current into the pump's own input diode
xcp_load icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=4
+ ad=0.87 as=1.16 pd=4.74 ps=6.32 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* Static code lines load only the DAC's switch gates.
vcode9 code9 vss {vdd*bit(code, 9)}
vcode8 code8 vss {vdd*bit(code, 8)}
vcode7 code7 vss {vdd*bit(code, 7)}
vcode6 code6 vss {vdd*bit(code, 6)}
vcode5 code5 vss {vdd*bit(code, 5)}
vcode4 code4 vss {vdd*bit(code, 4)}
vcode3 code3 vss {vdd*bit(code, 3)}
vcode2 code2 vss {vdd*bit(code, 2)}
vcode1 code1 vss {vdd*bit(code, 1)}
vcode0 code0 vss {vdd*bit(code, 0)}
xidac idac_ref fast code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+     isum_dac vdd vss idac
vdac  isum_dac isum 0

* ----------------------------------------------------------------------------
* Band bits through kit buffers
* ----------------------------------------------------------------------------

vb2 b2in vss {vdd*bit(band, 2)}
vb1 b1in vss {vdd*bit(band, 1)}
vb0 b0in vss {vdd*bit(band, 0)}
xbuf2 b2in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 b1in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 b0in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Ring, transconductor at balance, output load
* ----------------------------------------------------------------------------

* The zero-volt source reads the sum current that the ring mirrors to itrack.
xgm    vcm vcm gmtrack ctl vdd vss gm
vtrack gmtrack itrack 0
xring  iunit fast band2 band1 band0 isum ctl itrack out vddr vss ring

* wire estimates of the analog top
cw_iunit    iunit    vss 6f
cw_idac_ref idac_ref vss 6f
cw_icp_ref  icp_ref  vss 6f
cw_vcm      vcm      vss 10f
cw_isum     isum     vss 5f
cw_ctl      ctl      vss 4f
cw_itrack   itrack   vss 4f

* Stand-in for the first divider cell, the mux input and the wire.
xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire out vss 5f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1

echo "band,code,idac_ua,itrack_ua,f_mhz,ring_power_mw" > ring_table.csv
let freq  = vector(40)
let power = vector(40)
let idac  = vector(40)
let valid = vector(40) * 0
set point = 0

* ----------------------------------------------------------------------------
* Every band at five codes
* ----------------------------------------------------------------------------

* A point whose period or currents cannot be read is left out of the table
* and marked invalid, and the sweep goes on.
foreach band 0 1 2 3 4 5 6 7
  foreach code 0 256 512 768 1023
    alterparam band = $band
    alterparam code = $code
    reset
.include $ROOT/benches/ring_period.inc
    let point_ok = period_ok
    if point_ok = 1
      let iring = 0
      let itrack = 0
      let idac_a = 0
      meas tran iring avg i(vring) from=$&tstart to=$&tstop
      meas tran itrack avg i(vtrack) from=$&tstart to=$&tstop
      meas tran idac_a avg i(vdac) from=$&tstart to=$&tstop
      if iring >= 0 | itrack <= 0
        echo "ring bench: current measurement failed at point $point"
        let point_ok = 0
      end
    end

    if point_ok = 1
      let p_mw = -iring * v(vddr)[0] * 1e3
      let idac_ua = idac_a * 1e6
      let itrack_ua = itrack * 1e6
      set f_mhz = "$&f_mhz"
      set p_mw = "$&p_mw"
      set idac_ua = "$&idac_ua"
      echo "f_b{$band}_c$code = $f_mhz"
      echo "$band,$code,$idac_ua,$&itrack_ua,$f_mhz,$p_mw" >> ring_table.csv
      setplot const
      let freq[$point] = $f_mhz
      let power[$point] = $p_mw
      let idac[$point] = $idac_ua
      let valid[$point] = 1
    else
      echo "ring bench: point $point, band $band, code $code failed"
      setplot const
    end
    let point = $point + 1
    set point = "$&point"
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Range, overlap, gain and power
* ----------------------------------------------------------------------------

* Each figure is printed only when every point it rests on was measured.
setplot const
let failed_points = 0
let index = 0
while index < 40
  if valid[index] = 0
    let failed_points = failed_points + 1
  end
  let index = index + 1
end
print failed_points

if valid[0] = 1
  let fmin_mhz = freq[0]
  print fmin_mhz
end
if valid[39] = 1
  let fmax_mhz = freq[39]
  print fmax_mhz
end

let overlap = vector(7)
let edges_ok = 1
let band = 0
while band < 7
  if valid[5 * band + 4] = 0 | valid[5 * band + 5] = 0
    let edges_ok = 0
  else
    let overlap[band] = (freq[5 * band + 4] - freq[5 * band + 5]) / freq[5 * band + 5] * 100
  end
  let band = band + 1
end
if edges_ok = 1
  let overlap_pct = vecmin(overlap)
  print overlap_pct
end

* band 4 between codes 256 and 768, over the measured DAC current
if valid[21] = 1 & valid[23] = 1
  let kvco_mhz_per_ua = (freq[23] - freq[21]) / (idac[23] - idac[21])
  print kvco_mhz_per_ua
end

if failed_points = 0
  let distance = abs(freq - 800)
  let nearest = 0
  let index = 0
  while index < 40
    if distance[index] < distance[nearest]
      let nearest = index
    end
    let index = index + 1
  end
  let ring_power_mw = power[nearest]
  let f_power_mhz = freq[nearest]
  print ring_power_mw f_power_mhz
end
.endc

.end
