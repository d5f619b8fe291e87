.. ============================================================================
.. design_review.rst   findings against the enkfab plan and their tests
.. ============================================================================

Design review
=============

The plan was reviewed before design work by reading and by hand arithmetic on
its equations and the kit's model cards. No circuit was simulated for the
review itself. Each finding below names its failing case, its severity, the fix
taken into the plan and the test or run that covers it. Where that test comes
with a later part, the row says so, and the part is listed in signoff/pending.

1. First review
---------------

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Crossover budgeted instead of the closed-loop -3 dB point, so the fast
       end reached 3.5 to 5 MHz. The code's share of the ring current moved
       the crossover by 23%.
     - high
     - Closed-loop bandwidth of 1.9 MHz budgeted at typical. The
       transconductor tail is copied from Iband + Idac (ring cell, itrack
       port), so the code share drops out.
     - Tail copy is in the ring and gm schematics. bandwidth_mhz and
       peaking_db come with the fitted model (pending).
   * - DR2
     - A preset from a two-point fit misses by 3 to 10 codes, which the
       tracking step cannot remove in a short transistor run.
     - high
     - The loop bench runs the assembled top open loop at the predicted code
       and at 8 codes either side and interpolates the preset.
     - Loop bench, open_preset run, prints preset_code and
       preset_residual_codes. The 4-code offset run is not built yet.
   * - DR3
     - The band search at mid code keeps the band below the nearest one, and
       acquisition cannot cover the distance.
     - high
     - Search compares at code 227, acquisition starts at 16 codes a cycle.
     - Acquisition schedule test in the logic tests. The search itself is a
       stub (pending).
   * - DR4
     - cal_fail judged at mid code flags requests inside the range.
     - high
     - Recount at code 0 or 1023 before cal_fail.
     - Not built yet (band search stub, pending).
   * - DR5
     - A reload register clocked by the last cell never loads at ratios 8 to
       15.
     - high
     - Reload register and div_clk clocked by the first cell's modout.
     - Divider bench prints switch_missed, which counts a new ratio that does
       not appear within two periods.
   * - DR6
     - A live ratio change can load a mixed word.
     - medium
     - Bundled handshake with two synchronising flops in the divider.
     - Divider bench sweeps the ratio_load toggle across the reload edge.
       The relock case needs the model with logic (pending).
   * - DR7
     - A PTAT band current puts the ring's top at the slow corner.
     - medium
     - Iunit near zero temperature coefficient, Icp PTAT.
     - bias_tc bench prints iunit_tc_pct. Ring bench at every corner.
   * - DR8
     - The sigma-delta carry wraps the code from 1023 to 0.
     - medium
     - Code plus carry saturates at 1023.
     - Logic test holds lead high for 600 cycles near the top.
   * - DR9
     - The watchdog aliases during the band search.
     - medium
     - Gray count of reference edges sampled on div_clk.
     - Not built yet (watchdog stub, pending).
   * - DR10
     - Unfiltered bias current noise alone gives 11 to 36 ps.
     - high
     - Mirror gate lines filtered below 5 kHz, shorted while bias_fast is
       high.
     - Filter in the bias schematic. The .noise estimate by source comes with
       the model (pending).
   * - DR11
     - A kit flop as phase detector offsets lock by 59 to 160 ps.
     - high
     - Symmetric arbiter latch, then a kit flop.
     - Retimer bench sweeps skew over 200 ps either side in 2 ps steps and
       prints offset_ps.
   * - DR12
     - No CI time for the loop bench and fault reruns.
     - medium
     - Short transistor run from an accurate preset. Faults only on short
       benches.
     - The loop log prints accepted and rejected time points and points per
       ring cycle.
   * - DR13
     - The output buffer's power line was below its load's CV²f.
     - low
     - Buffer line 4.0 mW, total 8.4 mW.
     - Loop bench prints outbuf_power_mw beside analog_power_mw.

2. Second review
----------------

