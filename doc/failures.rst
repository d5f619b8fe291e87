.. ============================================================================
.. failures.rst   design failures met while building enkfab
.. ============================================================================

Design failures
===============

Each entry gives what failed, its cause and the fix.

1. Logic and co-simulation
--------------------------

1.1 Readback bits 7 and 6 read as bits 1 and 0
   The d_cosim shim installed with ngspice builds its output mask as
   ``1 << i`` on a 32-bit int, so output bits 32 and 33 of the 34-bit vector
   aliased to bits 0 and 1 (0xA5 read back as 0x25). The build copies the
   shim with 64-bit shifts and puts the copy first on ngspice's source path.
   The co-simulation smoke test reads back 0xA5 to guard it.

1.2 vlnggen wrote a library named ".so"
   vlnggen names its library after the first argument ending in ``.v``, and
   the sources end in ``.sv``. The make rule renames the output and fails if
   it is missing.

1.3 A combinational loop passed the synthesis check
   ``check -assert`` ran after cell mapping, where Yosys cannot trace through
   library cells. A second ``check -assert`` now runs right after ``synth``.

1.4 ABC picked low-power isolation cells
   Mapping chose ``sky130_fd_sc_hd__lpflow_*`` cells. They are excluded with
   ``-dont_use``.

2. Measurements and model
-------------------------

2.1 Power measurement crashed
   ``numpy.trapz`` is gone from numpy 2.4. The measurement uses
   ``numpy.trapezoid`` and integrates over the exact window.

2.2 Edge error paired edges from the wrong side
   The first draft gave one error per reference edge, so a run with few
   divider edges reported large errors against distant reference edges. It
   now gives, for each divider edge, that edge less the nearest reference
   edge.

3. Benches
----------

3.1 Behavioural divider failed to parse
   XSPICE bridges take vector ports in brackets even for one bit. The design
   stand-in was corrected.

3.2 Transconductor bench lost its search values between runs
   Vectors made with ``let`` after a transient belong to that run's plot, so
   ``destroy all`` removed the code search's values and the next line failed.
   Every value kept across runs is now made before the first run.

3.3 Skew bench stopped on one divider edge at ss
   The time step collapsed to 2.5e-23 s on the divider edge whose source
   skew was exactly +30 ps, in four runs at ss and one at tt, with a PWL or
   a PULSE divider, with trap or Gear, and also when that skew came on the
   third cycle of a fresh run. The cause was not found. The sweep grid now
   sits 0.7 ps off the round skews and runs in two parts.

3.4 Ring ripple in the charge per cycle
   The ring ripples vcm at its own frequency, and the vp hold follows vcm,
   so a plain 20 ns integral of the hold current scattered by about 0.2 fC,
   one 5 ps step of the sweep. The running charge is now averaged over 5 ns,
   four ring periods, at each end of the cycle.

4. Circuits
-----------

4.1 Ring frequency far from proportional to current
   With L=0.3 inverter switches the current-independent part of the period
   was 48% at the top band. Minimum-length switches brought it to about 30%.

4.2 Band overlap too thin at the slow corner
   With standard-threshold switches the overlap was 5.0 to 5.5% at ss,
   because the pull-down turns on late on a slow input ramp and that delay
   does not scale with current. LVT NMOS switches gave 5.7% at ss. LVT PMOS
   switches as well dropped ss back to 5.0%, so the PMOS stays standard.

4.3 Ring 10% slower than in its sizing runs
   The sizing runs used bare binned models without junction areas. The ring
   was re-sized on the netlist with junction areas under the sign-off models.

4.4 Sum current 3 to 4 uA above nominal
   The 1:1 copies of Iband + Idac see drain voltages 0.35 to 0.4 V apart.
   L=2 halved the error. It is left in the first cut, since the loop bench
   measures the ring on the assembled top and presets from that.

4.5 Charge pump UP current 17% above DN
   With switches between source and cascode, each edge moved the cascode
   sources by about 0.5 V and kicked the cascode gate bias, and the current
   took over a nanosecond to settle. The pump now steers at the cascode
   drains, into vp or vcm, with the bias nodes decoupled.

4.6 Retimer offset moved with the pump's gate loads
   UP and DN drove different gate types in the pump, which moved the
   decision point from +3 to -7 ps. Dummy devices now give every PFD output
   one PMOS and one NMOS gate of equal size. A 9 ps skew from an unbalanced
   bench load was removed as well.

