* enkfab ring bench
* ============================================================================
* ring.sp   ring range over bands and DAC codes
* ============================================================================

.param b2=0 b1=0 b0=0 code=0
.param idac_full=18u

vdd   vdd  0 {vdd}
vring vddr 0 {vdd}
vss   vss  0 0

* ----------------------------------------------------------------------------
* Bias and DAC stand-ins (ideal references into bench PMOS mirrors)
* ----------------------------------------------------------------------------

iref_unit  punit vss 10u
xunit_d    punit punit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_o    iunit punit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The DAC stand-in steps its reference from 0 to full scale in five codes.
iref_dac   pdac  vss {idac_full*code/4}
xdac_d     pdac  pdac  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_o     isum  pdac  vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vcm vcm vss 0.9

* ----------------------------------------------------------------------------
* Band bits through kit buffers
* ----------------------------------------------------------------------------

vb2 b2in vss {vdd*b2}
vb1 b1in vss {vdd*b1}
vb0 b0in vss {vdd*b0}
xbuf2 b2in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 b1in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 b0in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Ring, transconductor at balance, output load
* ----------------------------------------------------------------------------

* The zero-volt source reads the sum current that the ring mirrors to itrack.
xgm    vcm vcm gmtrack ctl vdd vss gm
vtrack gmtrack itrack 0
xring  iunit vss band2 band1 band0 isum ctl itrack out vddr vss ring

* Stand-in for the first divider cell, the mux input and the wire.
xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_4
cwire out vss 5f

.ic v(xring.r1)=0 v(xring.r2)={vdd}

.control
set num_threads=1

echo "band,code,idac_ua,itrack_ua,f_mhz,ring_power_mw" > ring_table.csv
let freq  = vector(40)
let power = vector(40)
set point = 0

foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      foreach code 0 1 2 3 4
        alterparam b2 = $bit2
        alterparam b1 = $bit1
        alterparam b0 = $bit0
        alterparam code = $code
        reset
        tran 16p 55n 0 16p
.include $ROOT/benches/ring_period.inc
        let iring = 0
        meas tran iring avg i(vring) from=$&tstart to=$&tstop
        let itrack = 0
        meas tran itrack avg i(vtrack) from=$&tstart to=$&tstop
        if iring >= 0 | itrack <= 0
          echo "ring bench: current measurement failed at point $point"
          quit 1
        end

        let band = 4 * $bit2 + 2 * $bit1 + $bit0
        let p_mw = -iring * v(vddr)[0] * 1e3
        let idac_ua = 18 * $code / 4
        let itrack_ua = itrack * 1e6
        set band = "$&band"
        set f_mhz = "$&f_mhz"
        set p_mw = "$&p_mw"
        echo "f_b{$band}_c$code = $f_mhz"
        echo "$band,$code,$&idac_ua,$&itrack_ua,$f_mhz,$p_mw" >> ring_table.csv
        setplot const
        let freq[$point] = $f_mhz
        let power[$point] = $p_mw
        let point = $point + 1
        set point = "$&point"
        destroy all
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Range, overlap, gain and power
* ----------------------------------------------------------------------------

setplot const
if length(freq) <> 40 | vecmin(freq) <= 0
  echo "ring bench: table incomplete"
  quit 1
end
let fmin_mhz = freq[0]
let fmax_mhz = freq[39]

let overlap = vector(7)
let band = 0
while band < 7
  let overlap[band] = (freq[5 * band + 4] - freq[5 * band + 5]) / freq[5 * band + 5] * 100
  let band = band + 1
end
let overlap_pct = vecmin(overlap)

let kvco_mhz_per_ua = (freq[23] - freq[21]) / 9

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

print fmin_mhz fmax_mhz overlap_pct kvco_mhz_per_ua ring_power_mw f_power_mhz
.endc

.end
