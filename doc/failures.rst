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

1.12 Lock falls at a band step on drift
    In the logic bench, a 7% downward drift of the tuning map after lock at
    800 MHz moves the loop from band 4 to band 5 as intended, but lock falls
    for 144 reference cycles, while the ring period stays within 0.23% of
    its locked value. The band step did not restart the lock window. The
    ring is not proportional to its current, so the shifted code of band 5
    lay 13 to 15 codes above its lock code, and the 16-LSB tracking step of
    the case held lead for more than the 80-cycle loss run while removing
    it. A band step in tracking is now followed by an acquisition from one
    code a cycle, and lock is held through it, with the loss run, cal_fail
    and lor still in force. The case passes with lock never low, and a unit
    case with lead stuck after a band step loses lock within 84 cycles.

1.13 No relock after a change from 10 to 16
    In the logic bench, the change from 500 to 800 MHz is retargeted to band
    3 near code 953, and on entering tracking the loop moves to band 4 at
    code 397 by one Iunit of 569 codes. On the ring fitted at tt the lock
    code there is 384, so tracking starts 13 codes off and the edge error
    falls from 525 ps by only 17 ps a microsecond. Lock is still low 30 us
    after the write. A band move that shifts the code by one Iunit needs an
    acquisition after it, because the ring is not proportional to its
    current. Such a band move now starts a second acquisition from one code
    a cycle in the new band, once an acquisition, so the band cannot
    alternate. The case relocks 5.46 us after the change to 16 and 3.82 us
    after the change back.

1.14 Acquisition took twice its budget on the plant
    With the step halving on changes of lead from 16 codes a cycle, the
    cold starts on the plant took about 290 cycles of acquisition against
    the 192 budgeted, and 14.31 us to lock in the worst case. Each halving
    waits about half a period of the bang-bang limit cycle, 20 to 25
    cycles, which the proportional path sets. The first edge pair after
    pump_en can also be a whole reference period apart, and while that
    phase is pulled in the code ran up to 250 codes from its start. Smaller
    start steps gave 12.64 us at best and left the preset start above 160
    cycles. Each halving now also moves the accumulator to the
    midpoint of its last two turning points, from a start of 32 codes a
    cycle, and acquisition ends at an eighth of a code. The worst lock is
    10.58 us, and the preset start takes 79 and 86 cycles.

1.15 Midpoints taken on dither
    With 1 cycle or none ignored after a halving, the next change of lead
    came from the dither of the centred code, and a midpoint taken there
    undid the last one. Lock came 9 to 35 us after release from a 1024-LSB
    start, and one case took 42 us from a 512-LSB start. Five cycles are now
    ignored after each halving.

1.16 Band step in tracking ended its acquisition at once
    With acquisition ending four halvings above the STEP register, the
    drift case's STEP of 4 ended the acquisition after a band step on the
    first change of lead, before the code error was removed, and lock fell
    for 144 cycles again. Acquisition now ends only on a midpoint, after two
    turning points at least.

1.17 Unit benches failed at the STEP reset of 2
    tb_saturation and tb_watchdog held known answers for a 2 LSB tracking
    step, and the port deck of the co-simulation read STEP back as 1. With
    the reset STEP at 2 (4 LSB), tb_saturation writes STEP to 1 before each
    manual start so that its known answers still hold, tb_watchdog expects a
    resume of 4 LSB, and the port deck expects 2.

1.18 Lock after 17 to 18.6 us when acquisition moved the band
    On the saved plant cases of the redesigned ring, band b + 1 at code 227
    runs at the frequency of band b near code 770, not 796. A target there
    is found in band b + 1 below code 228, and the end of acquisition moves
    it to band b at 569 codes up, 25 codes above its lock code (band 1 at
    about 775 for 750 at tt, ratio 12). The lead dither of the centred code
    gave a change of lead on the cycle after the move, which was taken as the
    first turning point. The next midpoint then fell 12 codes high, the
    acquisition ended 5 codes above the lock code, and tracking needed 5 to
    7 us to remove the rest. Changes of lead are now ignored for five cycles
    after this move, as after a halving, and the worst lock on the saved
    cases fell to 9.64 us at tt, 9.66 us at ss and 10.08 us at ff.

1.19 Lock fell at a band step on drift with the wait after the move
    The same five-cycle wait, applied also to the acquisition after a band
    step in tracking, let lock fall for 55 cycles in the drift case of the
    logic bench (STEP 4, band 4 to 5). The wait is kept only for the move at
    the end of acquisition.

1.20 Warm start halved on its first cycle
    In tb_warm the first acquisition cycle compared lead with the lead taken
    in the settle cycle, while the code was still at rest. A preset whose
    first decision differed from that lead was marked as a turning point,
    and the step fell to half a code after one step. The warm start now
    ignores lead on its first cycle.

1.21 Warm start excursion of 13.9 codes
    In the logic bench case warm_start_16 the preset is 8.2 codes below the
    lock code and the reference 300 ps behind the divider. Lead stayed low
    for the first 6 cycles while that phase was pulled in, so the code fell
    6 codes before it turned, and the largest excursion from the settled code
    was 13.9 codes against the case's 10. The travel comes from the start
    phase and not from the step, since a one-code step with two cycles from
    lead to the DAC moves at least 3 codes before it can turn. It is not
    fixed. The logic bench prints the case as a listed miss, which does not
    count among its failures, and signoff/pending holds it.

1.22 Lock falls at each 30 mV supply step
    In the drift cases on the measured maps, each 30 mV step of the supply
    moves the lock code by about 25 codes at ratio 16. Lead then stays on
    one side for about 400 cycles at a STEP of 4 while tracking moves the
    code, which is longer than the 80-cycle loss run, so lock falls for up
    to 7.72 us at each step. At the reset STEP of 2 it fell for up to
    32.98 us in a run of the supply steps alone. No change was made to the
    logic. The cases accept a loss of lock that ends within 15 us and print
    each one.

1.23 Reset ratio lost by a divider powered up at 31
    The divider has no reset. With its reload bits at 31 and its three
    synchroniser flops at 1, it sees no change when ratio_load rises for the
    reset word before its first edge (5.12), and it divides by 31 until the
    first RATIO write. The loop bench avoided it with a reset of 80 fast
    cycles. The logic now toggles the reset word a second time once the edge
    counter has counted div_clk, unless a word has been toggled since, and
    the repeat restarts a band search in progress. tb_power_up and the logic
    bench case power_up_31_sync_high start a divider model in that state,
    with the ring starting after the first toggle, and both failed on the
    logic before the change. In the case the search then ended at band 7
    with cal_fail. The divider_power_up bench runs the same start on the
    divider's schematic with the logic in d_cosim, the first toggle 78 ns
    before the input starts. It divided by 31 and then by 16, with no other
    period, at tt, ss and ff. The same deck at tt with the logic before the
    change divided by 31 to the end of the run, and a copy of the deck with
    the input started before release took 16 in reset and divided by 16
    through both toggles. In the loop bench at tt (signoff sim, schematic)
    the repeat came 252 ns into the transistor run, 100 ns after the pump
    started, and every divided edge lay within 1.2 ps of a run with the
    logic before the change. The settling run's figures moved
    (drift 0.08 to 5.26 ps, peak frequency 6.67 to 6.24 MHz) although its
    fitted divider does not read ratio_load, so that change is taken to be
    numerical. The loop bench cannot shorten its reset on this account,
    because its logic clock runs at 1 ns through the start wait and the
    repeat would come after the pump starts.

1.24 lor reached the status word and its own pin straight from div_clk
    The first stock-flow run of the logic (flow/config.mk, slow and fast
    corners, 5% derate) ended at -1.31 ns setup with two violations, from
    the watchdog's lor flop (falling edge of div_clk) to reg_rdata[1]:
    enkfab_regs put lor straight into the status word. A second run with
    only the status bit synchronised left the lor pin itself at -0.33 ns at
    slow: 1.63 ns of clock, clock-to-Q and output buffer against the 1.3 ns
    that the 5.3 ns crossing bound leaves after the pin's 4 ns output delay
    on ref_clk.

    Cause: the readback and the pin are read on the reference's side, but
    nothing of that side lay between them and a div_clk flop. A plain
    two-flop synchroniser on ref_clk would not serve, because lor rises only
    while reference edges are missing, so it would never show a loss of
    reference (the co-simulation port test reads lor = 1 in status with the
    reference stopped).

    Fix: in enkfab_logic the watchdog's flag (now lor_flag) sets two
    reference flops at once, as it sets the freeze, and their release takes
    two reference edges; lor, the pin, is the second of them gated by the
    reference-domain reset, and the status word reads that lor. The gate
    keeps lor low from the start of reset, before the flops have seen an
    edge, because read_slang takes no second asynchronous load (1.5). lor
    now falls two reference edges after the flag, as the freeze is
    released. The logic tests (58) passed, and every case of the logic bench
    printed the same figure as before the change (lor_in_lock: lor after 4
    edges, drift 1.522 %). Routed again, setup slack is 0.71 ns (slow) and
    the lor pin has 12.25 ns.

1.25 Four met3 violations at the die's right edge
    The routed logic kept 4 DRC violations (two NS Metal, two Metal
    Spacing) between the met3 pins lead and sel_ring and VDD on met3. The
    grid puts a met4 stripe on the core's right edge, whose via stack to
    met1 leaves met3 pads 0.12 um from pins at the die's edge with the
    default 1 um core margin. CORE_MARGIN = 4 in flow/config.mk cleared
    them (0 violations, 0 antenna violations, no unrouted net).

