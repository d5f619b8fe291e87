divider bench: every ratio, then 15/16 changes across the reload edge
* ============================================================================
* divider.sp   ratio range and glitch-free 15/16 changes
* ============================================================================

* The input runs at least 10% above the highest top that the ring reaches on
* the bias and DAC cells, 1,778 MHz at ff, 125 C and 1.89 V (extracted ring).
.param fin_ghz = 2.04
.param tin     = {1e-9/fin_ghz}
.csparam tin   = {1e-9/fin_ghz}
.csparam vhigh = {vdd}

.include $ROOT/spice/divider.spice
.option method=trap
.options klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

* ----------------------------------------------------------------------------
* Input clock, stand-in for the ring at its top setting
* ----------------------------------------------------------------------------

vclock  clock_source  0  PULSE(0 {vdd} {2*tin} 80p 80p {tin/2-80p} {tin})
xfin1   clock_source  vss vss vdd vdd  fin_b  sky130_fd_sc_hd__clkinv_4
xfin2   fin_b         vss vss vdd vdd  fin    sky130_fd_sc_hd__clkinv_4

* ----------------------------------------------------------------------------
* Ratio word and load toggle
* ----------------------------------------------------------------------------

* The word starts at 8 and the load toggles once at 1 ns. The control block
* rewrites these sources at each stop, so only the future part matters.
vr4  r4_source  0  PWL(0 0)
vr3  r3_source  0  PWL(0 {vdd})
vr2  r2_source  0  PWL(0 0)
vr1  r1_source  0  PWL(0 0)
vr0  r0_source  0  PWL(0 0)
vld  ld_source  0  PWL(0 0 1n 0 1.08n {vdd})

xbr4  r4_source  vss vss vdd vdd  ratio4      sky130_fd_sc_hd__buf_2
xbr3  r3_source  vss vss vdd vdd  ratio3      sky130_fd_sc_hd__buf_2
xbr2  r2_source  vss vss vdd vdd  ratio2      sky130_fd_sc_hd__buf_2
xbr1  r1_source  vss vss vdd vdd  ratio1      sky130_fd_sc_hd__buf_2
xbr0  r0_source  vss vss vdd vdd  ratio0      sky130_fd_sc_hd__buf_2
xbld  ld_source  vss vss vdd vdd  ratio_load  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Divider and detector load
* ----------------------------------------------------------------------------

xdut  fin ratio4 ratio3 ratio2 ratio1 ratio0 ratio_load div_clk vdd vss  divider

xpfd1  div_clk  vss  vss vss vdd vdd  pfd1  sky130_fd_sc_hd__dfxtp_1
xpfd2  div_clk  vss  vss vss vdd vdd  pfd2  sky130_fd_sc_hd__dfxtp_1
cdiv   div_clk  vss  5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

* The step stays at tin/50. At ss a bound of tin/20 or tin/30 turned the
* first period after a 15 to 16 load into 17 or 2 input cycles.
let step    = tin/50
let vmid    = vhigh/2
let edge    = 80p
let ratio   = 8
let load_at = vhigh

* Part 1 takes 8 at start-up and loads 9 to 31, then one plain change to
* 15. Part 2 alternates 15 and 16, with the toggle at each of these
* offsets from the reload edge.
let first_sweep = 24
let offsets     = vector(11)*40p - 200p
let total       = first_sweep + length(offsets)

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

save v(fin) v(div_clk) v(ratio_load) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4)
save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
stop when time > 20n
tran $&step 5u 0 $&step
let tries = 0
let got = -1
while got ne ratio
  if tries gt 8
    echo "divider bench: the register never held the first word"
    quit 1
  end
  let tries = tries + 1
  let n = length(time) - 1
  let got = (v(xdut.p0)[n] gt vmid) + 2*(v(xdut.p1)[n] gt vmid) + 4*(v(xdut.p2)[n] gt vmid) + 8*(v(xdut.p3)[n] gt vmid) + 16*(v(xdut.p4)[n] gt vmid)
  if got ne ratio
    let tnext = time[n] + 10n
    delete all
    stop when time > $&tnext
    resume
  end
