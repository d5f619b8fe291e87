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
