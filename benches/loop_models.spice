* ============================================================================
* loop_models.spice   behavioural ring and divider for the settling run
* ============================================================================
* The settling run keeps every other block as transistors. This subcircuit
* stands in for the ring and the divider together, in the phase domain, with
* its gain fitted at the corner from the transistor top's open-loop points.
*
* The inputs are held near diode voltages through 1 kOhm, whose drop senses
* the currents. Frequency is f_target when the control current equals
* total_ref, which the bench measures on the same transistors at the preset
* after the DAC has settled, and moves with the relative change of
* Iband + Idac + Iprop by the fitted log-log gain.

.subckt vcodiv iunit band2 band1 band0 isum iprop itrack div_clk vdd vss
+ ratio=16 f_target=800e6 gain=1 total_ref=10 phase0=0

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
btrack   itrack vss i = v(units) * v(iunit, diode) / 1k + v(isum, diode) / 1k

* total control current, 1 V per 10 uA
btotal   total  vss v = 100 * (v(units) * v(iunit, diode) + v(isum, diode) + v(iprop, diode))

* divided phase in cycles, one volt a cycle, on 1 nF so that its current
* stays small beside the circuit's; the floor keeps the phase from running
* backwards while the bias starts
bphase   vss phase i = 1e-9 * f_target / ratio
+                      * max(0.05, 1 + gain * (v(total, vss) - total_ref) / total_ref)
cphase   phase vss 1n
.ic v(phase) = {phase0}

bdiv     div_clk vss v = 0.5 * v(vdd, vss) * (1 + tanh(30 * sin(6.283185307 * v(phase, vss))))
.ends vcodiv