1.26 Gate-level outputs unknown at the bench's first reference edge
    The logic bench's cold_start_16 on the routed netlist with the kit's
    functional models and UNIT_DELAY of 0.1 ns locked but failed on unknown
    outputs. The bench asserts reset 1 ps before its first reference edge
    and reads the outputs at that edge, and two flop delays (the reset
    synchroniser, then the flops it resets) took 0.2 ns. With no delay at
    all the flops race the clock tree's zero-delay buffers. The flow bench
    now copies the models with their precision at 1 fs and gives flops and
    latches 100 fs (UNIT_DELAY #0.0001), and the case passes on gates.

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

2.3 Proportional path held lock with the integrator reversed
   A plant test with a stand-in integrator placed the lock code 15 codes
   below the top of the DAC. With the lead sense reversed the code railed
   within the 1.5% reach of the proportional path, and the loop still
   locked. The test now locks at a mid-range code, where the reversed sense
   runs away.

2.4 Model bench took ten minutes a corner
   The first block decks held the whole analog top and swept the
   transconductor with DC sweeps. Each DC point of the top needed about 250
   Newton iterations and gmin stepping, so seven transfer curves took seven
   minutes. The curves are now slow current ramps in a transient with the
   ring left at its DC point, and the decks leave out the divider, mux and
   output buffer, which the measured blocks do not see. One corner takes
   about two minutes.

2.5 Code steps inside one ring run settled too slowly
   Stepping the band and DAC lines between segments of one transient left
   the mirrors of the ring and transconductor settling for about 10 ns per
   step. Each ring setting now has its own run from the DC point.

2.6 Unconnected reference input forced gmin stepping
   A measurement deck that left ``ref_in`` floating gave a singular matrix
   at every operating point. Every input of the measurement top is driven.
   A singular matrix met inside gmin stepping is not itself a failure: at
   ff the kit's res_xhigh_po model gives one on an inner node and the
   stepping then completes. The bench fails on errors, aborted analyses and
   missing or garbled results.

2.7 Kit resistor overflow at the fast corner
   At ff (-40 C) the operating points of the transconductor runs went through
   gmin stepping, and some iterations overflowed the behavioural body source
   of the bias block's res_xhigh_po resistors ("out of range for ^"). The
   stepping completed and the runs wrote their data. The ramp now starts
   from zero current, and the bench lets through that one message from a
   resistor body source while every analysis must still write its results.

2.8 Every frozen point of the ring gave the same noise
   The sixteen .noise runs of the ring stage, one for each frozen point of
   the cycle, all returned the first run's spectrum. ``setplot noise1``
   always selects the first run, and plot numbers are shared by every
   analysis in a deck. Each run now writes the plot that it leaves current
   and then steps back one plot for its spectrum, and the reader checks
   the plot name of every file.

2.9 Integrated device noise added as if it were power
   ngspice gives each device's integrated output noise as an rms value,
   and the first reader took the white part of a run as the rms total less
   the rms flicker. The values are now squared before they are added, and
   the groups of a run must add up to its total within 1%.

2.10 Impulse sensitivity fit left 0.15 ps of residual
   The kick placed at the ring node's own crossing starts 5 ps before the
   edge it was timed against, so the fit counted that edge as unkicked.
   Edges are now split at the start of each kick, and the residual at tt
   fell to 0.016 ps.

2.11 Ring runs of the drift maps found no deck
   ngspice runs in the run folder, and the first drift generator gave that
   folder relative to the project root, so ngspice was handed a deck path
   that did not exist from there. The run folder is now made absolute.

2.12 The datasheet's crossing table showed a point's last value
   The first table of crossing points in the datasheet generator kept the
   last of several values at one point, so a row that the model bench
   prints once for each ratio showed 3.69 MHz of bandwidth at ff, 125 C,
   where the worst ratio gives 4.78 MHz. Each point now shows the value
   with the least margin, as the results table does for the whole row,
   and a test gives the two values in both orders.

2.13 Pump pulse read stopped on a power-up pulse
   With ss transistors and low resistors and capacitors (1.71 V, 125 °C),
   the PFD's kit flops in the noise estimate's pump-pulse deck powered up
   set. UP and DN each showed a 0.6 ns reset pulse at 0.2 ns, before the
   one at the aligned edges, and the model bench stopped with "the pump
   pulse is not one clean pulse", since the reader counted the crossings of
   the whole record. Each pulse is now read only from 1 ns before the
   aligned edges at 4 ns. A pulse that is already high there, is missing,
   is doubled inside that window or does not end still stops the bench.

   The deck was run at that corner with both flops started set. UP fell at
   0.18 ns and again at 5.20 ns, which the first reader refused, and the
   window read gave 583 ps on UP and 573 ps on DN, against 586 and 576 ps in
   the same corner's model bench run. That run and the one at ff with high
   passives (``make model-passives``) each gave one clean pulse, 581 and
   291 ps on average, on the design before section 9.

   ``make model-passives`` on the design of section 9, with the kicks of
   2.14, ran at both corners. With ss transistors and low passives (R 30.2 kOhm, Icp
   38.8 uA) the bandwidth was 1.47 to 2.31 MHz, the peaking at most
   1.45 dB, the jitter estimate 7.38 ps and the lock time 11.39 us. With ff
   transistors and high passives (R 39.5 kOhm, Icp 30.4 uA) they were 2.98
   to 3.29 MHz, at most 0.70 dB, 7.37 ps and 10.37 us. Both are model
   figures on the extracted ring, and every figure lies within the limits
   of the specification's rows, which this configuration does not judge.

2.14 Impulse-sensitivity kicks bunched at one phase
   The noise estimate kicks the ring's first node 32 times, four cycles
   and 1/32 of a cycle apart, from the period that the band sweep
   predicts. With ss transistors and low resistors and capacitors the ring
   in the kick deck ran at 1,249.9 ps, about 0.8% slower than predicted,
   and four cycles plus 1/32 of the predicted period came to almost
   exactly four of its own. Every kick fell at one phase, and the model
   bench stopped with "the impulse sensitivity needs four or more kicks
   spread over the cycle". The kicks now step through the cycle by the
   golden ratio, five whole cycles apart, which keeps them spread for
   period errors of several percent (tests/test_noise.py).

3. Benches
----------

3.1 Behavioural divider failed to parse
   XSPICE bridges take vector ports in brackets even for one bit. The design
   stand-in was corrected.

3.2 First ratio write lost after reset
   The cocotb harness wrote the ratio on the first reference cycle after
   reset release, while the reset synchroniser still held the registers for
   two more edges. Writes now start four cycles after release.

3.3 Second run in one cocotb test stopped
   A run that started inside a test drove reset while cocotb was still in
   the read-only phase of the previous run's last sample. The harness now
   waits 1 ps before driving any pin.

3.4 Readback case could not fail
   The case compared each read with DAC codes from one cycle before the low
   byte was addressed, but the shadow holds the accumulator's integer part
   from the edge before that, and the DAC code can sit one above it, so a
   correct shadow read as torn. With the lock code at 511.5 the integer part
   never crossed 511 and 512, so a missing shadow passed as well. The window
   now starts two cycles earlier and allows one code above, and the
   reference now puts the lock code at 512. A copy with the shadow removed
   reads 9 torn of 100.

3.5 Band-0 case slowed by its own reference
   The first version lowered the reference to 36.6 MHz to put band 0's mid
   code 19% above the target, which stretched the 562-cycle lock budget past
   15 us. The tuning map is now scaled instead, and the reference stays at
   50 MHz.

3.6 Transconductor bench lost its search values between runs
   Vectors made with ``let`` after a transient belong to that run's plot, so
   ``destroy all`` removed the code search's values and the next line failed.
   Every value kept across runs is now made before the first run.

3.7 Skew bench stopped on one divider edge at ss
   The time step collapsed to 2.5e-23 s on the divider edge whose source
   skew was exactly +30 ps, in four runs at ss and one at tt, with a PWL or
   a PULSE divider, with trap or Gear, and also when that skew came on the
   third cycle of a fresh run. The cause was not found. The sweep grid now
   sits 0.7 ps off the round skews and runs in two parts.

3.8 Ring ripple in the charge per cycle
   The ring ripples vcm at its own frequency, and the vp hold follows vcm,
   so a plain 20 ns integral of the hold current scattered by about 0.2 fC,
   one 5 ps step of the sweep. The running charge is now averaged over 5 ns,
   four ring periods, at each end of the cycle.

3.9 DAC step figures split a ramp at ff
   The idac_start post took the code step from 544 to 512 at ff for two
   steps, because one sample of the 50 ps ramp landed on 528, a whole value,
   and it then stopped on a dwell of zero length. A code value now counts
   only where it is held for 1 ns.

3.10 Ring start bench took 16 minutes at tt
   With a 25 ps step limit the 3.5 us transient of the bias, DAC and
   running ring took 16 minutes at tt beside one other run. Only 10 ns
   means of the band current are read, so the limit was dropped and the
   run ends 2.5 us after enable, which brought it to about 7 minutes with
   another run beside it. Its settling figure at tt stayed at 0.88 us.

3.11 Divider bench misread the 15 to 16 change at ss with a longer step
   With KLU, a step bound of tin/20 in place of tin/50 and a sine clock in
   place of the PULSE, every ratio and change read as before at tt with a
   third of the time points. At ss the first period after every 15 to 16
   load lasted 17 input cycles, which fails ratio_switch_high. Short runs
   of one change at ss gave 17 cycles at tin/20 and 16 at tin/100 with the
   PULSE clock, and with the sine clock 2 and then 15 cycles at tin/30 and
   16 at tin/50. That period therefore turns on the few picoseconds by
   which a longer step moves the edges. The cause inside the divider was
   not traced. The bench keeps the PULSE clock and tin/50, and the margin
   stands in signoff/pending (divider-ss-release).

3.12 Bias release bench took 7 minutes at tt
   The first bench ran the logic's whole sequence, 6.76 us from the
   enable, with a 100 ps print step and the band and code lines through
   kit buffers, and took 416 s at tt. The print step also capped the time
   step at 100 ps; with a 1 ns print step the ring's edges set the step,
   and the 10 ns means agreed within 0.01%. Driving the band and code lines
   from sources, whose loads are only the band switches and the DAC's
   switch gates, and ending the run 0.6 us after the release brought it to
   317 s. Shortening each search step from 72 to 24 cycles brought it to
   160 s with the same start and switch figures, but after the release
   the band current came out 0.2% lower and flat, where with the product's
   72 cycles it kept rising 0.10% a microsecond (the DAC's output 0.84% a
   microsecond), so the bench keeps the product's timing. On the final
   search path it takes 271, 219 and 627 s at tt, ss and ff; ff at -40 C
   takes 60% more time points and 40% more time a point than tt (1.6 us
   trial runs).

3.13 Bias release post found no band switch
   The post first looked for band and code changes as steps of half a
   unit between samples of the ideal band and code values. Their 50 ps
   ramps were sampled at several points, so a band change from 4 to 6
   moved by less than half a unit between any two, and the post read the
   three switches as one 4.4 us segment. Changes are now found on the
   rounded value, and those within 2 ns are one event.

3.14 Bias release bench first ran a search that ratio 16 does not make
   The first bench took its band path from the committed plant case
   tests/cases/plant_tt.json, made before the ring was drawn, in which
   800 MHz lies in band 4 (4, 6, 5, 4). In the model bench's lock run on
   the extracted ring at tt, ratios 14 to 16 end in band 3 (4, 2, 3 with no
   switch at the last step) and 12 and 13 in band 2. The bench now runs
   the search that ends in band 2 (4, 2, 3, 2), which switches at every
   step, with two band bits at once at the first; failure note 3.12's times
   are from the first path, to band 4 at code 703.

3.15 Bias release bench gave no figure in CI
   A cut of the deck's opening comment took the .param lines of the
   sequence with it (tref, t_enable, the search's edge counts, bands and
   codes), and every corner's run stopped on undefined parameters in the CI
   run that followed, with the unit tests passing. The lines were restored
   from the deck of the last run by hand, and the bench at tt gave the same
   figures as before (0.58 us, 10 ns, 80 to 100 ns, 20 ns, 0.0786 %).

3.16 Ring bench on the bias and DAC cells voided its first run
   The first run at ff 125 C 1.71 V measured all 40 points and then
   stopped on "no such function as sum" in the summary that counts the
   failed points, so signoff took the whole run as void and printed no
   figure. ngspice's control language has no sum of a vector. The count
   is now taken in a loop over the points' flags, and the same run gave
   382.1 to 1,579.9 MHz with 5.59 % overlap (extracted ring).

3.17 Ring bench windows ended before the slowest points
   At ss -40 C 1.71 V every point of the ring bench on the bias and DAC
   cells runs below 800 MHz (195.7 MHz at band 0, code 0, extracted
   ring), so a fixed 55 ns window of 14 rising edges cannot serve every
   corner. Each point now runs a 20 ns probe, longer by four times at most
   twice while it shows fewer than four rising edges, and then a run that
   ends two periods after the fourteenth edge expected from the probe,
   left out where the probe already reaches that far. At ss -40 C all 40
   points then gave a figure, with 80 transients in 344 s, and at ff 125 C
   1.71 V 49 transients in 171 s.

3.18 The wider ring left its DC point during the transfer ramp at ss -40 C
   The model bench measures the transconductor's transfer with the ring
   left at its DC point. With the resized ring the run at ss, -40 C,
   1.71 V stopped on "the ring started during the transfer ramp", since
   the stages' higher gain no longer kept ngspice at the unstable point
   for the whole ramp. A 10 ohm hold from the first stage's output to
   ground in that run keeps the ring stopped. The mirrors that set iprop
   carry the same currents, and the bench then ran to its end there.

3.19 The divider miscounts at ss above 1.4 GHz
   With its input at 2.04 GHz, 10% above the drawn ring's highest top on
   the bias and DAC cells, the divider bench at ss miscounted every ratio
   and missed 8 of its 11 changes, and at tt every 15 to 16 change gave
   one period of 17 cycles; ff met every row. At ss, 1.6, 1.74 and
   1.86 GHz gave one period of 14 at every 16 to 15 change and one of 17
   at every 15 to 16 change, while 1.4 GHz met every row. The ring's own
   top at ss is 1,098 MHz. The cause is not traced, and the four divider
   rows stand in signoff/pending.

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

4.18 Control-current noise far over its jitter budget
   The noise estimate gives 26 to 28 ps rms from the control current at
   800 MHz at every corner, against a budget of 6 ps. Almost all of it
   comes from the ring's own mirrors, which sit after the filtered bias
   lines: the band mirror's diode XM1 at 10 uA, whose thermal noise is
   copied seven times into band 4 (15 ps at tt), the flicker noise of the
   small summing-node mirrors XM16 and XM17 below about 300 kHz (10 ps
   each), the bias block's Iunit output device XMOI (9 ps) and the sum mirrors XM11, XM13 and
   XM18 (6 ps each). The band legs now pull straight from the control
   mirror's diode XM14, so XM9 and XM10 are gone, and the sum diode XM11
   carries the DAC current alone. The band reference XM1 to XM5 has 0.33 V
   of res_high_po source degeneration, and its diode node carries 3.6 pF,
   which filters XMOI and the reference above about 1 MHz. The control
   diodes XM16 to XM18 have L=2 and ten to 24 times the gate area of the
   starving devices, and the PMOS gate line runs at twice the current.
   The estimate fell to 16.1, 15.6 and 17.8 ps at tt, ss and ff, with
   12.5 to 14.5 ps from the control current. What is left is mostly
   thermal noise of the control diodes at about 70 uA and of XMOI at
   10 uA, and the jitter row stays pending.

4.19 Kit resistor ignored its multiplier
   The band legs' source resistors were first drawn as one
   res_high_po_0p69 each, with mult set to the leg's unit count. The kit's
   resistor uses mult only in its matching term and ignores m, so every
   leg had a single unit resistor, and the highest band ran at 617 MHz
   instead of about 1.1 GHz at tt. Each leg now has one unit resistor for
   each unit of its transistor.

4.20 Larger starving devices held the ring at rest
   Starving devices of L=1 W=3, four times the gate area at the same W/L,
   with their diodes to match, left the ring at its DC point at band 0 in
   the estimate's band sweep at tt. The same devices at L=1 and the
   original W did oscillate, so the larger drain junctions on the stages'
   inner nodes are the likely cause. The starving devices stay at L=0.5,
   and only the control diodes were enlarged, at a W that holds their
   gate voltage within 15 mV of the starving devices'.

4.21 Longer starving devices tripled the impulse sensitivity
   Starving devices of L=1 at the original W (higher overdrive, same drain
   load) made the ring 20 to 30% faster for the same current, so 800 MHz
   was reached at less current. The impulse sensitivity rose from 0.020 to
   0.064 rad/fC, and the ring stages gave 20.0 ps instead of 9.3 ps at tt.
   Source resistors of about 0.1 V under the starving devices did the
   same on a smaller scale (0.032 rad/fC, 16.5 ps in all against 16.1 ps).
   Both were dropped.

4.22 Wider control diodes slowed band 0 past the benches' windows
   Control diodes of W=4.4 and W=28, which run the stages slightly slower
   for the same current, moved the ff operating point from band 2 at code
   541 to band 4 at code 283 and the ff estimate from 17.8 to 16.0 ps. At
   band 0 and code 0, however, the ring bench at tt saw fewer than 14
   rising edges in its 55 ns run, and the estimate's band sweep at ss
   fewer than 15 in 50 ns, so both failed. The diodes went back to W=3.6
   and W=24.

4.23 Degenerated control mirror narrowed the band overlap
   A 2 kOhm res_high_po_5p73 under each of XM14, XM15 and XM39 lowered
   their share of the tt estimate from 4.0 to about 3.0 ps each and the
   total from 16.1 to 15.8 ps. Their drop of up to 0.24 V at the top of
   the range lowers the node where the band legs have their drains, and
   at ss the smallest overlap fell from 6.0 to 5.3% and the top of the
   range from 1096 to 1038 MHz. The resistors were left out.

4.24 Loop gain set from the hand oscillator gain
   The filter was sized for 166 MHz/V, but the transconductor and ring give
   99.8 MHz/V at 800 MHz and tt on the gm bench with the bias block and
   DAC, so the crossover sat near 0.76 MHz. Rfilter went from 20 to
   34.5 kOhm (L=33.7) for Icp·R = 1.3 V, and Cfilter from 0.9 to 0.57 pF to
   keep the ripple pole at 8 MHz. The figures per corner are in
   doc/proportional_path.rst.

4.25 vcm moved with the pump's idle currents
   The steering devices sent the idle UP current into vcm and drew the idle
   DN current from it, and vcm is a divider of about 24 kOhm, so a few
   microamperes of difference moved it by tens of millivolts. The idle
   currents and the gate-load dummies now go to a node of their own, held at
   vcm by a five-transistor follower with a 20 uA tail and 0.5 pF.

4.26 Pump sources moved out of the failing model bin
   The two pump PMOS sources (Mpref_source and Mup_source, see 4.7) were
   redrawn with 2 um fingers (W=8 nf=4 and W=30 nf=15, L=1). A plain
   ngspice run of the kit's binned models, without ng_nomodcheck, passes
   both at tt, ss and ff, and at tt with ngbehavior=hsa as well. The old W=6
   nf=4 device still fails the same check. The mirror ratio stays 15 to 4.

4.27 A stopped ring could hold the clock mux
   The four enable flops had their resets tied off, so an enable that came
   up set while the ring was stopped held the output. The ring-side flops
   are cleared and the reference-side flops (now dfbbn_1) are set by the
   new rst_n port, so reset selects the reference.

4.28 DN switch and steer both off at each edge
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

4.29 PFD reset path had no delay
   UP and DN were 177 and 197 ps wide at ff with the a21oi alone. A
   dlygate4sd1_1 in the reset path makes them 277 and 285 ps at ff and
   565 and 579 ps at ss. The skew bench shows no flat step at zero skew at
   any corner.

4.30 DAC far from its code at the end of the start wait
   The idac bench now enables the bias at 20 ns with its filters shorted
   and opens them 1 us later, at code 511. At tt the output is 41 LSB short
   of its DC value at the end of the wait and still 31 LSB short at 2.5 us.
   That shortfall equals the low five bits, whose sub-reference gate line
   (MPSD and 31 cell gates of W=0.5 L=20) is charged by 67.5 nA. Code 496,
   with the low bits off, had hidden it (4.17). Not fixed yet, listed in
   signoff/pending.

4.31 Pump null beyond 20 ps under mismatch at ss
   On two mismatch samples at ss the skew bench put the null at -20.8 and
   -14.0 ps, against -1.5 ps without mismatch. Both samples have the UP
   current 3 to 5% above DN over 0.58 ns pulses and the idle follower 11 to
   13 mV above vcm, which makes the cascode drains give charge to vp at
   every switch change. Not fixed yet. The nominal rows hold, and the
   figures are kept in doc/proportional_path.rst.

4.32 DAC lines too slow for the start wait
   The idac_start bench enables the bias with its filters shorted, opens
   them 1 us later and compares the DAC current then with its settled
   value, 1 ns before the release. The DAC is 52.0, 106.6 and 34.2 LSB
   short at tt, ss and ff, worst at code 1023. About 31 LSB of that is the
   low five bits at every corner. Their gate line vps carries MPSD and the
   31 cell gates, all W=0.5 L=20 units at 17 nA, and is charged by the 67.5
   nA of MNSC. In a run of the idac bench's start-up deck with the line
   printed, vps was still at 1.70 V at the end of the wait at tt, against
   1.18 V settled. Near its settled level the line's time constant, from
   the diode's transconductance and the line's gate area, is about 2 us.
   One such unit run alone as a diode, loading only its own gate, came
   within 3% of its current 1 us after its current started, and a line that
   also carries the cells can only be slower. The current reaches the line
   only after vpm and vns have started, so more diode units at the same
   current density or a larger standing current cannot bring it within 1
   LSB within 1 us of enable, and a precharge would have to land within 1
   LSB by itself. Its gate has to be driven.

   Two fast-mode helper loops were tried on modified DAC netlists. Each
   drove the line through a follower from the drain of the split diode,
   with a cascode that held that drain at the line voltage. Both settled
   into a slow oscillation. The gate charge of the sense device reaches its
   drain node before its current does, which gives the loop negative
   damping unless that node carries more capacitance than the device's
   gate-to-drain transcapacitance, and the node then moves at the same slow
   rate from its rest level.

   At ss the main bits are also 38.9 LSB short at code 512, and the bias
   reference is 0.19% under its settled value, about 2 LSB at full scale,
   so the main line vpm and the bias output are still settling there as
   well. Not fixed yet, listed in signoff/pending. Code steps of 1 and 32
   codes settle to within 0.09 LSB one reference cycle later at every
   corner.

4.33 Band reference filter inside the loop bandwidth
   The 3.6 pF on the diode node of M1 filtered the Iunit output device
   XMOI and M1 only above about 1 MHz, inside the loop bandwidth, and a
   larger capacitor there would have settled more slowly still. The band
   legs now take their gates from a line of their own, ub, behind a
   res_xhigh_po filter, and the diode node has no capacitor. A
   transmission gate on the new fast port shorts the resistors while
   bias_fast is high, so the line charges with the diode node. With 3.7
   MOhm and 1.8 pF the jitter bench at ff gave 9.80 ps from the control
   current against 10.81 ps before, and 12.60 ps in all against 13.41 ps,
   and XMOI left the list of the largest devices. The ring start bench
   gave 0.88 us at tt, but at ss the band current was still 2.8% short
   when bias_fast fell at 1 us, and the held line then follows with a
   time constant near 7 us, so it was still 2.3% short 2.5 us after
   enable. The filter is now 7.5 MOhm and 0.45 pF beside the 0.35 pF of
   leg gates, the same pole near 27 kHz with under half the charge. It
   settles in 0.63 us at ss, and the jitter bench at ff is unchanged at
   11.39 ps with 4.33 in place. Kept.

4.34 Control diodes noisy for their current
   With XMOI filtered, the control diodes M16, M17 and M18 and the copy
   M15 gave 5.73, 4.11, 2.46 and 3.46 ps at ff on the jitter bench. M15 now
   copies M14 2:1, and M16, M17 and M18 have twice their units, so the
   starving gates sit where they did and each diode carries twice the
   current at half the relative noise power. The proportional current
   would have lost half its share of the control node, so M12 now copies
   M40 2:1 and the transconductor's tail doubles with it. The four devices
   fell to 4.13, 2.96, 1.77 and 2.49 ps, the control current to 8.03 ps and
   the estimate to 11.39 ps at ff on the jitter bench.

   The model bench's direct Kp went from 113.6, 85.4 and 149.4 to 107.4,
   76.8 and 141.6 MHz/V at tt, ss and ff, and the tail copy's gain at ss
   from 0.99 to 0.95, most likely because the transconductor's input
   diode now takes twice the current and lowers the drain of M12. The
   ring bench gave 1.70 and 1.90 mW near 800 MHz at tt and ff, against
   1.32 and 1.50 mW in the CI run, and its range and overlap rows are
   unchanged at every corner. The model bench with 4.32 and this change
   gives 9.82, 9.92 and 11.48 ps at tt, ss and ff.

   The lower edge error raises the linearised bang-bang gain, so the
   integral zero moved from 170 to 360 kHz up to 220 to 430 kHz over the
   corners and cases, and the largest peaking rose to 1.44, 1.37 and
   1.38 dB at tt, ss and ff, against 1.14, 1.05 and 1.15 dB in the CI run.
   The peaking row still holds, with 0.06 dB to spare at tt, so a further
   cut in jitter would need a smaller tracking step as well. Kept.

4.35 DAC low bits still short with a start helper on the main line
   The DAC has a fast input, driven by bias_fast at the analog top. While
   it is high, a helper pair at the density of the main mirror joins vpm:
   MPRF, 40 units of MPR as a diode, and MNMF, 36 units of MNM whose gate
   line is switched to idac_ref. The pair meets at its own node, which a
   transmission gate connects to vpm, so the gate carries only the pair's
   mismatch and vpm settles where MPR alone holds it, with five times the
   current and gm. At release the gate opens and MNMF's gate line is pulled
   to vss, so the pair stops away from vpm. Two earlier layouts, with the
   switches in the helpers' drains or at their gates and the drains on vpm,
   moved vpm by 12 to 20 mV at release, because MPRF either coupled its
   drain swing into the line or kept feeding it while it turned off.

   In the idac_start bench (schematic) the main bits now settle within the
   wait. Code 512 ends 0.00, 1.15 and 0.01 LSB short at tt, ss and ff,
   against 10.9 and 38.9 LSB before at tt and ss. The worst code is still
   30.9, 33.4 and 31.0 LSB short, which at tt and ff is the low five bits
   alone. The code steps are unchanged at 0.086, 0.022 and 0.033 LSB. At
   code 512 the release adds a spike of 13 to 29 LSB over the corners that
   lasts about 0.3 ns, far below the steering spikes of a code step, and a
   tail of up to 0.8 LSB that decays within 30 ns. The idac bench gives the
   same transfer as before at tt and ff (full scale 18.1608 and 21.0883 uA,
   INL 0.115 and 0.091 LSB). At ss its full scale is 0.016% lower (16.2627
   against 16.2653 uA), from the off helper's leakage into vpm at 125 °C,
   and its DNL and INL move by under 0.001 LSB. The model bench gives the
   same DAC step at tt and ff (17.7547 and 20.6173 nA) and the same DAC
   share of the jitter estimate (0.359 and 2.986 ps, an estimate). The ring
   start bench at tt, with the DAC at code 0, gives the same 0.47 us and a
   release step of 0.044% against 0.042%.

   At ss about 2 LSB more at code 1023 come from the bias. With its
   filters shorted it gives 0.19% less idac_ref current than with them in,
   in the operating point as well, so this part is no settling error. In
   the filtered operating point vlu sits 0.34 mV below vpu, the drop of the
   46 pA drain leakage of the bypass switch MFU at 125 °C across the
   8 MOhm filter. After release the reference moves to its filtered value
   with the filter's time constant of about 40 us. That part needs a change
   in the bias block.

   Starts for the low bits were tried on modified netlists and dropped.
   Replicas at the same density (eight times MPSD and MNSC, switched onto
   vps) did not help, because the units themselves are slow. A W=0.5 L=20
   unit at 17.6 nA has a gm of 0.163 uS and 42.9 fF of gate, a time
   constant of 263 ns, and one such diode fed from rest came within 3% of
   its current only after 3.0 us. The W=1 L=8 unit of vns at 22.5 nA took
   1.4 us. The extra MNSC gates slowed vns further, to 0.40 V at the end of
   the wait against 0.54 V settled. Buffers that drove vns and vps from the
   drains of split diodes oscillated, as in 4.32. In fast mode MNSD has a
   drain transcapacitance of 292 fF against a gm of 12.3 uS. Its drain
   node needs well over 0.3 pF to keep that path below unity, and with
   0.6 pF the 562.5 nA of MPS slews it at about 1 V/us.

   Faster units alone do not close the gap either. At 17.6 nA a W=0.5 L=5
   unit has a time constant of 31 ns, and at 22.5 nA a W=1 L=4 vns unit has
   34 ns, with about three and 1.5 times the current mismatch of the
   present units, judged from gm/I and gate area. With those units and a
   replica of 16 times MPSD and MNSC on vps, vns still stood at 0.45 V
   against 0.52 V settled at the end of the wait and the low bits had not
   started, because vns rises from rest on the 562.5 nA of MPS. The low
   segment needs a structure without a slow gate line. Not fixed.

4.36 The transconductor's tail was in triode at ss -40 C
   With the resized ring, itrack at ss, -40 °C, 1.71 V is 429 µA at the
   ratio 16 lock point (band 7, code 296) and 481 µA at band 7, code 1023,
   while the tail units had been sized for 59 µA. Each W=1 L=2 unit of M1
   ran at 0.65 V of overdrive there. M2, with only 0.20 V between vdd and
   the pair's common source, sat 0.31 V below its VDSAT and carried 59% of
   its 1/64 share, and the ring's copy M12 was left 0.19 V above its own
   VDSAT with itrack at 0.42 V. On the gm bench at the 800 MHz point (band
   7, code 278) the tail carried 0.97% of itrack in place of 1.56%, gm was
   39.3 µA/V, the transfer limits were +3.35 and -4.75 µA, and Kp was
   76.6 MHz/V. The model bench read transconductor offsets of -22.4 to
   -36.8 mV and Kp of 66.8 to 75.6 MHz/V over ratios 10 to 16. Its tanh
   fit puts the offset where the current crosses the middle of the two
   limits, which on that lopsided transfer lies 0.70 µA below zero.

   The gm bench first stopped at that point on "itrack current out of
   range", because its check still held itrack to 20 to 160 µA. It now
   accepts 100 to 800 µA, which covers the 128 to 694 µA that the resized
   ring takes over every band, code and crossing. It also prints the tail
   unit's margin above VDSAT, M1's overdrive and the tail's share of
   itrack.

   The units of M1 and M2 are now W=6 L=2, still 64 to 1. At ss -40 °C
   M1's overdrive is 0.26 V at 495 µA, the tail carries 86 to 91% of its
   share at the lock codes and 84% at code 1023, and M12 has 0.54 V of
   margin. On the gm bench there the tail carries 1.34% of itrack, gm is
   54.7 µA/V, the limits are +4.92 and -5.76 µA, and Kp is 105.9 MHz/V at
   800 MHz and 83.6 at 500 MHz (67.6 before). The model bench at the same
   point reads offsets of -7.3 to -11.7 mV and Kp of 84.8 to 108.5 MHz/V,
   with bandwidth 1.70 to 2.35 MHz (1.29 to 1.97 before) and peaking 1.71
   to 2.23 dB (2.49 to 2.86 before), which is still above the 1.5 dB
   limit. On the gm bench at tt and ff, 125 °C, 1.71 V the tail margin
   went from -0.006 and +0.077 V to +0.31 and +0.39 V, and Kp at 800 MHz
   from 105.8 and 132.4 to 111.9 and 138.1 MHz/V. At tt, 25 °C, 1.8 V the
   margin went from -0.056 to +0.22 V and Kp from 116.1 to 124.9 MHz/V.
   The model bench at tt gives Kp of 99.8 to 130.1 MHz/V, bandwidth 2.50
   to 3.29 MHz and peaking 1.27 to 1.57 dB, against 94.7 to 120.1 MHz/V,
   2.32 to 3.14 MHz and 1.37 to 1.66 dB in its run before the change.

   Width alone cannot give M2 100 mV above VDSAT at 1.71 V and -40 °C. Its
   drain has only vdd less vcm less the pair's VSG, 0.19 V at ss and 0.26
   to 0.31 V at tt, and units of W=8 still leave -0.017 V at ss at code
   1023. At the lock codes of that crossing the margin is -0.02 to
   +0.04 V at ss, +0.07 to +0.14 V at tt and +0.17 to +0.22 V at ff, and
   it is 0.21 V or more at every other corner and crossing. A lower vcm
   or a tail with more headroom is needed for the rest.

   The operating points were taken on the gm bench's circuit with the
   extracted ring at the model bench's lock codes. The gm bench was run
   at ss -40 °C, at tt and ff 125 °C and at tt, before and after the
   change, and the model bench once at ss -40 °C and once at tt after it.
   The model figures before the change are from that bench's earlier runs
   at the same points.
   These model figures are with the pump current and the reset STEP of 2
   that came before section 9.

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

5.14 Lock rows out of reach of the transistor run
   With the acquisition schedule of the present logic, the loop from 8
   codes and 300 ps off needs about 80 reference cycles to end acquisition
   and more to settle. At 35 to 60 ms a time point and 50 points a ring
   cycle that is over an hour and a half a corner on transistors. The loop
   bench now uses the two-run form: the lock rows come from a settling run
   of 150 cycles with the logic in d_cosim, and the transistor run of 30
   cycles shows the count, the oscillator gain's sign and the code's
   travel. The output buffer's power at 800 MHz is read in the open-loop
   preset run with the ring selected, because the transistor run ends
   before the first lock selects it.

5.15 Operating point of the ss open-loop preset run did not converge
   In the CI run the ss open-loop run at band 5, codes 214 to 230, with the
   mux already selecting the ring at time zero, failed gmin and source
   stepping and stayed in ngspice's transient operating point for the rest
   of the bench's time. The run now selects the ring only after its first
   segment, so that its operating point has the same control levels as the
   other open-loop runs. A trial that also started every open-loop run from
   band 0 at code 512 and switched after 1 ns moved the measured
   frequencies by about 2%, because the ring's band reference settles for
   over a microsecond after a band change, and it was reverted. Whether
   the operating point at those codes now converges at ss has not been
   checked by a run.

5.16 Transistor run ended inside acquisition
   The transistor run of 30 cycles started from a code preset 8 codes off
   with acquisition's first step of 32 codes, which carried the code 24
   codes past the preset, so at tt the code was farther from the preset
   after 30 cycles than at the start (1.11). The run also took about 40
   minutes a corner with its probe pass and three open-loop runs. The
   transistor run now starts from a warm start, whose acquisition steps one
   code a cycle, runs 14 cycles, and places its start by stopping the run
   when pump_en rises, so the probe pass is gone. The open-loop preset runs
   once, around the code from the model's tuning map of the corner. On the
   first trial the placement took the reference edge after the one that
   starts the pump to be the second slow edge, but at 1 GHz the logic's
   output delay of about 1 ns made the logic-alone pass count one edge
   late, and the compared edge was the first. The run landed 108 ps on the
   wrong side, lead changed on the second cycle and halved the step. The
   placement now reads the edge that started the pump at the stop.

5.17 Reference edge added by a moved pulse
   Moving the start of an endless 50 MHz pulse source later at the stop
   put a pulse back in front of the resumed run, an edge one period early,
   in the test deck of the placement. The reference and logic clock each
   have an early pulse source, which at the stop ends with the pulse in
   progress, and a late one, which starts at the placed edge.

5.18 Operating point of the ss open-loop run failed with the filtered ring
   With the ring's band reference behind 7.5 MOhm, shorted by a
   transmission gate while bias_fast is high, the ss open-loop preset run
   at band 4, codes 738 to 762, failed dynamic and true gmin stepping and
   source stepping with a singular matrix inside the filter's resistors,
   and stayed in ngspice's transient operating point. Trials of the same
   deck converged with Sparse in place of KLU, with bias_fast low, without
   the ring's start condition, or with rshunt of 1 TOhm. The loop bench
   decks with the transistor ring now carry rshunt=1e12, which draws at most
   1.8 pA from any node. The same option in the settling run's calibration
   deck, whose ring and divider are the fitted phase model, stopped it at
   33 ns with the time step too small at tt and ss, so the decks of the
   settling run carry none.

5.19 Transistor run at ff placed 1.27 ns off
   In the CI run the ff transistor run started 1268 ps from lock against
   its aim of 100 ps, the code first moved away from the preset, and the
   code's distance ratio read 2.02. Before the pump started, the divided
   periods read 20.71, 20.40 and 20.89 ns where the open-loop run at the
   same corner gives 20.06 ns, so the ring ran about 2.5% slow and moved by
   over 1% from one period to the next about 150 ns after the bias started.
   The placement took the given period, since the one it read was more than
   2% off, and placed the reference for a divider edge that came 1.3 ns
   later. The bench's fast logic clock leaves only about 150 ns between the
   bias start and the pump start, against the product's 1 us start wait,
   and the ring_start bench gives 0.34 us at ff for the band current to
   settle to 1% after the bias starts, so the ring is likely still
   settling there. No run has checked that cause, and it is not fixed.

5.20 Loop fault target passed on a met row
   The loop fault targets searched the bench's output for any printed lock
   row, met or missed, so they could not fail. They now pass only on a row
   printed as missed.

5.21 Pump fault run stopped in the fitted model
   With the pump disabled, the block runs measured no pump current, the
   fitted model never settled after its step, and the loop bench exited
   before printing its lock figures. The fitted step now logs the error and
   returns no figure, so the lock rows are printed and judged, and the
   agreement rows stand without a figure.

5.22 Transistor run started before the ring had settled
   The cause suspected in 5.19 was checked by a rerun of the transistor
   run at ff with the same preset (bench transistor of
   benches/long/full_loop.toml, schematic). With the logic clock at 1 GHz through the
   whole start wait, the band and code written through the bus reached the
   ring 64 ns before the pump started, and the ring then ran at 769 to 782
   MHz against 797 MHz settled, wobbling by about 1% a period as it
   switched from the reset band. The placement fell back on the given
   period, the first edges were 1268 ps apart, a down pulse took vp to 0.16
   V and the code moved away from the preset. The logic clock now runs at
   100 MHz after the register writes, so the ring has about 450 ns after
   the write, where it came within 0.1% of its settled frequency in about
   160 ns. The rerun then started 92.9 ps off against its aim of 100 ps and
   the code's distance ratio was 0.070. The transistor run took 1108 s
   against 602 s before, for 864 ns of ring time against 476 ns.

5.23 Full-period down pulse at the pump start
   With the longer start wait of 5.22, the ss transistor run (bench
   transistor of benches/long/full_loop.toml, schematic) placed its first
   compared reference edge 106 ps before the second divider edge after
   pump_en, because the first one came 8.2 ns before the next unmoved
   reference edge and the placement could move that edge by no more than
   7 ns earlier. The PFD, enabled with pump_en, took the first divider edge
   and held a down pulse of 20 ns until the compared reference edge, vp fell
   to 0.14 V, and the code's distance ratio read 1.29. The placement now
   pairs the compared edge with the first divider edge after the stop. The
   pulse in progress at the stop is cut to 1.2 ns, so the placed edge can
   come as soon as 2 ns after the one that started the pump, and a divider
   edge sooner than that meets the earliest edge, which leaves a start
   error below 1 ns where the old placement left a whole period. The
   reruns, with the DAC's start helper of 4.35 in, gave start errors of
   89.4, 106.1 and 88.3 ps and distance ratios of 0.0068, 0.060 and 0.071
   at tt, ss and ff.

5.24 Oscillator gain row met with the pump disabled
   With the charge pump's reference line tied to vss, the transistor run's
   regression of the divided frequency on vp and the code still gave 198.7
   +- 15.8 MHz/V at tt and met lock_gain_sign, because vp moved with the
   code's ramp. That row shows the sign from vp to the ring, and no row of
   the transistor run showed the sign from the edge error to vp. Nor was vp
   quiet with the pump dead. In the transistor bench at tt and ss on a copy
   with the pump disabled (schematic), vp less vcm stepped up by 14 to 32
   mV in every cycle, 0.4 to 0.7 ns after the reference edge, whichever
   edge came first, and the step shrank over the run. Its source is not
   traced. Charge shared by the UP switch with a node whose follower is
   dead as well is likely. Regressed on an error that moves one way, such a
   step takes the sign of the two trends. It read -13.0 +- 0.2 mV/ns at tt,
   where the error grows, and +11.2 +- 0.2 mV/ns at ss, where the run
   starts above the preset and the error falls, so a sign test alone passes
   a dead pump at ss.

   The transistor run now reads vp less vcm 0.3 ns before the earlier
   compared edge and 1.5 ns after the later one, and fits the step of each
   cycle to the edge error and to vp's offset before the pulses, which the
   filter decays across the window. Row lock_pump_sign needs the error's
   coefficient positive by three standard errors, and row lock_pump_null
   needs the error at which the fitted step vanishes, with vp at vcm,
   within the 20 ps of the pump offset budget. A live pump gave 60.8 +- 0.4
   mV/ns with a null of 2.6 ps at tt and 60.9 +- 0.3 mV/ns with 1.5 ps at
   ss. The dead pump missed lock_pump_sign at tt and lock_pump_null at ss,
   with a null of 2796 ps. At ff the block fits of the patched copy stopped
   the bench on pump currents of -0.20 uA up and 0.06 uA down, and with the
   preset of the live ff run given (design-time figures) lock_pump_sign
   read -5.4 +- 0.4 mV/ns and was missed. In the whole loop bench at tt on
   the patched copy (make loop-fault-pump), lock_pump_sign was missed
   beside lock_tt, lock and lock_settled.

5.25 Pump sign row missed in the ff transistor run
   In the transistor bench at ff (schematic) the pump's
   answer read 27.7 +- 15.3 mV/ns, under three standard errors, and
   lock_pump_sign was missed. The run started 1268 ps off (5.19), and the
   divider edge came 1.7 ns after pump_en, after the PFD's release, so it
   opened a DN pulse of 19.6 ns that the next reference edge ended. From
   then on each reference edge ended a DN pulse opened by the divider edge
   before it, vp stayed 0.59 to 0.77 V below vcm, and the paired error
   grew from 1.27 to 11.07 ns over the run. The miss came from the start
   placement, which 5.22 and 5.23 repair. The ff rerun after them started
   88.0 ps off and gave 68.8 +- 0.8 mV/ns with a null of 12.5 ps, and tt
   and ss gave 62.5 +- 0.7 and 60.3 +- 0.3 mV/ns with 4.6 and 2.3 ps
   (transistor bench, schematic).

5.26 Settling run's fitted ring ran a stronger loop than the ring
   In the CI run the settling run settled sooner and peaked higher than the
   fitted model at every corner (at tt 220 against 280 ns and 6.67 against
   5.28 MHz), so agree_settle and agree_peak were missed. Short decks at tt
   in band 3 at code 601 found the fitted ring's gains off in two ways.

   Since the control diodes run at twice the band current, the ring copies
   Iband + Idac 2:1 into its control node and 2:1 into itrack. A current step
   into the control node moved the ring by 5.77 MHz/uA and one into the sum
   input by 11.50 MHz/uA, and each read the same within 0.2% 50 ns and
   1.4 us after the step, so the band reference filter plays no part. The
   fitted ring still added the transconductor current to Iband + Idac 1:1
   and drew a 1:1 itrack, which halved the transconductor's tail. Its gain
   follows the tail in weak inversion (10.0 against 19.6 uA/V), so the two
   errors nearly cancel.

   The larger error was the fitted ring's gain, which came from the slope of
   the open-loop preset run, 226 kHz/code. That run switches the mux to the
   ring after its first segment, and the ring runs about 0.5 MHz faster once
   selected, so the slope read 10% high. The same codes with the mux held
   either way read 204.6 and 207.8 kHz/code, and the block runs give 206.1.
   With both errors the fitted ring's Kp read 126 MHz/V, against 112.7 MHz/V
   in the fitted model and 107.4 MHz/V measured on the ring through vp.

   The fitted ring now takes its gains from the block runs at the corner, as
   the fitted model does. Its gain for Iband + Idac is the tuning map's DAC
   slope over the DAC step, the transconductor current enters at the ratio
   of the case's ring gain to that gain, and itrack is Iband + Idac times
   the rise of itrack over the DAC span in the band's ring runs. At tt it
   reads 106.9 MHz/V and 206.6 kHz/code. The loop bench then gave 260
   against 280 ns and 5.97 against 5.28 MHz at tt, 340 against 300 ns and
   4.84 against 4.60 MHz at ss, and 220 against 260 ns and 6.44 against
   5.91 MHz at ff (schematic). The fitted model does not change. The
   open-loop run's slope still reads high. It now sets only the printed
   ring_mhz_per_code and the preset code, which can lie up to three codes
   off, and it is not fixed.

5.27 Fitted divider's edge read up to 17 ps off after the step
   After the fix of 5.26 the settling run at tt still peaked 13% above the
   model. Its divided periods after the step alternated by about 1 MHz from
   one to the next, while those taken from the fitted divider's phase ran
   smoothly and peaked at 5.40 MHz. The divider's edge rises in about
   200 ps. While it leads the reference by more than a few hundred ps the
   PFD is quiet before it, and ngspice takes the run's largest step, 200 ps,
   across it. The edge on div_clk, which the PFD also takes, then lay up to
   17 ps from the phase's crossing, as linear interpolation of the edge
   predicts. In lock the PFD's switching keeps the step near 10 ps and the
   error below 0.2 ps. The settling run now takes steps of at most 50 ps,
   which leaves 0.4 ps and makes the run 3 to 6 minutes longer. The loop
   bench then gave 280 against 280 ns and 5.21 against 5.28 MHz at tt, 320
   against 300 ns and 4.44 against 4.60 MHz at ss, and 260 against 260 ns
   and 5.96 against 5.91 MHz at ff (schematic).


5.28 Ring kicked by its selection at the mux
   The whole transistor loop was run once at tt (make loop-full,
   schematic), from 1007 ps and 8.8 codes below the preset, through 150
   cycles, the 1 ns reference step and 50 cycles more. Before the step the
   largest error of the last ten cycles was 4.2 ps and the mean moved by
   0.8 ps over five cycles. After the step the error came within 50 ps in
   about 15 cycles and the frequency peaked 5.17 MHz off, against 5.28 MHz
   in the fitted model. The logic's first lock came 32 cycles after the
   step, and sel_ring rose 20 ns later. Within 60 ns the ring ran 0.49 MHz
   fast, and the error walked to -74 ps over 12 cycles before the loop
   pulled it back, so the bench read the run as never settling within its
   50 ps band. The open-loop preset run shows the same 0.5 MHz between the
   ring unselected and selected. The coupling from the mux's selection
   into the ring is not traced and not fixed. The excursion stays inside
   the 100 ps of the lock row.

5.29 Settling-run calibration stopped on an operating-point error at ff
   In a run of make loop-ratio10 at ff (schematic), where 500 MHz falls in
   band 0, the settling run's calibration deck stopped on the ngspice line
   "Error: -inf out of range for abs", and the run made no settling figure.
   The operating point of each deck with the fitted ring starts with a
   direct Newton solve, which does not converge at ss or ff, and ngspice
   then falls back on gmin or source stepping. At ff the solve meets a
   singular matrix in the bias filter chains (XRFU1 to XRFU4 and XRFC1 to
   XRFC4, kit xhigh_po resistors behind the bias_fast switches), and on
   some DAC codes its iterates run past 1e150 V. The voltage-dependent body
   expression of the kit resistor then overflows and ngspice prints an
   error. Gmin stepping still finds the operating point, but the bench
   fails a run on any error line. The first 20 ns of the calibration deck
   at ff gave the error at codes 566, 571 and 575 of the 41 codes from 555
   to 595 in band 0, and at code 566 or 571 in each of bands 1 to 4 (the
   abs error at band 2, code 566). Band 0 therefore matters only through
   the codes it brings. The circuits are not at fault. At the failing codes
   gmin stepping reached the same control total, to ten digits, after the
   error as without it.

   The decks with the fitted ring now set noopiter and start the operating
   point from gmin stepping. The same 41 codes in band 0 and the failing
   codes of bands 1 to 4 then reached their operating points without an
   error, with the control total unchanged (4.6942 V at code 574). The full
   calibration deck at codes 571 and 575 settled to within 3e-10 of its
   final total, against the bench's 0.1%. The transistor decks keep rshunt
   and do not change.

   The reruns of make loop-ratio10 at ss and ff (schematic) gave the
   figures below, the same to the last digit as runs at both corners just
   before the change, whose ff preset (code 574) was one that did not
   fail. The settling run gives the lock and agreement rows, and the
   transistor run the rest.

   =================================  ==============  ==============  ==========
   Figure                             ss              ff              Limit
   =================================  ==============  ==============  ==========
   preset band and code               1, 605.5        0, 574.5
   start_error_ps                     1047.9          630.8           >= 300
   lock_error_ps                      31.1            16.8            <= 100
   lock_drift_ps                      3.09            2.69            <= 20
   settle_settling_ns, model          220, 200        600, 240
   peak_settling_mhz, model           3.66, 3.82      4.09, 4.12
   settle_agree_pct                   9.1             60.0            <= 20
   peak_agree_pct                     4.3             0.66            <= 20
   start_error_transistor_ps          114.0           87.3
   lock_error_transistor_ps           207.8           273.2
   lock_drift_transistor_ps           142.7           220.2
   count_errors                       0               0               <= 0
   kp_loop_mhz_per_v                  71.0 +- 8.6     77.7 +- 3.8
   kp_positive                        1               1               >= 1
   pump_answer_mv_per_ns              60.9 +- 0.2     68.1 +- 0.8
   pump_positive                      1               1               >= 1
   pump_null_ps                       1.6             13.3            <= 20
   code_distance_ratio                0.107           0.086           <= 0.5
   analog_power_mw                    3.72            4.36
   =================================  ==============  ==============  ==========

   Every row was met at both corners except agree_settle at ff, which was
   missed. After the 1 ns step at ff the error came within 50 ps of its
   pre-step mean of -15 ps in 200 ns, near the fitted model's 240 ns, but
   the code then dropped from 576 to 575 for one cycle at a time, and each
   drop moved the divider by 34 to 43 ps. The error left the band four
   times, up to 52 ps, and stayed inside only from 600 ns. One code held
   for one period accounts for 10.8 ps at 0.271 MHz a code. The drop
   crosses the DAC's carry from bits 0 to 5 into bit 6, and the cause of
   the larger kick is not traced and not fixed. The transistor run ends
   still pulling in at both corners (drift of 143 and 220 ps), which no row
   judges at 14 cycles. The reruns took 49 and 57 minutes at ss and ff,
   side by side.

5.30 Output buffer power read before the mux passed the ring
   With the three preset segments held on the reference and a fourth
   segment that selects the ring, the first loop bench run at tt on the
   split bench (schematic) read 3.14 mW for the output buffer, where the
   run before the change read 3.78 mW. The mux's enable flops take
   sel_ring on reference edges, so the output still carried the reference
   for the first 20 to 35 ns of the segment, inside the window from which
   the frequency is read. The power of a selected segment is now read from
   35 ns into it, which gives 3.77 mW on the same waveform. Its frequency is
   still read from 20 ns, since the ring's load changes with sel_ring at
   once.

5.31 Longer time steps with the buffered fitted divider
   With the fitted divider's edge behind the divider's clkbuf_4, the tt
   settling deck of the split bench was rerun outside the bench with its
   largest step at 200 ps in place of 50 ps, to shorten the run. It took
   32,498 time points against 96,954, but the delay from each whole cycle
   of the fitted phase to its div_clk edge spread over 83.5 ps against
   10.4 ps, the drift of the last five cycles before the step rose from
   0.31 to 8.0 ps, and the peak after the step from 5.30 to 5.85 MHz. A
   fitted edge six times slower (tanh factor 5 in place of 30) at 200 ps
   spread over 51.8 ps with a drift of 14.4 ps. The step stays at 50 ps.

5.32 Settling run's lock error after the buffered fitted divider
   The fitted divider's edge now reaches div_clk through the divider's
   clkbuf_4 and its eight flop loads. At tt the settling run's lock error
   fell from 42.2 to 26.9 ps (runs of the loop bench before and after the
   change, schematic), not to the few ps of the whole transistor loop in
   5.28. The code then dithers between 589 and 590 with the error steady
   at -26 to -29 ps from cycle 80 on, so the loop sits where lead changes,
   at the detector's own threshold. The retimer bench at tt (schematic,
   buf_2 on both inputs) puts that threshold at -15 ps. What sets the
   remaining difference between the settling run and the whole transistor
   loop is not traced. The error lies within the 100 ps of the lock row
   and within the 75 ps of its budget.

