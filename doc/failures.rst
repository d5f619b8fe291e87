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

1.5 Yosys rejected the freeze flop
   The freeze flops had an asynchronous reset and an asynchronous set from
   lor, and read_slang stops on a flop with two asynchronous loads
   ("multiple asynchronous loads unsupported"). The flops now have one
   asynchronous set, from lor or from the reference-domain reset, which is
   harmless because the pump is off in reset.

1.6 Verilator lint stopped the co-simulation build
   The Gray-to-binary decoder of the edge counter read its own output in an
   always_comb loop (ALWCOMBORDER), and -Wall makes that fatal in vlnggen.
   Each binary bit is now the XOR reduction of the Gray bits above it.

1.7 The bench's divided clock ignored the band
   ``$isunknown`` returned 1 for a known band and code in Icarus Verilog
   13.0, so the behavioural divided clock kept its fixed rate and every
   search count read 64. The bench tests the XOR reduction against x instead.

1.8 A bench hung on a planted watchdog fault
   With the search limit of the watchdog set to 2 on a copy, lor restarted
   the search for ever and the bench waited for its end without a limit. Every
   wait in the benches now has a cycle limit.

1.9 The drift bench passed without the near-end band step
   With the band step near the DAC ends removed on a copy, the code ran into
   the clamp and the rail rule stepped the band instead, so the bench still
   passed. The drift cases now fail if the accumulator reaches a clamp.

1.10 A second ratio word relocked in a far band
   A ratio word issued within the 34-cycle hold of the one before was scaled
   from the code of the acquisition that the first word had started, which
   was still far from settled. The logic now scales such a word from the band
   and code at which that acquisition started, and moves to the band whose
   mid code is nearest when it enters tracking.

1.11 No lock on a noiseless plant
   With the code near an integer, the sigma-delta pattern held lead for 19 to
   31 cycles in the bench's phase plant after a ratio change to band 5 at code
   512, above the first run limit of 16, so lock never rose there. The run limit is now 40 and loss of lock 80, and the lock
   window also needs two changes of lead, so that a lead stuck from the start
   of tracking cannot lock.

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

2.3 Model bench took ten minutes a corner
   The first block decks held the whole analog top and swept the
   transconductor with DC sweeps. Each DC point of the top needed about 250
   Newton iterations and gmin stepping, so seven transfer curves took seven
   minutes. The curves are now slow current ramps in a transient with the
   ring left at its DC point, and the decks leave out the divider, mux and
   output buffer, which the measured blocks do not see. One corner takes
   about two minutes.

2.4 Code steps inside one ring run settled too slowly
   Stepping the band and DAC lines between segments of one transient left
   the mirrors of the ring and transconductor settling for about 10 ns per
   step. Each ring setting now has its own run from the DC point.

2.5 Unconnected reference input forced gmin stepping
   A measurement deck that left ``ref_in`` floating gave a singular matrix
   at every operating point. Every input of the measurement top is driven.
   A singular matrix met inside gmin stepping is not itself a failure: at
   ff the kit's res_xhigh_po model gives one on an inner node and the
   stepping then completes. The bench fails on errors, aborted analyses and
   missing or garbled results.

2.6 Kit resistor overflow at the fast corner
   At ff (-40 C) the operating points of the transconductor runs went through
   gmin stepping, and some iterations overflowed the behavioural body source
   of the bias block's res_xhigh_po resistors ("out of range for ^"). The
   stepping completed and the runs wrote their data. The ramp now starts
   from zero current, and the bench lets through that one message from a
   resistor body source while every analysis must still write its results.

3. Benches
----------

3.1 Behavioural divider failed to parse
   XSPICE bridges take vector ports in brackets even for one bit. The design
   stand-in was corrected.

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

5.8 Settling-run calibration moved to settled currents
   The static error of 5.7 came from calibrating the fitted oscillator
   through a hold with a 1 ns lag while the DAC current was still rising.
   The hold is gone. Before the settling run the bias, DAC and
   transconductor run as transistors for 1.5 us at each of the two whole
   codes around the preset, with the pump off, and the fitted oscillator
   runs at N x fref exactly at the control current interpolated between
   them. The bench fails if that current still moves by 0.1% over the last
   200 ns of the first code.

5.9 Ring stayed stopped with the logic in d_cosim
   In the first lock probe with the logic acting, the ring never started
   and the divider gave no edge in 250 ns. d_cosim shows no output before
   the logic is first clocked, so the operating point saw the bias
   disabled, the band, code and ratio at zero and the filters open. Once
   enabled in the transient, the bias core takes about a microsecond to
   start through its long start-up device, and the ring waits for it. The
   bench now holds bias_en high from time zero and checks that the logic's
   own bias_en stays high, which it does from reset on. The operating point
   takes the logic's reset outputs on the other lines, and the logic is
   first clocked at 0.5 ns so that it drives them from then on.

5.10 Logic-alone pass flagged loss of reference
   The pass that finds the logic clock edge on which pump_en rises runs the
   logic at 1 GHz against a bench divided clock of 125 MHz. Once the pump
   had started the watchdog was armed, its two-bit count of reference edges
   advanced by a multiple of four between samples, and lor rose. In the
   loop runs the logic clock follows the 50 MHz reference from before the
   pump starts, so this cannot happen there. The pass now judges lor only
   before pump_en rises, and the loop runs print lor_seen.

5.11 Settling run did not settle in 60 cycles on the first analog top
   With the logic's acquisition (16 codes a step, halved on each change of
   lead) and the analog top before its pump and filter repairs, the
   settling run at tt started 650 ps and 8.9 codes off and was still
   swinging by 124 ps over five cycles after 60 cycles. The proportional
   path moved vp by about 50 mV for 870 ps of error, so the phase swung
   with a period of about 50 cycles, lead changed sign about every 25
   cycles, and each halving waited that long. The run was repeated on the
   repaired analog top (see the loop bench's results).

5.12 Divider held ratio 31 through the typical lock run
   In the loop bench's lock run at tt on the repaired analog top, every
   divided period held 31 ring cycles, so the loop ran at the wrong ratio
   and the run gives no lock figure (count_errors 21 of 21 periods). A
   120 ns rerun of the probe deck with the divider's nodes recorded showed
   the cause. The divider has no reset, and its operating point put the
   reload bits at 31 and all three synchroniser flops at 1 while ratio_load
   was 0. The logic toggled ratio_load to 1 at 24.6 ns, two fast cycles
   after the reset release, and the divider's first edge came at 26.7 ns,
   so the synchroniser never saw a 0 and never loaded the reset word. The
   same deck at ss came out of its operating point at 16. The bench's fast
   logic clock brings the toggle forward, but a divider that powers up this
   way misses the reset word whenever the toggle comes before its first
   edge, for example while the bias is still starting. A reset of the
   divider's synchroniser and reload bits from rst_n, or a toggle issued
   only after the divider has clocked, would remove it. Neither is in the
   design yet. The bench now holds reset for 80 fast cycles, past the
   divider's first edges, as a real reset would be, and the hazard stays
   open for the divider and the logic.

5.13 Power read with the reference on the output
   The logic selects the ring for the output only on the first lock. In the
   ss lock run lock never rose, so the output buffer carried the 50 MHz
   reference and the power window read 2.47 mW, far below the loop's power
   at 800 MHz. The bench now prints analog_power_mw only when sel_ring is
   high over the window.