end
meas tran last_edge WHEN v(div_clk)=$&vmid RISE=LAST
meas tran load_seen WHEN v(ratio_load)=$&vmid RISE=1
let buffer_delay = load_seen - 1.04n
let tnext = last_edge + 1.5*ratio*tin
delete all
stop when time > $&tnext
resume

* ----------------------------------------------------------------------------
* Ratio changes
* ----------------------------------------------------------------------------

* Each pass starts half a period after a load edge. The new word is written
* at once, and the toggle goes either right after it (part 1) or at an
* offset from the next edge, which is the one the synchroniser samples it on.
* The offset is taken at the divider's pin, past the buffer.
let index = 0
while index lt total
  let n = length(time) - 1
  meas tran last_edge WHEN v(div_clk)=$&vmid RISE=LAST
  if index lt first_sweep - 1
    let new = index + 9
    let t_toggle = time[n] + 300p
  else
    if index eq first_sweep - 1
      let new = 15
      let t_toggle = time[n] + 300p
    else
      let new = 31 - ratio
      let t_toggle = last_edge + ratio*tin + offsets[index - first_sweep] - buffer_delay - edge/2
    end
  end
  let t_bits  = time[n] + 100p
  let t_bits2 = t_bits + edge
  let t_tog2  = t_toggle + edge

  let lo = vhigh*(ratio % 2)
  let hi = vhigh*(new % 2)
  alter @vr0[pwl] = [ 0 $&lo $&t_bits $&lo $&t_bits2 $&hi ]
  let lo = vhigh*(floor(ratio/2) % 2)
  let hi = vhigh*(floor(new/2) % 2)
  alter @vr1[pwl] = [ 0 $&lo $&t_bits $&lo $&t_bits2 $&hi ]
  let lo = vhigh*(floor(ratio/4) % 2)
  let hi = vhigh*(floor(new/4) % 2)
  alter @vr2[pwl] = [ 0 $&lo $&t_bits $&lo $&t_bits2 $&hi ]
  let lo = vhigh*(floor(ratio/8) % 2)
  let hi = vhigh*(floor(new/8) % 2)
  alter @vr3[pwl] = [ 0 $&lo $&t_bits $&lo $&t_bits2 $&hi ]
  let lo = vhigh*(floor(ratio/16) % 2)
  let hi = vhigh*(floor(new/16) % 2)
  alter @vr4[pwl] = [ 0 $&lo $&t_bits $&lo $&t_bits2 $&hi ]
  let lo = load_at
  let hi = vhigh - load_at
  alter @vld[pwl] = [ 0 $&lo $&t_toggle $&lo $&t_tog2 $&hi ]
  let load_at = hi

* A toggle taken on the edge after the target loads one period later, so
* look again one period on when the register does not hold the word yet.
  let tnext = last_edge + (3*ratio + new/2)*tin
  delete all
  stop when time > $&tnext
  resume
  let n = length(time) - 1
  let got = (v(xdut.p0)[n] gt vmid) + 2*(v(xdut.p1)[n] gt vmid) + 4*(v(xdut.p2)[n] gt vmid) + 8*(v(xdut.p3)[n] gt vmid) + 16*(v(xdut.p4)[n] gt vmid)
  if got ne new
    let tnext = time[n] + ratio*tin
    delete all
    stop when time > $&tnext
    resume
  end
  let ratio = new
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Waveforms for the post script
* ----------------------------------------------------------------------------

let n = length(time) - 1
let tend = time[n] + 2*ratio*tin
delete all
stop when time > $&tend
resume
wrdata divider.txt v(fin) v(div_clk) v(ratio_load) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
echo "divider bench: waveforms written"
rusage all
.endc

.end
