* ============================================================================
* loop_models.spice   behavioural ring and divider for the settling run
* ============================================================================
* The settling run keeps every other block as transistors. This subcircuit
* stands in for the ring and the divider together, in the phase domain, with
* its gains taken from the block runs at the corner.
*
* The inputs are held near diode voltages through 1 kOhm, whose drop senses
* the currents. Frequency is f_target when the control total equals
* total_ref, which the bench measures on the same transistors at the preset
* after the DAC has settled, and moves by sum_gain (Hz/A) with the total.
* The ring copies Iband + Idac into its control node and into itrack by
* ratios of its own mirrors, so the transconductor current enters the total
* through copy and the tracking output is track times Iband + Idac.

.subckt vcodiv iunit band2 band1 band0 isum iprop itrack div_clk vdd vss
+ ratio=16 f_target=800e6 sum_gain=1e13 copy=1 track=1 total_ref=10 phase0=0

* inputs
vdiode   diode  vss 0.6
runit    iunit  diode 1k
rsum     isum   diode 1k
rprop    iprop  diode 1k
* band bits read through a smooth threshold, since a hard one stalls the
* time step when the logic first drives them
bband    units  vss v = 3 + 0.5 * (1 + tanh((v(band0, vss) - 0.9) / 0.05))
+                        + (1 + tanh((v(band1, vss) - 0.9) / 0.05))
+                        + 2 * (1 + tanh((v(band2, vss) - 0.9) / 0.05))
bsum     sum    vss v = 100 * (v(units) * v(iunit, diode) + v(isum, diode))
btrack   itrack vss i = track * v(sum, vss) * 10u

* control total in Iband + Idac, 1 V per 10 uA
btotal   total  vss v = v(sum, vss) + 100 * copy * v(iprop, diode)

* divided phase in cycles, one volt a cycle, on 1 nF so that its current
* stays small beside the circuit's; the floor keeps the phase from running
* backwards while the bias starts
bphase   vss phase i = 1e-9 / ratio
+                      * max(0.05 * f_target, f_target + sum_gain * 10u * (v(total, vss) - total_ref))
cphase   phase vss 1n
.ic v(phase) = {phase0}

bdiv     div_clk vss v = 0.5 * v(vdd, vss) * (1 + tanh(30 * sin(6.283185307 * v(phase, vss))))
.ends vcodiv

* The fitted divider's edge takes about 150 ps, which delays a kit flop by 30
* to 55 ps against a buffered edge, so it reaches div_clk as the real one
* does: through the divider's clkbuf_4, loaded by its eight flops and wire.
.subckt vcodiv_output mod div_clk vdd vss
xclock   mod      vss vss vdd vdd  div_clk  sky130_fd_sc_hd__clkbuf_4
xload1   div_clk  vss vss vss vdd vdd  load1  sky130_fd_sc_hd__dfxtp_1
xload2   div_clk  vss vss vss vdd vdd  load2  sky130_fd_sc_hd__dfxtp_1
xload3   div_clk  vss vss vss vdd vdd  load3  sky130_fd_sc_hd__dfxtp_1
xload4   div_clk  vss vss vss vdd vdd  load4  sky130_fd_sc_hd__dfxtp_1
xload5   div_clk  vss vss vss vdd vdd  load5  sky130_fd_sc_hd__dfxtp_1
xload6   div_clk  vss vss vss vdd vdd  load6  sky130_fd_sc_hd__dfxtp_1
xload7   div_clk  vss vss vss vdd vdd  load7  sky130_fd_sc_hd__dfxtp_1
xload8   div_clk  vss vss vss vdd vdd  load8  sky130_fd_sc_hd__dfxtp_1
cclock   div_clk  vss  6f
.ends vcodiv_output