5.33 PFD slipped a period at the start of the ss transistor run
   In the first CI run of the split bench (schematic) the ss transistor
   run started 1003 ps off against its aim of 100 ps, and its error ran
   away to -5.5 ns, so lock_gain_sign (-5.2 +- 2.3 MHz/V), lock_pump_null
   (3943 ps) and lock_code_travel (1.49) were missed. The operating-point
   start had moved the divider's phase against the 50 MHz schedule, and a
   divider edge came 28 ps after pump_en rose, within the PFD's release.
   The placement took that edge as the compared one and met it at the
   earliest reference edge, 1 ns later, but the PFD missed it. The
   reference edge then set UP, and the next divider edge, 19 ns later,
   reset it, so every cycle pumped up while the divider led. The
   transistor run now stops 2 ns before the slow 50 MHz edges begin, reads
   the divider's last edge and period, and delays the slow edges of the
   reference and the logic clock so that the first divider edge after the
   edge that starts the pump comes 10 ns after it. The placement at
   pump_en then finds that edge far from the PFD's release. A placement
   test drives the same 28 ps case.

5.34 CI took 92 minutes with the loop bench split in two workers
   The first CI run of the split bench ended in 5541 s. The loop bench
   started 19 minutes in, behind the ring and model runs at the corners
   and crossings, and took 3842 to 4051 s a corner. Its two workers put
   eleven simulations on the eight cores for most of the run, and the
   settling run, 96,954 time points at steps of at most 50 ps, took 2624
   to 2840 s against about 1470 s on a lightly loaded machine, with 1.9 GB
   of saved vectors. The transistor run took 1640 to 1933 s. The decks now
   keep only the vectors they write, the settling run starts from the
   held operating point as the transistor run does and runs 110 cycles
   before the step and 40 after it (every corner was within 5 ps of its
   final error by cycle 76), its calibration runs 0.5 us a code, and the
   output buffer's power is read on a third worker, so the preset run has
   three segments again. A longer time step did not hold the fitted
   divider's edge (5.31).

   The next CI run, with those changes, ended in 3483 s, the loop bench
   taking 2032 to 2186 s a corner and the divider bench 1956 to 2165 s.
   Every corner was within 5 ps of its final error by cycle 82. The
   settling chain (calibration 42 to 136 s, probe 190 to 246 s at 50 ps
   steps, settling run about 1400 s) was the loop bench's longest worker.
   The calibration now runs beside the preset, at the preset run's three
   codes, the probe takes 200 ps steps, since it only finds the start
   error, the settling run runs 100 cycles before the step and 30 after
   it, and the output buffer's power follows the transistor run on its
   worker. The CI run with these changes ended in 3,203 s, the loop bench
   taking 1,847 to 2,104 s a corner.

