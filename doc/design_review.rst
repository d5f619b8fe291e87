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
     - Not built yet. The band stepping and a model case that sweeps supply
       and temperature after lock are listed in signoff/pending.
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
     - Partly covered. The transistor lock run fails unless lead reads 1
       with the reference ahead and the error shrinks, and the logic tests
       fix the integrator's sign. The two runs with the code preset 8 codes
       off are listed in signoff/pending.