4.7 A pump device fails the kit's model check outside sign-off
   pfet_01v8 with W=6, nf=4, L=1 stops a plain ngspice run with a BSIM4
   parameter error (negative Vsat in its bin). The sign-off runs set
   ng_nomodcheck, where the device gives four times the current of one
   W=1.5 finger, as it should. A deck run by hand must use the same
   initialisation.

4.8 Transconductor gain 40% below the hand figure
   The pair sits in moderate inversion, where gm is about 0.6 of
   tail/(2·n·UT), and df/dI at 800 MHz is below f/I. Kp is 100 MHz/V at tt
   against 166 MHz/V by hand, so the loop is designed from the measured
   figure.

4.9 Clock mux skewed the ring's duty cycle
   An a22o AND-OR cell gave 54/46 duty at the mux output, because its
   series PMOS stage made the output fall 60 ps slower than it rose. Three
   NAND2 cells in NAND-NAND form fixed it to within 1%.

4.10 Output buffer shortened the high phase
   The third stage's PMOS was trimmed from 35 to 28 um to centre the duty
   cycle, which also saved a little power.

4.11 Wide kit devices stop the simulator
   In the binned models, NFETs wider than 7 um made of 3.75 to 5 um fingers
   and devices over 100 um give fatal parameter errors. The buffer uses
   fingers of 7 to 8 um and splits its output PMOS in two.

4.12 Bias VGS core stuck or oscillating
   At -40 °C the start-up injector pulled the wrong node and held the core
   off. The injector is now a follower that lifts the other node. The core
   also oscillated with a loop gain of 14 and two poles near 25 MHz, fixed
   by a 3 pF dominant-pole capacitor.

4.13 Bias start-up took 775 ns
   The NMOS-only filter bypass does not conduct with the line near vdd. A
   low-threshold transmission gate, a smaller filter capacitor and a
   faster injector bring start-up to 254 to 478 ns over corners.

4.14 Bias outputs collapsed at ss, -40 °C, 1.71 V
   Standard PMOS diodes need about 1.45 V, which pushed the NMOS mirrors
   into triode. All bias and DAC PMOS mirrors are low-threshold devices.

4.15 DAC DNL of -1.97 LSB at code 511
   The MSB cell's drain sat at another voltage than the others, and the low
   segment ran 4 to 6% high. Steering switches now scale with their bit's
   current, and the low segment's sub-reference was trimmed.

4.16 Trapezoidal ringing on an ammeter branch
   Plain trap rang on the DAC bench's current probe and showed a false
   177 ns settling. The bench uses trap with xmu=0.45.

4.17 DAC output still rising at the end of the start wait
   The settling run showed the DAC current at code 496 still rising by
   about 0.5% per 100 ns at 0.9 us after reset, because its low-current
   mirror nodes charge slowly once the bias starts. The logic now keeps the
   bias enabled, with its filters shorted, while reset is asserted, so the
   bias and the DAC are settled when reset is released, and the settling
   run's fitted oscillator is calibrated at cycle 48 of the start wait.
   Speeding up the DAC's start-up from power-up is listed in
   signoff/pending.

4.18 Loop gain set from the hand oscillator gain
   The filter was sized for 166 MHz/V, but the transconductor and ring give
   99.8 MHz/V at 800 MHz and tt on the gm bench with the bias block and
   DAC, so the crossover sat near 0.76 MHz. Rfilter went from 20 to
   34.5 kOhm (L=33.7) for Icp·R = 1.3 V, and Cfilter from 0.9 to 0.57 pF to
   keep the ripple pole at 8 MHz. The figures per corner are in
   doc/proportional_path.rst.

4.19 vcm moved with the pump's idle currents
   The steering devices sent the idle UP current into vcm and drew the idle
   DN current from it, and vcm is a divider of about 24 kOhm, so a few
   microamperes of difference moved it by tens of millivolts. The idle
   currents and the gate-load dummies now go to a node of their own, held at
   vcm by a five-transistor follower with a 20 uA tail and 0.5 pF.

4.20 Pump sources moved out of the failing model bin
   The two pump PMOS sources (Mpref_source and Mup_source, see 4.7) were
   redrawn with 2 um fingers (W=8 nf=4 and W=30 nf=15, L=1). A plain
   ngspice run of the kit's binned models, without ng_nomodcheck, passes
   both at tt, ss and ff, and at tt with ngbehavior=hsa as well. The old W=6
   nf=4 device still fails the same check. The mirror ratio stays 15 to 4.