5.35 Settling calibration stalled at tt with the fitted divider at mid-rail
   Once the calibration ran at the preset run's codes (589, 601 and 613
   at tt), its deck stopped at 21.5 ns with the time step too small. The
   fitted divider started at phase 0, where its output sits at half the
   supply, and with the calibration's floor of 5% of the target frequency
   it stayed near there for nanoseconds, so the kit flops on div_clk
   resolved slowly from a mid-rail operating point. The calibration now
   starts the divider at a quarter cycle, with its output high, and the
   same deck runs to its end in 45 s. The settling run itself starts at
   800 MHz, which crosses mid-rail within picoseconds, and keeps phase 0.

6. Layout
---------

6.1 First cut of the drawn ring 20% below its schematic at the top band
   The first cut reached 758.8 MHz on drawn_top at ss -40 C against
   937.4 MHz for the same bench on the schematic, 0.76 to 0.81 of the
   schematic at every corner. Each ring node ran on its own metal 4 line
   across all three stage columns, and its risers crossed the load rows
   between the NMOS and PMOS switches, so each node carried 24 to 25 fF of
   extracted capacitance against the 2 fF that the schematic estimated.
   Moving the three lines from 1 to 2 um apart gave 746.9 to 758.8 MHz. The
   loads now stand beside the switches, the two switch rows meet across one
   band that holds only the gate track, each stage's output feeds the next
   stage from one riser, and r3 returns to the first stage on one metal 4
   track. The nodes carry 16.6 to 18.2 fF, about 6.5 fF of it between the
   source and drain strips inside the switches, and drawn_top gives
   863.5 MHz at ss -40 C, 0.92 of the schematic.