A second reading of the plan worked five more cases by hand. Each held for
the plan as written. The table below gives their state in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - After lock at the edge of a band, supply or temperature drift needs
       more current than the DAC has left, the accumulator rails and the
       loop leaves lock inside the specified range.
     - high
     - When the tracked code nears an end of the DAC, the logic steps to the
       adjacent band and shifts the code by one Iunit (about 568 codes).
     - tb_band_step for steps both ways, and the logic bench cases
       drift_cold_band_step and drift_hot_in_band, which move the ring maps
       measured at tt from 1.80 V and 25 °C to 1.71 V at -40 and 125 °C
       after lock (doc/logic.rst, section 9).
   * - SR2
     - A ratio change scales the integral target and picks a band by mid
       code that cannot reach the new frequency when part of the ring's
       period does not scale with current.
     - high
     - When the accumulator rails, step one band in that direction and
       re-acquire, with cal_fail only at band 0 or 7.
     - Not built yet. The ratio-change logic and a 10 to 16 and back case on
       the measured ring curve are listed in signoff/pending.
   * - SR3
     - Timed step halving can leave acquisition about 8 codes off at the
       fast corner, which tracking takes 20 to 40 us to remove.
     - medium
     - Interpolate the starting code from the search counts, start with a
       smaller step, and halve only after lead changes sign.
     - Still open. The acquisition schedule is in the logic as planned.
       lock_us over ratios 10 to 16 and several starting phases needs the
       model with logic, listed in signoff/pending.
   * - SR4
     - The bias filters open before the band search switches the mirrors,
       and a few percent of error then drifts away over tens of us, after
       the loop has locked.
     - medium
     - The sequencer keeps bias_fast high until the band is chosen.
     - Fixed in the logic, and the reset test checks that bias_fast stays
       high through the band search. The transistor bench of bias
       power-up, band switching and filter release is listed in
       signoff/pending.
   * - SR5
     - The transistor lock row passes with the integral path reversed or
       dead, since a short run from an accurate preset barely moves the
       code.
     - high
     - A short transistor run for each direction, preset 8 codes off with a
       one-code step, that fails unless lead has the right sign and the
       code moves back.
     - The loop bench's transistor run starts 8 codes below the preset at
       tt and ff and 8 above it at ss, in a warm start with a one-code
       step, and lock_code_travel fails unless the code moves back. The
       logic tests fix the integrator's sign, and the lead-reversed patch
       missed lock_code_travel at tt (make loop-fault-lead).

3. Review of the first closed loop
----------------------------------