4.21 A stopped ring could hold the clock mux
   The four enable flops had their resets tied off, so an enable that came
   up set while the ring was stopped held the output. The ring-side flops
   are cleared and the reference-side flops (now dfbbn_1) are set by the
   new rst_n port, so reset selects the reference.

4.22 DN switch and steer both off at each edge
   On the pump bench at tt, dnb fell 13 ps before dn rose and rose 6 ps
   after dn fell, so the DN switch and its steer were both off twice a
   pulse and the DN source pulled charge from vp when the switch opened.
   The UP pair overlapped at both edges. With the bias block on the skew
   bench, the charge was zero only with the reference 16 ps (tt) and 20 ps
   (ss) ahead, and at ss before the vcm follower of 4.19 the lock run had
   shown it beyond 106 ps. The dnb pass gate is now NMOS W=1 and PMOS
   W=0.42 L=0.3, so dnb falls after dn rises and rises before dn falls, and
   the null is 0.1, 1.5 and 6 ps at tt, ss and ff. The retimer bench's
   decision point at tt moved from -3 to -15 ps with this change and the
   reset delay. It was not re-run at ss and ff.

4.23 PFD reset path had no delay
   UP and DN were 177 and 197 ps wide at ff with the a21oi alone. A
   dlygate4sd1_1 in the reset path makes them 277 and 285 ps at ff and
   565 and 579 ps at ss. The skew bench shows no flat step at zero skew at
   any corner.

4.24 DAC far from its code at the end of the start wait
   The idac bench now enables the bias at 20 ns with its filters shorted
   and opens them 1 us later, at code 511. At tt the output is 41 LSB short
   of its DC value at the end of the wait and still 31 LSB short at 2.5 us.
   That shortfall equals the low five bits, whose sub-reference gate line
   (MPSD and 31 cell gates of W=0.5 L=20) is charged by 67.5 nA. Code 496,
   with the low bits off, had hidden it (4.17). Not fixed yet, listed in
   signoff/pending.

4.25 Pump null beyond 20 ps under mismatch at ss
   On two mismatch samples at ss the skew bench put the null at -20.8 and
   -14.0 ps, against -1.5 ps without mismatch. Both samples have the UP
   current 3 to 5% above DN over 0.58 ns pulses and the idle follower 11 to
   13 mV above vcm, which makes the cascode drains give charge to vp at
   every switch change. Not fixed yet. The nominal rows hold, and the
   figures are kept in doc/proportional_path.rst.

5. Loop bench
-------------

5.1 Ring did not start in the open-loop run
   At tt and ff the first open-loop segment read no ring edges. The ring's
   DC point is an equilibrium that it leaves only on numerical noise, tens
   of nanoseconds late. Every transistor-ring deck now holds one stage low
   through the operating point.

5.2 Divider phase moved between two runs of one deck
   The lock run's first pass finds the divider's phase, and the second pass
   places the reference against it. The divider moved by 1.6 ns between the
   passes, because reference edges before the pump started changed the time
   steps of a ring still leaving its DC point. The reference now stays low
   until the pump starts, in both passes.

5.3 Settling run stalled on its phase integrator
   The fitted ring and divider integrated their phase as a current of
   tens of megaamperes on a 1 F capacitor, and ngspice needed 30 to 45
   iterations a time point. Scaling the integrator to 1 nF brought it to 3.

5.4 Settling run drifted by 4 ns before tracking
   The fitted oscillator was calibrated while the DAC was still settling
   from bias start-up (see 4.17), so it ran about 6% fast once the DAC
   current had risen. The bias is now held on through reset and the model
   is calibrated at the end of the start wait.

5.5 Preset search missed the target
   A straight-line fit of the ring through bands 0 and 7 put the first
   fine search 100 codes off. The search now fits the period as a/I + b,
   measures three codes 96 apart in the band, and then three codes 8 apart
   around the interpolated code.

5.6 Power window past the last time point
   The lock run's power window ended at the computed stop time, which the
   deck prints to seven digits, so the last time point could fall a
   rounding short of it and the measurement refused the window. The window
   now ends at the last time point.

5.7 Settling run holds a static error of about 0.6 ns
   In the CI run at tt the settling run tracks with the divider 0.68 ns
   early before the step and returns to about 0.54 ns after it, so it never
   stays within 50 ps of its pre-step mean. Once the filters open at the
   end of the start wait the fitted oscillator runs about 0.2% fast, the
   proportional path holds that with a static phase error, and the
   2-LSB tracking step needs tens of microseconds to remove it. This is
   the mechanism of second-review cases SR3 and SR4 and stays open with
   them. No row takes its figure from this run yet.