6.2 Extracted ring three to four times slower to simulate
   Magic's extraction lists every finger of the ring's mirrors and
   switches as its own transistor, 166 against 47 in the schematic, and
   the ring bench took about 18 minutes a corner on it against 3 on the
   schematic. layout/merge_parallel.py merges fingers with the same
   terminals, model and size into one transistor with m set to their
   count and their diffusion averaged, and keeps every wiring capacitor.
   The ring bench at tt gave the same frequency and power at every band
   and code on both netlists, within 1e-5, and the enkfab benches
   simulate the merged one, which signoff holds to the schematic and to
   Magic's capacitance.

6.3 Band current step at the release of bias_fast on the extracted ring
   With the extracted ring, ring_start gave 0.65, 0.71 and 0.57 % at tt,
   ss and ff for band_release_step (CI run of commit 4ac7f43), against
   0.04 % on the schematic and the 0.5 % row. At tt the tail copy's
   current dipped 0.58 % in the first 10 ns window after bias_fast fell
   and then sat 0.25 % above its level before the release.

   Cause, found by running the tt deck with groups of the extracted
   coupling capacitors removed: 2.5 fF from fast to the tail copy's gate
   tr. fast falls 1.8 V, the diode at tr restores the 4.5 fC within a few
   nanoseconds, and the 2:1 copy draws twice that charge less from itrack,
   about 9 fC of the 1,400 fC that a 10 ns window carries at 140 uA.
   Without that one capacitor the step was 0.006 %. The lasting 0.25 %
   came from fast and fastb to the held gate line ub (6.7 and 7.1 fF,
   which cancel only to 0.4 fF); without them it was 0.04 %. The ring's
   ripple on itrack (3.4 % peak to peak) did not matter: removing the
   couplings from iprop and pgate to pc, tr, itrack and isum left the
   step at 0.66 %, and the 10 ns windows before the release agree within
   0.001 %.

   Fix: in layout/ring.tcl fast and fastb now lie beside a supply, each
   other or an empty slot, never beside the band current's path or ub:
   their trunks stand between the supply trunks and the static band lines,
   fast sits above the vss track in its band, fastb two slots from ub, the
   top band has an empty slot between fast and pc, and the bypass switch
   and its inverter stand first in their row, so that their gate tracks
   end before the tail copy's gate bar. Extracted couplings after the fix:
   fast to tr 0.06 fF, fastb to tr 0.26, fast and fastb to ub 0.15 and
   0.44, fast to pc 0.56. ring_start with the new extraction (single-corner
   runs, one at a time): 0.223, 0.195 and 0.245 % at tt, ss and ff, with
   0.15 % lasting at tt. DRC, LVS and drawn_top unchanged (signoff run of
   the ring configuration; the ring's own nets and their capacitances did
   not move). This was the first layout attempt at the row.

   On the way, fast was first moved below the vss track in its band, so
   that the bypass switch's gate drops crossed that track. The
   extraction's LVS then reported fast shorted to vss; the overlap itself
   was not traced. fast went back above the vss track, and the bypass
   switch moved to the start of its row instead.