The first closed loop was read block by block, with its waveforms from one
whole CI run, and fifteen more findings were raised. The table below gives
each one with its fix in this design and the test or run that covers it.
Where a run still misses its row, the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR14
     - The lock row passed on 14 cycles started 80 ps from lock with no
       logic, still moving 4.6 ps a cycle; an open loop would pass it.
     - high
     - The lock figures come from a run with the logic in d_cosim that
       starts at least 300 ps and 8 codes from lock and runs until the mean
       error stops moving. The transistor run of the whole loop takes about
       45 ms a time point, so the specification's two-run form serves: the
       settling run gives lock_error_ps, start_error_ps and lock_drift_ps.
     - Loop bench at tt, ss and ff (lock, lock_start, lock_settled). The
       pump-disabled and lead-reversed patches are make targets
       (loop-fault-pump, loop-fault-lead). Both were run at tt and each
       missed lock rows.
   * - DR15
     - correction_ok passed on an open loop.
     - medium
     - The transistor run starts 8 codes from the interpolated preset in a
       warm start (CONTROL bit 3), whose acquisition steps one code a cycle,
       and 100 ps from lock on the side the code's error drives the phase
       to. It regresses the divided frequency on vp and the code, and
       measures the code's distance from the preset at its start and over
       its last ten cycles. The step of vp across each cycle's PFD pulses
       is fitted to the edge error, for the pump's sign and null. The code
       starts below the preset at tt and ff and above it at ss, so a whole
       run sees both directions.
     - Project rows lock_gain_sign, lock_pump_sign, lock_pump_null and
       lock_code_travel at every corner. With the pump disabled,
       lock_gain_sign was still met at tt, and lock_pump_sign or
       lock_pump_null was missed at tt, ss and ff (transistor bench).
   * - DR16
     - Icp·R was set from the hand oscillator gain, so fc sat near 0.76 MHz.
     - high
     - Filter resistor 34.5 kΩ and capacitor for a ripple pole near 9 MHz
       at tt, from Kp measured on the transconductor and ring.
     - Model bench prints Kp, fc, bandwidth_mhz and peaking_db at ratios
       10 and 16 and the lowest and highest code at every corner.
   * - DR17
     - The tracking step needed 30 µs to remove 12 codes, and the settling
       run calibrated its oscillator on an unsettled DAC.
     - high
     - Acquisition from the code interpolated from the search counts, at
       32 codes a cycle, moving to the midpoint of the last two turning
       points and halving on each change of lead. The tracking step is the
       model sweep's choice, shift 2. The settling run calibrates the
       fitted oscillator after the currents settle.
     - tb_acquire (within 100 cycles), model bench lock_us and its step
       sweep, loop bench settling run.
   * - DR18
     - vcm absorbed the pump's idle current difference.
     - medium
     - The idle currents go to their own node, held at vcm by a follower.
     - vcm bench at ss with ten mismatch samples (design-time
       configuration benches/design/blocks.toml).
   * - DR19
     - The PFD's reset path had no delay.
     - medium
     - A kit delay cell in the reset path.
     - Skew bench at every corner, rows pump_offset and pump_dead_zone.
   * - DR20
     - At ss the pump gave down charge while the reference led.
     - medium
     - The dnb pass gate resized, so DN's switch and steer no longer turn
       off together at its edges.
     - Skew bench prints the null at every corner. One of two mismatch
       samples at ss puts it beyond 20 ps (doc/failures.rst 4.31).
   * - DR21
     - Lock watched the code, not the phase.
     - high
     - Lock from runs of equal leads, no cal_fail, no lor and the code away
       from the DAC ends.
     - tb_lock, and the logic bench cases with lead stuck either way.
   * - DR22
     - The clock mux followed lock both ways.
     - high
     - sel_ring is set on the first lock and cleared only by reset.
     - tb_lock, tb_watchdog and the logic bench's ratio-change cases.
   * - DR23
     - No ratio was loaded after reset, and a second write could change
       the word under the divider.
     - high
     - The reset ratio is loaded in the start wait, each word is held 34
       cycles, and busy shows in status.
     - tb_ratio, logic bench writes 2 to 20 cycles apart. The divider's
       own power-up state is still open (divider-power-up in
       signoff/pending).
   * - DR24
     - The code readback tore.
     - medium
     - A shadow of the accumulator's integer part.
     - tb_readback and the logic bench readback case.
   * - DR25
     - Tests that could not fail on real bugs.
     - medium
     - Both clamps, negative lock cases, a co-simulation deck that drives
       every input bit with its own pattern, and planted-bug patches.
     - tests/test_logic_faults.py applies each patch under tests/faults
       to a copy and expects its bench to fail. The lead-reversed fault is
       a [[fault]] on logic_failures.
   * - DR26
     - Step figures and edge pairing misled at the ends of a record.
     - medium
     - Edges paired by cycle index, split by the reference edge, and late
       divider edges dropped.
     - tests/test_measure.py cases with a step on an edge and a record
       ending between edges.
   * - DR27
     - The reference placement used the tt buffer delay.
     - low
     - The settling run's probe pass reads the divider through the kit
       buffer at the corner and moves the reference edges. The transistor
       run stops when pump_en rises, reads the divider there and moves the
       later reference edges, so the edge that starts the pump and the
       compared one pass the same buffer.
     - Loop bench prints start_error_ps at every corner.
   * - DR28
     - The transistor loop ran at 40 ms a time point.
     - medium
     - KLU for every transient, xtrtol 7 under d_cosim, no device bypass.
     - The loop log prints the solver, points per ring cycle and seconds a
       point.

4. Third review
---------------