6.4 Two-micron switch fingers first cost 12.6% at the top band
   The first redraw with every L = 0.15 finger at most 2 um, at the sizes of
   the time (PMOS switch 14 x 2 um, NMOS switch 7 x 2 um), reached 754.5 MHz
   on drawn_top at ss -40 C against 863.5 MHz for the 7 um fingers, below
   the 800 MHz row. Each ring node carried 22.2 to 23.3 fF of extracted
   wiring against 16.6 to 18.2 fF. The switch stages were three times as
   wide, so the gate bars of the next stage were about 20 um of metal 1
   against 4 um, and both of each switch's gate bars were brought to a
   band track. Trial extractions with parts of r1 left unconnected gave
   10.5 fF without the next stage's gates and 15.9 fF with only the bars
   facing the band between the switch rows, so the outer bars and their
   tracks carried 6.4 fF. Metal 1 over every source and drain strip coupled
   r1 to p1 by 5.5 fF.

   Fix: in layout/ring.tcl the two gate bars of each switch are joined by a
   metal 1 strap beside its first strip and reach the ring node only through
   the band between the switch rows, and the switches' strips keep local
   interconnect only (the generator's viasrc and viadrn at 0), with a
   contact and via where the line over the channel crosses them. The nodes
   then carried 14.8 to 17.3 fF (r1 to p1 2.4 fF) and drawn_top gave
   815.8 MHz at ss -40 C, 0.82 of the schematic with the drawn fingering.
   The rest of the loss against 863.5 MHz was not traced to the narrower
   fingers or their junction perimeter separately.

6.5 The output inverter's NMOS drawn at 1 um fingers
   With the resized schematic, LVS reported XM34 at W = 2 in the layout
   against 3 in the schematic. The script took the finger width as W / nf,
   and Tcl divided the integers 3 and 2 to 1. Fix: the division is done in
   floating point.

6.6 The filter capacitor drew a tap ring through the resistors
   The three kit cells of the resistors and the capacitor were first
   generated with the same options, guard 1 among them. The MIM generator
   then drew a substrate tap ring, which lies over the poly resistors below
   the capacitor: 700 DRC errors (licon, poly.5, poly.9) and LVS with the
   filter chain in three pieces. Fix: only the resistors get a guard ring.

6.7 Two guard ring ties met in one band
   With the switch gate straps in place, the ties of the NMOS switches'
   guard rings moved from their left side to their right side, where they
   dropped 0.275 um from a vss strip drop of the current source below into
   the same track (m1.2 and via.2 at each stage). Fix: a switch ties its
   ring at the strap's x, on the side facing its supply track, and every
   other cell on the right side of its ring.

6.8 Wire resistance cost the drawn ring 9% at the top band
   With wire resistance extracted as well, drawn_top at ss -40 C gave
   838.3 MHz against 922.2 MHz with capacitance alone. The same deck was
   rerun on copies of the RC netlist with the resistors of one group of
   nets shorted, which gave back the following of the 83.9 MHz. These runs
   stopped the transient at 17 ns, after the last edge that the deck
   measures; on the full netlist that gave the same 838.33 MHz.

   =============================================  =========  =========
   Nets shorted                                   drawn_top  Recovered
   =============================================  =========  =========
   none                                           838.3 MHz
   vss and vdd                                    891.1 MHz  52.8 MHz
   vss alone                                      876.0 MHz  37.7 MHz
   vdd alone                                      851.6 MHz  13.3 MHz
   p1 to p3 and n1 to n3 (stage source nodes)     863.4 MHz  25.1 MHz
   r1 to r3 (ring nodes with their gate straps)   845.1 MHz   6.7 MHz
   pgate and iprop (current-source gate lines)    834.4 MHz  -4.0 MHz
   every other net                                839.0 MHz   0.7 MHz
   every net                                      922.2 MHz  83.9 MHz
   =============================================  =========  =========

   The supplies reached the stages over 90 to 145 um of 0.76 um metal 2
   from the trunks, each track tied to its trunk by three via2 cuts. From
   the vss port the stages' NMOS current sources saw 18.2 ohm as a group,
   the PMOS ones 19.0 ohm from the vdd port, and the bias mirrors that set
   their gates 9.0 and 8.2 ohm. Each stage's source node crossed a single
   via2 at each end of its riser.

   Fix: in layout/ring.tcl the vss track of the band between the current
   sources and the NMOS switches and both vdd tracks carry a metal 4
   strap, 2 um wide and widened to about 5 um over the current sources,
   tied to its trunk by nine via3 cuts and to the track every 2 um where
   no riser stands. The source risers are 1 um wide with two cuts at each
   end. The group resistances fell to 5.2 and 4.5 ohm (bias mirrors 4.2
   and 2.4 ohm) and drawn_top with wire resistance gave 881.3 MHz at
   ss -40 C, 923.3 MHz with capacitance alone.

   Of what is left, the supplies hold 15.1 MHz and the stage source nodes
   23.3 MHz. Of the 23 ohm between a stage's current source and its
   switch, about four fifths lie in the resistance that the extraction
   puts between each finger's terminal and its strip contact (about
   130 ohm a finger at the current source and 280 ohm at the switch),
   not in the wiring. Moving the switches' contact lines from 0.45 to
   0.25 um off the strip centre changed that path by about 1%. Metal 1
   over the switches' source strips (the generator's viasrc) fails m1.2
   and m1.6 against the drain strips' contact pads, and metal 1 on every
   strip had already cost 5.5 fF on each ring node (6.4).

6.9 Supply strap vias below the metal 3 minimum area
   The first straps were tied down by a via2 and a via3 stacked on their
   own pads, 0.4 and 0.46 um square, which is under the 0.24 um2 of m3.6
   (612 errors in the two decks). A three-by-three via3 array at each
   trunk then left pads apart where the vdd trunk ends at the upper band
   (m3.2, m4.2). Fix: each stack gets a 0.5 um metal 3 pad, and each trunk
   junction one metal 3 plate under its via3 array, with the metal 4 strap
   run out over it.

7. Spur bench
-------------

7.1 Ring gain read half its value right after the transconductor's step
   The first form of benches/spur.sp stepped the transconductor's input by
   +-15 mV about vp's mean within the hold's transient and read the ring's
   mean frequency over windows that began 1.5 to 2 ns after each step. At
   tt (no mismatch) it gave Kp = 52 MHz/V; with 9.5 ns between each step
   and its window it gave 99 MHz/V, and from separate transients that each
   start at their operating point 105.5 MHz/V. After a step the ring's
   frequency moves at once by about half of its final change and then
   creeps for over 10 ns (856.3 to 858.4 MHz over 15 ns after a 30 mV
   step), with a time constant near 4.6 ns: half of the transconductor's
   answer goes through its mirror (M5/M6, L = 4, about 0.5 uA a side),
   whose pole is near 35 MHz. The bench now reads Kp in two short
   transients of the same run, each from its own operating point with the
   input held, so no window follows a step. The same pole means that the
   static Kp the spur row uses overstates the transconductor's answer at
   50 MHz (by a one-pole estimate about 0.7 of it passes, up to 3 dB).

7.2 Ring gain and the retimer's decision depend on the time-step bound
   With the windows 9.5 ns after the steps, Kp at tt was 88.5, 95.1 and
   99.1 MHz/V at 30, 25 and 20 ps bounds; an earlier form gave 91 MHz/V at
   both 10 and 15 ps and 88 at 20 ps. The ring-gain transients keep 20 ps
   (about 55 points a ring cycle). The skew search and the hold run at
   40 ps, which cut a run from about 40 to about 30 s: there the found
   lock skew at tt without mismatch moved from -6.7 ps (20 ps bound) to
   -10.4 ps, and the skew bench's 5 ps grid put lead's change between -12.6
   and -7.9 ps. The change of the fref component from the cycle before the
   DFT window, 0.3 to 4% at 20 ps, reads 20 to 70% at 40 ps when the ripple
   is 0.3 mV (no fault; the figure is then near -70 dBc) and 0.6% with the
   planted fault's 60 mV. With mismatch the two bounds gave spur_dbc -73.9
   and -61.7 dBc (20 ps) against -71.0 and -60.0 dBc (40 ps) at tt.

7.3 Skew search left the filter charged at five times the reference rate
   The skew search runs its PFD edges 4 ns apart. Without a clamp, a fault
   with 71 fC a cycle (the down cascode's gate tied to vss) left vp far
   above its held mean when the hold began, and the component at fref still
   moved by 12% from one cycle to the next in the DFT window. vp is now
   clamped to vcm (100 ohm, bench only) through the search, and released
   4 ns before the first 50 MHz edge; the change is then 5% for that fault
   and 0.6% for the planted fault (tt, final deck).

7.4 The example fault, a cascode's gate on the wrong bias, does not fail the row
   With the down cascode's gate tied to vss (tt, no mismatch, final deck)
   the pump gives 65 fC a cycle at the lock skew and vp sits 112 mV above
   vcm, with 37 mV of ripple at fref; there the ring's gain is 50 MHz/V
   against 106 at vcm, and spur_dbc is -34.8 dBc, inside the -33 dBc row
   (the first form of the deck, with its gain read after the hold, gave
   -37.5 and -44.8). Any net charge per cycle meets about the same bound:
   with the 0.5 pF filter the component at fref is about 0.3 of vp's mean
   offset, and the offset compresses the transconductor (88, 77 and
   49 MHz/V at 0, 40 and 100 mV in the first form of the deck), so at tt
   the figure stays near -35 dBc however large the charge. The planted
   fault instead puts the filter capacitor's lower plate on upb: vp is
   kicked through 0.5 pF at every UP pulse, with 60 to 80 mV at fref on a
   50 to 70 mV offset, and spur_dbc is -25.4 and -24.6 dBc at tt, -26.8 and
   -26.4 at ss and -22.2 and -21.7 at ff (two samples each). A filter
   capacitor at a tenth or a third of its side alone gave -54.5 and
   -57.9 dBc (tt, first form).

7.5 ngspice control lines
   In the control block, "let ld = v(lead)[n] > vh / 2" is an output
   redirection, not a comparison: it wrote a file named vh and left ld at
   lead's voltage, so the first search never moved towards the decision
   point. Comparisons use gt and lt. ngspice has no sum(); the count of
   leads is mean() times the length. signoff sim takes --samples 0 or 2 or
   more, not 1.

7.6 Operating point of the ring-gain transient voided a run at ss
   With the planted fault at ss, sample 1, the operating point of the
   second transient printed "Error: 9.19063e+161, 2 out of range for ^ in
   line b.xbias.xrfc2.x0.brbody" during its direct Newton attempt (from the
   end of the first transient) before gmin stepping found the point, and
   the error voided the run. Every operating point of this deck ends in
   gmin stepping anyway, so the deck sets option noopiter; the same run
   then passed, and the figures of the other runs did not move.

8. Ring sizing on the real bias
-------------------------------

The ring was sized in a harness that feeds it from the bias and idac cells,
with the band bits through kit buffers, the transconductor at balance and the
output load of the ring bench. Its window is set from the first edges of the
bottom band, and each later run's window from the frequency before it. Figures
are on the schematic. Where a wire load is named, each ring node (r1, r2, r3)
carries that capacitance to vss in the harness.

8.1 Drawn fingering made the bare schematic 20% faster than the extraction
   With the sizes unchanged and each device given the fingers that are drawn
   (switches in 7 um fingers, the PMOS gate-line diode in 16 fingers of
   12 um), band 7 at code 1023 ran at 938.1 MHz at ss, -40 C, 1.71 V, against
   848.1 MHz with the single-finger schematic and 781.5 MHz on the
   extraction. The schematic's junction excess had hidden about 11 fF of
   wiring on each ring node: 10 and 20 fF gave 793.1 and 687.9 MHz. The
   sizing runs carry 15 fF on each ring node, since the stages of twice the
   width need longer wires than the drawn ring.

8.2 Wider stages alone left the top band short at slow and cold
   Stages (M19 to M30) and gate lines (M17, M18) at twice their width, with
   2 um switch fingers and 15 fF of wiring, gave 818.9 MHz at band 7 code
   1023 at ss, -40 C, 1.71 V, against the 880 MHz aimed at before
   extraction. The fixed loads on the ring nodes no longer set the period,
   but the wiring does. Sixteen-finger current sources (M19, M22) gave
   931.2 MHz and 424.2 MHz at the bottom at ff, 125 C, 1.71 V; fifteen
   fingers give 889.5 and 392.6 MHz.

8.3 The top overlap fell to 6.2% at fast and hot
   The faster ring spends a larger part of its period in the switches, so
   band 6 at code 1023 over band 7 at code 0 fell from 6.5% to 6.2% at ff,
   125 C, 1.71 V. M13 at 1.1 times M11 gave 7.4% there but raised the DAC's
   gain by 12% at ss, -40 C. M13 at 1.05 times M11 gives 7.1% at ff, 125 C
   (smallest overlap at any corner or crossing: 7.07%, ss, 125 C) and moves
   the DAC's gain by less than 1% at tt.

8.4 The model bench stopped on the kicked ring record
   With the stages and gate lines at twice their width and the control diode
   M16 unchanged, the noise estimate's impulse run stopped with "an edge is
   missing or doubled in the kicked record" at ff, 125 C, 1.71 V. The ring's
   period settled over six cycles after its start (1217 to 1248 ps) instead
   of two, because the gates of M17 and M22 doubled the capacitance on iprop
   while M16 kept its transconductance; the period read from the quiet cycles
   was then 1% short, and the edge count slipped within 60 cycles. M16 and
   its feed M15 now run at twice the current in twice the width, which keeps
   the time constant on iprop, and the run passes.

8.5 Kp fell by 13% with the transconductor's tail at 4:1
   With M16 at four times the band current, the gain per uA of iprop halves,
   so the transconductor's tail must double to keep Kp. At 4:1 (M12 to M40)
   Kp read 100.7 MHz/V at tt against 115.3 MHz/V before, because the input
   pair leaves weak inversion at twice the tail. At 5:1 it reads
   118.5 MHz/V. The transconductor's input offset then rises from 0.3 to
   1.7 mV to 4.3 to 11.5 mV at ff, 125 C, 1.71 V (model bench), since its
   output mirror M5, M6 runs at 2.5 times the current.