The third review read the leaf schematics, the analog top, the loop bench and
its models, the fitted model and noise estimate, and the logic and its bench,
and ran the ring and model benches at the crossings of the supply and
temperature ranges. The table below gives every finding with its fix in this
design, or the reason there is none yet, and the test or run that covers it.
A finding marked as not taken up yet has no fix in the design, and its row
says which pending entry stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR29
     - The top band would not survive extraction at ss -40 C, where the
       schematic ring reached only 907 MHz.
     - high
     - The ring is drawn (layout/ring.tcl) with short ring nets, one riser
       a stage and one return track. Its extraction runs at 0.92 of the
       schematic, and every bench that uses the ring simulates it.
     - drawn_top in signoff/ring.toml, on the extracted ring at every
       corner and both temperature ends.
   * - DR30
     - The peaking margin was smaller than the model's own uncertainty in
       the edge error and the oscillator gain.
     - high
     - Part taken up. The reset STEP is 1, and with the pump current of
       DR45 the peaking stays under 1.5 dB at the estimate's edge error at
       every corner and crossing. The combined margin point (edge error at
       0.7 of the estimate and Kp at 0.85 of the fit) is not yet a row, and
       the transistor run's Kp regression is not yet explained.
     - peaking and peaking_crossings on the model bench. The margin point
       has no row yet.
   * - DR31
     - The DAC's low segment could not settle in the 1 µs start wait.
     - high
     - Not taken up yet.
     - idac_start_lsb and idac-startup in signoff/pending.
   * - DR32
     - The settling run's lock error was mostly its fitted divider's slow
       edge into the PFD's kit flop.
     - medium
     - The fitted divider drives div_clk through the divider's clkbuf_4,
       loaded by eight kit flops and the divider's wire, as the real
       divider does (vcodiv_output in benches/loop_models.spice).
     - lock_error_ps of the settling run at every corner, printed beside
       the transistor run's lock_mean_transistor_ps.
   * - DR33
     - The preset was measured with the ring selected at the mux and used
       with the reference selected.
     - medium
     - The three preset segments hold the mux on the reference, as the
       transistor run does. A separate open-loop run at the preset selects
       the ring in its second segment, and the output buffer's power is
       read there once the mux has passed it.
     - lock_code_travel at every corner. The loop bench prints
       open_select_shift_mhz. tests/test_loop_edges.py reads the power of a
       selected segment after the switch.
   * - DR34
     - The ring ran 0.49 MHz fast once the mux selected it.
     - medium
     - Not taken up yet.
     - ring-select-kick in signoff/pending.
   * - DR35
     - The transconductor's tail was in triode at ss -40 C 1.71 V.
     - medium
     - The tail units M1 and M2 are W=6 L=2, still 64 to 1, which leaves
       M1 at 0.26 V of overdrive at the largest itrack. At 1.71 V and
       -40 C the tail still sits 20 to 40 mV short of saturation at ss,
       which needs a lower vcm or more headroom.
     - The gm bench and the model bench at ss -40 C 1.71 V, recorded in
       doc/failures.rst (4.36).
   * - DR36
     - Nothing acted on a loss of lock in tracking.
     - medium
     - Not taken up yet.
     - None yet.
   * - DR37
     - The warm start integrated while the proportional path pulled in.
     - low
     - Not taken up yet.
     - warm-start-excursion in signoff/pending.
   * - DR38
     - A ratio word written on the band search's last cycle was lost.
     - low
     - Not taken up yet.
     - None yet.
   * - DR39
     - Two phase decodes crossed into the divided clock's domain
       unregistered.
     - low
     - Not taken up yet.
     - None yet.
   * - DR40
     - The README's jitter table by source was typed in from an older run.
     - medium
     - benches/jitter_table.py writes the table from the cited run's noise
       estimates, and make plots runs it.
     - tests/test_jitter_table.py.
   * - DR41
     - The agreement model ran at half the logic's tracking step.
     - low
     - model/registers.py reads STEP_RESET and RATIO_RESET from the
       register block, and the fitted loop, the settling run's model and
       the model bench all take the step from it.
     - tests/test_registers.py. agree_settle and agree_peak at every corner.
   * - DR42
     - The kit's standard cells carry no junction areas.
     - medium
     - Not taken up yet.
     - None yet.
   * - DR43
     - The divider's 15 to 16 release at ss had no shown timing margin.
     - medium
     - Not taken up yet.
     - divider-ss-release in signoff/pending.
   * - DR44
     - The loop bench ran its independent runs one after another, and CI
       took 56 minutes.
     - medium
     - The loop bench is the package benches/loop. The settling run's
       calibration runs beside the preset, and the transistor run (then
       the output buffer's power) and the settling run go side by side
       after it. Both runs start from the operating point at the written
       band and code, held by the bench until the logic drives them, the
       decks keep only the vectors they write, and the settling run is 130
       cycles long in place of 200.
     - The bench wall times that CI prints (benches/run_times.py). The
       loop bench prints start_period_pct and fails if the held band or
       code moves before the pump starts.
   * - DR45
     - The loop gain spread 1.7 times across the crossings, and ff 125 C
       1.71 V missed the bandwidth and jitter limits.
     - high
     - The pump reference sums the bias block's PTAT and VGS currents
       (MCP2 and MCV2) so that Icp times the filter resistor, both on
       res_high_po, stays within 1.5% over temperature and 6% over process
       and supply, near 1.18 V at tt. The reset STEP is 1. The ring's
       control mirrors M14, M15 and M39 are a third of their width and the
       DAC diode M11 and its copy M13 a quarter, which cut the control
       current's noise at ff 125 C.
     - bandwidth_crossings, peaking_crossings and jitter_crossings on the
       model bench. The skew bench and the model bench's pump currents at
       the crossings, recorded in doc/failures.rst (section 9).
   * - DR46
     - The ring bench and the noise estimate's band sweep stopped at ss
       -40 C, where their fixed windows ended before the slowest band
       gave its edges.
     - medium
     - Each ring point's window is sized from a short probe run
       (benches/ring_period.inc, model/blocks.py and
       model/noise_decks.py), and a point that still fails leaves out
       only the figures that rest on it.
     - The crossing rows of the ring and model benches at every point.
       tests/test_ring_period.py, tests/test_ring_window.py and
       tests/test_ring_bench.py.
   * - DR47
     - The loop bench ran at ratio 16 only, and at ff its settling
       calibration stopped at band 0.
     - low
     - ENKFAB_RATIO sets the loop bench's ratio, written through the
       register bus when it is not the reset ratio. The decks with the
       fitted ring start their operating point from gmin stepping, whose
       direct solve had overflowed a kit resistor at ff.
     - make loop-ratio10 at ss and ff, recorded in doc/failures.rst.
   * - DR48
     - The noise estimate's pump-pulse deck stopped on a power-up pulse of
       the PFD with passives against transistors.
     - low
     - Each pulse is read only from 1 ns before the aligned edges. The
       same run then stopped on the impulse-sensitivity kicks, which now
       step through the ring's cycle by the golden ratio.
     - tests/test_pump_duty.py and tests/test_noise.py, and make
       model-passives run once, recorded in doc/failures.rst (2.13 and
       2.14).

5. Fourth review
----------------

The fourth review read the drawn ring, its extraction and its benches, the
loop bench in parts and the list of unmet figures. The table below gives
each finding with its fix in this design and the test or run that covers
it. DR54, DR55 and DR56 are not taken up yet, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR49
     - The range rows were measured on an ideal 10 µA unit and an ideal
       18 µA DAC. On the bias and DAC cells the drawn ring's top at ss
       -40 C 1.71 V was 781.5 MHz, under 800 MHz.
     - high
     - The ring bench, the drawn ring's bench and the noise estimate's
       band sweep feed the ring from the bias and idac cells with the DAC
       code on its bits. The ring was sized again on them (doc/failures.rst
       section 8) and drawn again.
     - range_bottom, range_top, band_overlap and their crossing rows, and
       drawn_top, all on the extracted ring fed by the bias and DAC cells.
       The divider bench runs 10% above the highest top that the drawn
       ring's bench gives.
   * - DR50
     - The switches' gates were 7 µm poly fingers contacted at one end,
       whose resistance no capacitance extraction sees.
     - medium
     - Every finger at L = 0.15 is at most 2 µm wide, and layout/ring.tcl
       stops on a wider one. make extracted-rc extracts the ring with wire
       resistance as well, outside CI.
     - drawn_top at ss -40 C on the capacitance extraction, and the
       recorded RC run against it (README section 2.6).
   * - DR51
     - The schematic gave each device one finger, so its junctions
       over-stated the drain capacitance and hid the wiring.
     - medium
     - xschem/ring.sch carries the drawn width, finger count and
       multiplier of every device, and the layout draws them from its
       netlist.
     - LVS with the same finger counts in signoff/ring.toml. make
       ring-ratio prints the extracted-to-schematic ratio of the top.
   * - DR52
     - make loop-full and make jitter simulated the bare schematic ring.
     - medium
     - Both configurations take the ring's layout and merged extraction,
       as the sign-off configuration does.
     - The cells.spice of each run holds the extracted ring.
   * - DR53
     - The layout script carried a track router and offsets typed in from
       one generator version.
     - low
     - layout/ring.tcl places the kit generators, reads every position back
       from the generated cells and writes the wiring net by net, with no
       router.
     - DRC and LVS in signoff/ring.toml, and the planted layout fault.
   * - DR54
     - The settling time could be read on the record's last sample, over
       windows that differ between run and model.
     - high
     - Not taken up yet.
     - None yet.
   * - DR55
     - The code-travel row passed a code that ramps and never turns.
     - medium
     - Not taken up yet.
     - None yet.
   * - DR56
     - The closed-loop oscillator gain was regressed on vp rather than
       vp - vcm.
     - medium
     - Not taken up yet.
     - None yet.
   * - DR57
     - The crossing rows were printed at five points and judged at none.
     - low
     - The windows of DR46 give every point a figure, and each crossing
       row still in signoff/pending gives its figure at every point, its
       cause and its attempts.
     - The crossing rows at all six points in every sign-off run, and the
       README's table of crossing points.