8.6 A lower Kp raised the peaking
   With the transconductor's tail at 4.5:1 (M12 to M40) Kp read
   109.6 MHz/V at tt on the harness, and the model bench with 15 fF on each
   ring node gave 1.84 dB of peaking at tt against 1.66 dB at 5:1 (and
   1.50 dB on today's extraction). The lower ring and control noise raises
   the bang-bang gain, so the integral path gains on the proportional one;
   a lower Kp adds to that. M12 stays at 5:1.

8.7 Sweep table
   The top is band 7 at code 1023 at ss, -40 C, 1.71 V, the bottom band 0
   at code 0 and the overlap band 6 at code 1023 over band 7 at code 0,
   both at ff, 125 C, 1.71 V. Unless stated, each ring node carries 15 fF.
   The jitter is the ring stages and the control current together at ff,
   125 C, 1.71 V, from the model bench on the schematic without wire loads.

   ===========================================  ======  ======  =======  =======  ======================
   Sizes                                        Top     Bottom  Overlap  Jitter   Kept or dropped
                                                MHz     MHz     %        ps
   ===========================================  ======  ======  =======  =======  ======================
   First cut, single fingers, no wire           848.1   406.3   5.93     14.18    schematic excess (8.1)
   First cut, drawn fingers, no wire            938.1   --      --       --       calibration
   First cut, drawn fingers, 10 fF              793.1   --      --       --       calibration
   First cut, drawn fingers, 20 fF              687.9   --      --       --       calibration
   First cut, extracted                         781.5   --      --       --       reference
   Stages x2, M11 and M13 at L=4                818.9   359.9   6.49     stopped  top short (8.2, 8.4)
   Stages x2.29 (16 fingers), M11, M13 L=4      931.2   424.2   6.19     --       overlap (8.3)
   Same, M13 at 1.1 times M11                   945.1   424.2   7.44     --       DAC gain +12%
   Stages x2.14 (15 fingers), M13 x1.1, L=2     889.5   392.6   7.66     stopped  iprop settling (8.4)
   Same, M15 and M16 x2, M12 4:1                889.1   392.7   7.79     10.87    Kp -13% (8.5)
   Same, M13 x1.05                              882.7   392.7   7.14     --       Kp -13% (8.5)
   Same, M12 5:1                                882.8   392.7   7.15     10.04    drawn: top short (8.8)
   Same, M12 4.5:1                              --      --      --       --       peaking (8.6)
   Same, stages of 16 fingers, drawn            887.9   434.5   6.37     --       kept (8.8)
   ===========================================  ======  ======  =======  =======  ======================

   M11 and M13 at L=4 were dropped without a run of their own, because
   they quadruple the gate capacitance on isum that the DAC's low segment
   charges at start.

8.8 The drawn ring of fifteen-finger stages kept 4.6% above 800 MHz
   Drawn and extracted, before the supply straps of 6.8, the ring of
   8.7's kept row gave 836.7 MHz at band 7, code 1023 at ss, -40 C,
   1.71 V on the bias and DAC cells, 4.6% above 800 MHz against the 5%
   aimed at. Stages of 16 fingers (M19, M23, M27 at 64 um and M22, M26,
   M30 at 24 um) gave 886.8 MHz there, and 887.9 MHz with the straps, on
   the drawn ring's bench. The top at ff, 125 C, 1.89 V rose from 1,714
   to 1,846 MHz, which sets the divider bench's input at 2.04 GHz. The
   table's last row gives the ring bench's worst points on the drawn ring
   with the straps.

8.9 Peaking over its row at every corner after the noise cut
   The model bench on the drawn ring of 8.8 gave 1.66, 1.58 and 1.59 dB of
   peaking at tt, ss and ff against 1.5 dB, where the ring before its
   resizing gave 1.50 dB at tt. The jitter estimate fell from 10.0 to
   8.0 ps at tt, and the bang-bang gain of the integral path, which the
   estimate linearises at that jitter, rose with it. A lower
   proportional gain made it worse (8.6), and a higher one takes the
   bandwidth at ss past 3.5 MHz. The loop's gains are not re-centred
   here, and the row stands in signoff/pending.

9. Loop gains across the supply and temperature ranges
------------------------------------------------------

The figures of this section are model figures, from the model bench on the
extracted ring fed by the bias and DAC cells. Jitter is the noise estimate,
from simulated sensitivities and device noise. Where a table says "saved
blocks", the block figures and noise sources were measured once at each of
the seven points (tt, ss, ff and the four other crossings) with the ring of
section 8, and the loop was evaluated again on them with the pump current
scaled.

9.1 Pump current followed temperature while Kp did not
   The pump reference was a copy of the PTAT core's current, so Icp rose
   from 27.4 uA at ss -40 C to 52.7 uA at ff 125 C (1.71 V) while the
   filter resistor moved the other way, and Icp R ran from about 1.0 to
   1.7 V. The bandwidth at ratio 10 was 4.78 MHz at ff 125 C and the
   peaking 2.84 dB at ss -40 C (CI run with the resized ring). The pump
   reference now sums the PTAT current (MCP2) and the VGS core's current
   (MCV2) into MNC. Both are set by res_high_po resistors, as the filter
   is, so Icp R is a ratio of resistors times a weighted sum of two
   voltages of opposite slope. A sweep of the bias block alone over
   temperature, supply and the three process corners put the flattest
   weight of the VGS share at 1.9 times the PTAT share per device of
   W=4 L=2, with Icp R within 2.2% of its mean.

   The first cut drew that weight as a PTAT device of W=1.25 and a VGS
   device of W=2.4 at the current of the old leg. Icp R then spread from
   1.258 to 1.400 V (tt 1.336 V), since the narrow devices do not copy the
   W=4 cores' currents in the same ratio at every corner. With whole W=4
   L=2 units (one PTAT, two VGS, a weight of 2) into three MNC units, Icp R
   stays within 1.5% over temperature at each process corner and spreads
   6% from ss to ff (1.257 to 1.338 V before the final scaling).

9.2 No tracking step held peaking and bandwidth together at STEP 2
   With Icp R flat, the bandwidth follows Kp and so does the proportional
   crossover, while the integral path's zero times the crossover follows
   the DAC's gain over the edge error. The peaking is set by the crossover
   over the zero. On the saved blocks, at STEP 2 and Icp R of 1.10 V at
   tt, the largest bandwidth was 3.24 MHz (ff) and the peaking reached
   2.65 dB at ss -40 C; a larger Icp R raises the bandwidth at ff past
   3.5 MHz before the peaking at ss -40 C comes under 1.5 dB. The table
   gives the sweep at STEP 1 on the same saved blocks.

   ===========  ===============  ==============  ===================
   Icp R (V)    largest BW       largest         jitter at ff 125 C
   at tt        (MHz, ff)        peaking (dB)    1.71 V (ps)
   ===========  ===============  ==============  ===================
   1.10         2.93             1.52            not computed
   1.15         3.06             1.45            13.05
   1.20         3.19             1.38            12.80
   1.25         3.33             1.31            12.56
   1.30         3.47             1.26            12.34
   ===========  ===============  ==============  ===================

   The largest peaking is at ss -40 C in every line. STEP's reset value is
   now 1. The model bench's lock times stayed within 10 to 11.5 us, and
   the logic bench met all 24 cases at the new reset value. With the
   transconductor of 4.36 Kp rose, mostly at slow and cold, and the pump's
   output mirror MOC was set for Icp R of about 1.18 V at tt, which keeps
   the bandwidth at ff and ff 125 C near 3.25 MHz.

9.3 Jitter at ff 125 C rose past 12 ps at the lower bandwidth
   At Icp R of 1.25 V and STEP 1 the estimate at ff 125 C 1.71 V was
   12.56 ps (ring stages 7.29 ps, control current 9.18 ps), against
   10.98 ps at the old 4.78 MHz. The largest control sources were the
   ring's pc diode M14 (4.41 ps), the iprop diode M16 (3.91 ps), the DAC
   diode M11 (3.44 ps) and its copy M13 (3.35 ps). Lower gm at the same
   current cuts their noise. The tries, each one model bench run at that
   crossing:

   ==============================================  =========  ============
   Control mirrors                                 jitter     other
                                                   (ps)
   ==============================================  =========  ============
   as drawn (L=2)                                  12.56      saved blocks
   L=4 on M11, M13, M14, M15, M16, M17, M39        none       ring 2x fast
   L=4 on M11, M13, M14, M15, M39                  11.41
   L=6 on the same                                 11.10
   M14, M15, M39 at L=6, M11, M13 at half width    11.34      layout
   the same with the pump of 9.1 and the gm of     11.35      bias_release
   4.36, Icp R 1.18 V                                         missed
   M14, M15, M39 at half width, L=2                11.95
   M14, M15, M39 at a quarter width, L=2           11.6       top 833 MHz
   M14, M15, M39 at a third width, M11 and M13     11.5
   at a quarter width, L=2
   ==============================================  =========  ============

   M16 is the reference of the stages' NMOS current sources at L=0.5, so
   its length cannot change alone, and with M16 and M17 at L=4 the ring
   ran at twice its frequency. In the layout, M11 and M13 longer than
   L=2 shorted isum to the substrate, so they take half their width
   instead (a higher overdrive and less gm). L=6 on the pc mirror tripled
   the gate capacitance on pc, and the bias_release bench then missed its
   settle and deviation rows at every corner (130 ns and 5.4% at ss,
   100 ns and 4.3% at tt, 80 ns and 3.3% at ff), because the band current
   still moved when bias_fast fell. At L=4 it missed them as well (80 ns
   and 3.0% at ss). A narrower device at L=2 lowers gm and the gate
   capacitance together, so the pc pole moves up, and at a third and a
   quarter of the width the bias_release bench at ss met every row (band
   switch 110 and 100 ns, settle 30 and 20 ns, deviation 0.10 and
   0.07%). The quarter width left pc too little headroom at ss -40 C
   1.71 V, where the top band fell to 833 MHz. The ring keeps M14, M15
   and M39 at a third of their width (16, 64 and 16 um) and M11 and M13 at
   a quarter (1 and 1.05 um in two fingers), at L=2: the ring bench at ss
   -40 C 1.71 V gives a top of 866 MHz and an overlap of 7.6%, and the
   estimate at ff 125 C 1.71 V puts the ring stages at 7.27 ps and the
   control current at 7.78 ps, 11.56 ps in all. The ring's sign-off area
   stays 16,679 um2. The largest source left is M16 (3.85 ps), whose size
   is tied to the stages' current sources.

9.4 Pump and skew at the crossings
   The model bench's pump measurement, fed by the bias block, gives the
   currents below (single-point model bench runs with the pump reference of
   9.1; the pump does not depend on the ring). Icp R stays within 1.161 to
   1.201 V at every corner and crossing, where it ran from about 1.0 to
   1.7 V before.

   ==================  ========  ========  =========  ========  ========
   Point               Icp (uA)  up - dn   R (kOhm)   Icp R     vdd (V)
                                 (%)                  (V)
   ==================  ========  ========  =========  ========  ========
   tt 25 C             34.35     0.44      34.46      1.184     1.80
   tt -40 C            34.81     1.77      33.53      1.167     1.71
   tt 125 C            32.29     2.27      36.57      1.181     1.71
   ss 125 C            29.05     0.77      40.27      1.170     1.71
   ss -40 C            31.45     2.62      36.93      1.161     1.71
   ff -40 C            40.58     1.48      29.58      1.201     1.89
   ff -40 C            39.73     2.15      29.58      1.175     1.71
   ff 125 C            37.09     3.51      32.27      1.197     1.71
   ==================  ========  ========  =========  ========  ========

   The skew bench (PFD to transconductor with the bias block) at 1.71 V met
   pump_offset and pump_dead_zone at all six crossings: offsets of 7.91,
   16.15 and 0.75 ps at tt, ss and ff -40 C and 5.47, 2.66 and 0.93 ps at
   125 C (limit 20 ps), and dead-zone ratios of 1.22, 1.02, 0.98, 0.91,
   0.95 and 0.96 in the same order (at least 0.5).
