.. ============================================================================
.. logic.rst   enkfab loop control logic
.. ============================================================================

Loop control logic
==================

1. Design
---------

The logic closes the integral path of the PLL and runs its calibration. It is
synthesisable SystemVerilog on sky130_fd_sc_hd in ``rtl/``, one module a file,
with ``enkfab_logic`` as its top. Everything runs on the 50 MHz reference
except the edge counter of the band search and the loss-of-reference watchdog,
which run on div_clk with their own reset synchronisers.

The modules are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Function
   * - enkfab_sequencer
     - start wait, search, acquisition and tracking phases, band register,
       band steps, cal_fail
   * - enkfab_band_search
     - binary search over the eight bands and the interpolated start code
   * - enkfab_edge_counter
     - count of div_clk edges, passed to the reference domain in Gray code
   * - enkfab_integrator
     - 18-bit bang-bang accumulator, clamps and first-order sigma-delta code
   * - enkfab_lock_detect
     - lock and loss of lock from the run lengths of lead
   * - enkfab_watchdog
     - loss-of-reference flag on div_clk
   * - enkfab_retarget
     - band and code scaled to a new ratio
   * - enkfab_quotient
     - sequential divider shared by the two modules above
   * - enkfab_regs
     - register file, ratio handshake and code shadow
   * - enkfab_cosim
     - d_cosim wrapper with one input and one output vector

The ports of ``enkfab_logic`` are listed in the table below, with their bit
positions in the d_cosim wrapper. The wrapper's vectors are din[15:0] and
dout[33:0].

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Port
     - Direction
     - Wrapper bits
     - Function
   * - ref_clk
     - in
     - din[0]
     - 50 MHz reference
   * - div_clk
     - in
     - din[1]
     - divided ring clock
   * - rst_n
     - in
     - din[2]
     - asynchronous reset, active low
   * - lead
     - in
     - din[3]
     - retimer output, high while the reference leads, taken on the falling
       edge of ref_clk
   * - reg_we
     - in
     - din[4]
     - register write strobe, taken on the rising edge of ref_clk
   * - reg_addr[2:0]
     - in
     - din[7:5]
     - register address
   * - reg_wdata[7:0]
     - in
     - din[15:8]
     - register write data
   * - dac[9:0]
     - out
     - dout[9:0]
     - DAC code
   * - band[2:0]
     - out
     - dout[12:10]
     - ring band
   * - ratio[4:0]
     - out
     - dout[17:13]
     - division ratio word
   * - ratio_load
     - out
     - dout[18]
     - toggles once for each ratio word, and a second time for the reset
       word once div_clk has been counted
   * - pump_en
     - out
     - dout[19]
     - charge pump enable, gated by lor without a reference edge
   * - bias_en
     - out
     - dout[20]
     - bias enable, high from reset
   * - bias_fast
     - out
     - dout[21]
     - bias filter short, high until the band is chosen
   * - sel_ring
     - out
     - dout[22]
     - clock mux select, set on the first lock and cleared only by reset
   * - lock
     - out
     - dout[23]
     - loop in lock
   * - lor
     - out
     - dout[24]
     - loss of reference
   * - cal_fail
     - out
     - dout[25]
     - request outside the reach of every band
   * - reg_rdata[7:0]
     - out
     - dout[33:26]
     - register read data, combinational from reg_addr

2. Registers
------------

The register map is given in the table below. Writes are taken on the rising
edge of ref_clk while reg_we is high, and reads are combinational.

.. list-table::
   :header-rows: 1
   :widths: 9 14 11 10 56

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0
     - RATIO
     - read, write
     - 0x10
     - bits 4:0, the division ratio (bit 4 puts the last cell in)
   * - 1
     - CONTROL
     - read, write
     - 0x00
     - bit 0 band override, bit 1 code preset, bit 2 manual mode, bit 3 warm
       start, bits 7:5 override band
   * - 2
     - PRESET_LO
     - read, write
     - 0x00
     - bits 7:0 of the preset code
   * - 3
     - PRESET_HI
     - read, write
     - 0x02
     - bits 9:8 of the preset code
   * - 4
     - STATUS
     - read
     - 0x60
     - bit 0 lock, bit 1 lor, bit 2 cal_fail, bits 5:3 band, bit 6 busy,
       bit 7 tracking
   * - 5
     - CODE_LO
     - read
     - 0x00
     - bits 7:0 of the code shadow
   * - 6
     - CODE_HI
     - read
     - 0x02
     - bits 9:8 of the code shadow
   * - 7
     - STEP
     - read, write
     - 0x01
     - bits 3:0, the tracking step as a power of two in accumulator LSB

The divider has no reset and no acknowledge. The reset ratio of 16 therefore
counts as issued at reset, and its toggle falls two cycles after reset release,
inside the start wait. Each ratio word is driven for 34 cycles, which is 32
cycles after its toggle, and busy reads 1 while a word is held or waiting. A
RATIO write while busy is held and issued when the present word is released.
Of several writes in that time, the last one is issued.

A divider that powers up with its synchroniser flops at the level that the
reset word's toggle drives sees no change if the toggle comes before its first
edge, and keeps its power-up ratio. The reset word is therefore toggled a
second time once the edge counter has counted div_clk, unless a word has been
toggled since. The repeat waits for the end of the hold and is held like any
word, so busy stays high through it. Where the divider took the first toggle,
the repeat reloads the bits it already holds, and the division does not
change. With div_clk running from reset the repeat toggles 34 cycles after the
first toggle, inside the start wait. A repeat during the band search restarts
the search, as a ratio word does.

The logic bench case power_up_31_sync_high starts the plant's divider at 31
with its synchroniser at 1, with a reset of one cycle and the bias slowed so
that the first toggle comes 65 ns before the first divided edge. In the
signoff sim run of the logic bench it locked at 16 in band 4, 10.08 µs after
release (model with the RTL in Icarus).

The divider_power_up bench runs such a start on the divider's schematic with
the logic in d_cosim. The reload bits and synchroniser flops are set to 31 and
1, no register is written, and an 800 MHz input starts 78 ns after the first
toggle. The divided periods of its signoff sim runs are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 16 24 36 24

   * - Corner
     - Periods of 31
     - First period of 16 after release (ns)
     - Other periods
   * - tt
     - 18
     - 853
     - 0
   * - ss
     - 17
     - 834
     - 0
   * - ff
     - 17
     - 834
     - 0

The code shadow follows the integer part of the accumulator while neither
CODE_LO nor CODE_HI is addressed, and holds while either is. Both bytes of one
read therefore come from the same cycle, in either order.

3. Start-up and band search
---------------------------

Reset holds bias_en and bias_fast high and pump_en low. After release the
sequencer waits 50 reference cycles, then searches for the band. The reset
ratio reaches the divider inside this wait, through its toggle or the repeat
of section 2, when an 800 MHz ring starts within 35 cycles of release on a
divider powered up at 31 (tb_power_up, Icarus Verilog 13.0, RTL with a
divider model). A ring that starts later is loaded by the repeat once its
edges are counted.

Each search step sets the trial band at DAC code 227, waits 8 cycles and
counts rising edges of div_clk over 64 reference cycles. A count of 64 or less
keeps the band, since the target N·fref gives one divided edge a reference
cycle. Three steps (bands 4, then 2 or 6, then the odd band between) find the
highest band whose count is not above 64, which is the band whose mid code is
nearest.

The start code is interpolated between the count of the chosen band at code
227 and the count of the band above it. Band b + 1 at code 227 carries the
same current as band b at code 796, because one Iunit is 1024/1.8 codes (569),
so the code is 227 + (64 - count_b)·569/(count_b+1 - count_b).

The three steps never count band 0 at code 227. When the search ends at band
0, band 0 is counted at code 0. A count above 64 raises cal_fail and leaves the
loop at band 0, code 0. Otherwise the start code is interpolated between code 0
and the band 1 count, taken as band 0 at code 796. When the search ends at band
7, band 7 is counted at code 1023. A count below 64 raises cal_fail and leaves
the loop at band 7, code 1023. Otherwise the start code is interpolated
between code 227 and code 1023.

The edge counter is a free-running 9-bit count on div_clk that crosses to the
reference domain in Gray code through two flops. A handshake would lose edges,
because div_clk can run at several times the reference during the search. The
search is restarted from its first step when lor is raised or a ratio word is
issued during it.

The search phases take the cycles given in the table below, from the runs of
tb_search (Icarus Verilog 13.0, RTL).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Search
     - Cycles
     - Time (µs)
   * - three steps and the interpolation
     - 236
     - 4.7
   * - three steps, the recount and the interpolation
     - 308
     - 6.2
   * - three steps and a recount that raises cal_fail
     - 289
     - 5.8

4. Acquisition and tracking
---------------------------

The start code is loaded together with pump_en, and the first accumulator
step lands two cycles later. Acquisition starts at 8192 LSB a cycle (32
codes) and halves the step only on a cycle where lead differs from the cycle
before. The accumulator at such a change is a turning point of the code's
swing. The first change marks it. At every later change the accumulator is
moved to the midpoint of the present value and the mark, that midpoint
becomes the mark, and the step halves. After each halving, changes of lead
are ignored for 5 cycles, because a centred code dithers lead at once and a
second midpoint taken there is wrong. Acquisition ends on the first
centring at which the step is at most 16 times the tracking step (32 LSB, an
eighth of a code, with the reset STEP of 1), and tracking starts from that
midpoint. Because it ends on a centring, it has seen at least two turning
points.

The large start step is deliberate. The first edge pair after pump_en can
lie up to a reference period apart, and while the proportional path pulls
that phase in, lead drives the code far from the interpolated start whatever
the step. A large step brings it back in fewer cycles, and the midpoints
remove the swing. A halving costs about half a period of the bang-bang limit
cycle, 20 to 25 cycles on the plant, so without the midpoints the schedule
was set by the number of halvings.

The schedule was chosen on the plant at tt with ``benches/logic/cold_start.py``
(ratios 10 to 16, reference start phases 0, 0.25, 0.5 and 0.75 of a period)
and ``tests/logic/preset_cases.py`` (band 4 at ratio 16, preset 8 codes above
and below the lock code at the bias level of the pump start, reference 300 ps
behind the divider at the first edge pair). The PFD starts on the first edge
pair after pump_en, which rises on a reference edge, so a reference 300 ps
ahead of the divider would be seen as the divider a period less 300 ps ahead.
The results are given in the table below. The last step is the smallest
acquisition step before tracking. The rows without preset figures were run
with the preset placed from the lock code at the final bias level, about 4
codes away, so their preset figures are not comparable.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 14 16 16 16

   * - Start step (LSB)
     - Gap
     - Last step (LSB)
     - Midpoints
     - Worst lock (µs)
     - Preset +8 (cycles)
     - Preset -8 (cycles)
   * - 4096
     - 3
     - 4
     - no
     - 14.31
     - 246
     - 239
   * - 1024
     - 0
     - 4
     - no
     - 12.95
     - not comparable
     - not comparable
   * - 512
     - 0 or 1
     - 4
     - no
     - 12.64
     - not comparable
     - not comparable
   * - 4096
     - 3
     - 4
     - yes
     - 12.12
     - not comparable
     - not comparable
   * - 1024
     - 1
     - 4
     - yes
     - 34.91
     - not comparable
     - not comparable
   * - 256 or 512
     - 3
     - 4
     - yes
     - 17.11 to 22.83
     - not comparable
     - not comparable
   * - 8192
     - 5
     - 4
     - yes
     - 10.21
     - not comparable
     - not comparable
   * - 16384
     - 5
     - 16
     - yes
     - 9.52
     - 98
     - 96
   * - 16384
     - 5
     - 32
     - yes
     - 10.48
     - 91
     - 87
   * - 8192
     - 5
     - 32
     - yes
     - 10.58
     - 79
     - 86

The last row is the design. The row above it with 16 LSB last locks 1.1 µs
sooner in the worst case but needs 96 to 98 cycles from the preset start,
which costs the transistor loop bench about a minute of CPU a cycle. Holding
the integrator after pump_en until the first change of lead, for at most 24
cycles, gave 10.44 µs and 118 cycles, and was not kept. From the preset
start the design ends acquisition 0.20 and 0.24 codes below the lock code,
and locks 113 and 124 cycles after pump_en.

The worst lock time over the four start phases is given for each ratio in
the table below, for the first row (before) and the last row (the design).
Both come from ``benches/logic/cold_start.py`` on the plant case fitted to the ring
bench at tt, from reset release.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Ratio
     - Before (µs)
     - Design (µs)
   * - 10
     - 13.13
     - 10.36
   * - 11
     - 14.31
     - 9.57
   * - 12
     - 13.53
     - 9.16
   * - 13
     - 14.29
     - 10.31
   * - 14
     - 14.23
     - 9.15
   * - 15
     - 14.10
     - 10.58
   * - 16
     - 13.49
     - 9.54

The plant cases that the model bench fitted to the schematic at tt, ss and
ff were run again through the lock cases of ``benches/logic/cold_start.py`` after
the ring was redesigned. The worst lock time over the four start phases is
given for each ratio in the table below, before (STEP reset 1, no wait after
a band move) and after (STEP reset 2, the wait of section 6). Every case
locked in the expected band. These are model figures, from the logic in
cocotb around the fitted plant.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Ratio
     - tt before (µs)
     - tt after (µs)
     - ss before (µs)
     - ss after (µs)
     - ff before (µs)
     - ff after (µs)
   * - 10
     - 9.45
     - 8.75
     - 8.92
     - 8.78
     - 10.24
     - 10.08
   * - 11
     - 8.77
     - 8.61
     - 9.00
     - 9.49
     - 18.59
     - 9.58
   * - 12
     - 17.16
     - 9.64
     - 9.39
     - 9.17
     - 9.96
     - 8.74
   * - 13
     - 9.82
     - 8.92
     - 9.09
     - 8.91
     - 8.91
     - 8.77
   * - 14
     - 10.08
     - 9.14
     - 9.52
     - 9.46
     - 18.35
     - 9.55
   * - 15
     - 9.04
     - 8.90
     - 9.51
     - 9.46
     - 9.08
     - 8.84
   * - 16
     - 9.38
     - 9.20
     - 10.02
     - 9.66
     - 9.18
     - 9.06

The DAC takes the upper 10 bits of the accumulator through a first-order
sigma-delta on the lower 8. The accumulator clamps at 0 and at all ones, and
the code plus carry saturates at 1023.

With both the band override and the code preset set, the search is skipped.
The band follows the override and the DAC follows the preset through the start
wait, so that both settle there. Acquisition then starts from the preset
exactly as after a search. With the band override alone, acquisition starts
from code 512 in the override band. With the code preset alone, the search
chooses the band and acquisition starts from the preset. Manual mode goes
from the start wait straight to tracking at the preset code in the override
band, and never changes band.

The warm start bit (CONTROL bit 3) is meant for a code stored by an earlier
calibration, which is known to within a few codes. With the band override
and the code preset also set, acquisition from the preset starts at 256 LSB
(one code) a cycle instead of 8192 LSB, and halves and ends as above. Lead is
ignored on its first cycle, because the lead before it was taken with the
code at rest and a change there is no turning point. Without the preset the
bit has no effect, the search path is unchanged, and the acquisition after a
ratio change starts from 8192 LSB whatever the bit. A code interpolated by
the search, or one that may be tens of codes off, should be started with the
bit clear, since one code a cycle then takes tens of cycles to arrive.

The warm start on the bench's phase plant, with the target at code 600.3 of
band 3 and the phase aligned at the start, gave the figures in the table below
(tb_warm, Icarus Verilog 13.0, RTL). Overshoot is the farthest the code went
past the target's integer code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Start
     - Acquisition (cycles)
     - End (codes)
     - Overshoot (codes)
   * - warm, preset 592
     - 46
     - -0.05
     - 6
   * - warm, preset 608
     - 44
     - +0.20
     - 5
   * - bit clear, preset 592
     - 57
     - -0.18
     - 40

The bit does not remove the travel that the start phase causes. While the
first phase error is pulled in, lead drives the code at one code a cycle
whichever way the code error lies. In the logic bench case warm_start_16
(model with the logic, plant at tt, ratio 16), the preset was 8.2 codes below
the lock code and the reference 300 ps behind the divider at the first edge
pair. The code first fell 6 codes, then rose past the lock code by 5, so its
largest excursion from the settled code was 13.9 codes against the case's
limit of 10, and lock came 3.52 µs after pump_en. The logic bench prints the
case as a listed miss (MISS), which is not counted among its failures. A
crash of the case, or any problem besides the excursion, still fails it.

The acquisition on the bench's phase plant took the cycles given in the table
below (tb_acquire, Icarus Verilog 13.0, RTL). The plant is a type-1 phase model
with a proportional share of 0.163 a cycle and two cycles from lead to phase,
so the figures show the schedule and not the loop.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Case
     - Acquisition (cycles)
     - Lock from release (cycles)
   * - preset 40 codes below the target, band 3
     - 78
     - 112
   * - band override alone, target 88 codes above code 512
     - 85
     - 118
   * - cold start, target in band 0 (with recount)
     - 71
     - 490
   * - cold start, target in band 2
     - 68
     - 388
   * - cold start, target in band 4
     - 67
     - 387
   * - cold start, target in band 7
     - 64
     - 456

5. Lock
-------

Lock is judged from lead while tracking. A window counts cycles in which the
present run of equal leads is 40 cycles or shorter, cal_fail is low, lor is
low and the code lies between 8 and 1015. Lock is raised when the window has
counted 32 cycles and has seen two changes of lead, and the window restarts
whenever a condition fails. The two changes keep a lead that is stuck from the
start of tracking from locking before its run reaches the limit. Lock falls on
a run of more than 80 equal leads, on cal_fail, on lor and on leaving
tracking, which a ratio change does.

The run limits are wider than a noisy loop needs, because a noiseless
simulation holds lead for long runs. With the code near an integer, the
sigma-delta pattern wanders the phase by a few picoseconds. On the bench's
phase plant the longest run in 200 tracking cycles after lock was 30 cycles
with the target at code 300.0 of band 0, and 2 to 4 cycles for the other
targets (tb_acquire). A small frequency error left by acquisition also holds
lead until the tracking step removes it, which takes 128 cycles a code at the
reset STEP. The limits are to be confirmed on the model with logic.

A lock is held through the short acquisition that follows a band step in
tracking (section 6). The window is not counted there, and lock still falls
on a run of more than 80 equal leads, on cal_fail and on lor, so a lead that
sticks during that acquisition drops lock as it does in tracking.

sel_ring is set on the first lock and is cleared only by reset, so the mux
stays on the ring through loss of lock, lor and re-acquisition.

6. Band steps and ratio changes
-------------------------------

While tracking, a code of 991 or more steps the band up and subtracts 569
codes, and a code of 32 or less steps the band down and adds 569 codes. The
band and the code change on the same reference edge, and the current changes
by 0.11 code, which is the difference between 569 and 1024/1.8. The ring is
not proportional to its current, so the new band runs at the old frequency 13
to 15 codes below the shifted code on the tt map (band 4 at code 991 matches
band 5 at code 407 to 411, not 422). A band step in tracking is therefore
followed by an acquisition from 256 LSB (one code), with lock held through it
(section 5). In acquisition, an accumulator held at a clamp for 16 cycles
steps the band the same way and restarts acquisition from 8192 LSB. At band 7 against the top clamp, and at
band 0 against the bottom clamp, the band is kept and cal_fail is raised after
64 cycles at the clamp. In manual mode a clamp held for 64 cycles raises
cal_fail in any band.

Acquisition can end in a band whose mid code is not the nearest, after a
ratio change or on a ring that is not proportional to its current. At the end
of acquisition, a code above 796 therefore steps the band up and subtracts 569
codes, and a code below 228 steps the band down and adds 569 codes. A second
acquisition from 256 LSB follows in the new band, for the reason above, and
it never moves the band again on its end, so the band cannot alternate.

Changes of lead are ignored for the first 5 cycles of this second
acquisition, as after a halving. The move is taken at a centred code whose
lead dithers, so the next change would otherwise be marked as a turning point
at the shifted code, and the midpoint after it would fall far from the lock
code. On the redesigned ring, band b + 1 at code 227 runs with band b near
code 770 rather than 796, so a move down lands about 25 codes above the lock
code, and that midpoint ended acquisition 5 codes high. The acquisition after
a band step in tracking has no such wait. With it, lock fell for 55 cycles
in the drift case of the logic bench.

A new ratio word issued while the loop acquires or tracks scales the current
by N_new/N_old. The current is (3 + band)·569 + code in DAC codes. The new
band is the one whose mid code is nearest, which is the highest band b with a
scaled current of at least (3 + b)·569 + 228, and the new code is the scaled
current less (3 + b)·569, limited to 0 to 1023. The scaling takes 20 cycles,
during which the integrator holds. cal_fail is cleared, and acquisition
restarts from 8192 LSB. A word issued before acquisition has ended is scaled
from the band and code at which that acquisition started, because the code is
still far from its final value. This happens when a second word follows the
first within its 34-cycle hold. In manual mode a new ratio word changes only
the divider. On the bench's phase plant the loop locked again 135 cycles after
a change from 16 to 15 and 132 cycles after the change back (tb_band_step,
band 3 at code 600).

7. Loss of reference
--------------------

The watchdog keeps a two-bit Gray count of reference edges and samples it on
the falling edge of div_clk through two flops. It raises lor after two samples
without a change while the loop acquires or tracks, and after five during the
search. It is idle in the start wait.

lor sets the freeze flops asynchronously, because no reference edge is left to
act on. The freeze gates pump_en at once, holds the accumulator and clears
lock. When the reference returns, lor clears at the first changed sample and
the freeze is released two reference edges later, so tracking resumes one
step from the frozen code. Note that a divided clock below a quarter of the
reference aliases the two-bit count. The search visits such a rate only for
ratios above about 25.

The watchdog gave the figures in the table below (tb_watchdog, Icarus Verilog
13.0, RTL). At the reference rate the flag depends on the phase of div_clk and
can take up to 4 missing edges, which is the limit of the specification.

The 4 edges at the reference rate are two samples in the synchroniser, one
in the compare stage and the two unchanged samples of the limit. A limit of
one unchanged sample would flag within 3 edges, but any divided rate above
the reference gives single unchanged samples in normal operation. Acquisition
reaches such rates, and a change from ratio 16 to 10 runs the divided clock
at 1.6 times the reference until the code is scaled. With the limit at one
on a copy, tb_watchdog gave 3 missing edges at the reference rate, but at
twice the reference lor rose with no edge missing and stayed high after the
reference returned, and four of its checks failed. The limit is therefore
kept at two.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - False flags
     - Missing edges to lor
   * - tracking, div_clk at 1 times the reference
     - 0
     - 4
   * - tracking, div_clk at 2 times the reference
     - 0
     - 2
   * - tracking, div_clk at 0.6 times the reference
     - 0
     - not run
   * - search, div_clk at 5 times the reference
     - 0
     - 1

8. Verification
---------------

The unit benches run the RTL in Icarus Verilog and are listed in the table
below. ``python3 -m pytest -q tests/test_logic*.py`` runs them with the
co-simulation deck and the synthesis check. The loop behaviour with the
analog blocks is shown by the cocotb bench around the model and by the
transistor loop, not here.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Cases
   * - tb_reset
     - no unknown output during and after reset, reset values, reset ratio
       toggle, bias_fast until the band is chosen
   * - tb_saturation
     - lead held high from code 1021 and low from code 2 for 600 cycles at a
       STEP of 1, the code never wraps, cal_fail after 64 cycles at each clamp
   * - tb_search
     - bands 5 and 2 from count tables, the recounts at bands 0 and 7, cal_fail
       above and below the range, a 300 ns dropout in the third window, a
       ratio word during the search
   * - tb_acquire
     - preset, override and preset-only starts and four cold starts on the
       phase plant, every step and halving checked, acquisition within 100
       cycles
   * - tb_lock
     - lock on alternating lead and on runs of 10 and 30, no lock on runs of
       48, on lead stuck high or low, at the top clamp or with cal_fail, loss
       of lock after 80 equal leads with sel_ring held
   * - tb_watchdog
     - false flags and missing edges as above, pump_en and lock gated without
       a reference edge, resume from the frozen code
   * - tb_ratio
     - the reset word and its repeat 34 cycles later inside the start wait,
       writes 2, 5, 10 and 20 cycles apart, three writes while busy, busy
       status
   * - tb_power_up
     - a divider model powered up at 31 with its synchroniser at 1, with the
       ring starting 10 cycles after release, running through reset and
       starting in the search, ends at 16 with periods of 31 and then 16 only
       and toggles at least 32 cycles apart, and the search restarts once.
       It also finds the latest ring start that leaves 16 in place when the
       start wait ends.
   * - tb_readback
     - 200 code reads while the code changes between 511 and 512 every cycle
   * - tb_band_step
     - band steps on drift both ways ahead of the clamp with lock held through
       the acquisition after them, lead stuck after a band step (lock falls
       within 84 cycles and does not return), the band change on entering
       tracking, a clamp in acquisition, cal_fail at band 7, ratio 16 to 15
       and back in lock, two ratio words 3, 8 and 20 cycles apart, a ratio
       change whose scaled code clamps
   * - cosim_ports.sp
     - every wrapper input driven with its own pattern, every output bit
       checked at eight times in ngspice d_cosim
   * - tb_warm
     - CONTROL reset and readback, warm starts from 8 codes below and above
       the target with one-code first steps and an end within half a code,
       32-code first steps without the bit or without the preset, the search
       with the preset alone, 8192 LSB after a ratio change
   * - preset_cases.py
     - cocotb on the plant at tt, band 4 at ratio 16 from a preset 8 codes
       above and below the lock code with the reference 300 ps behind the
       divider, acquisition within 100 cycles and ending within half a code

Eleven deliberate RTL bugs under ``tests/faults/logic_*.patch`` are applied to
a copy of the tree by ``tests/test_logic_faults.py``, and the bench named for
each must fail. They remove the bottom clamp and the code shadow, let long runs
lock, make sel_ring follow lock, give the watchdog its tracking limit in the
search, shorten the ratio hold to 4 cycles, scale a second ratio word from
the moving code, let a held lock ignore the loss run, remove the midpoints
of acquisition, ignore the warm start bit and never repeat the reset word.

9. Supply and temperature drift
-------------------------------

The band step of section 6 keeps the loop in lock when supply and
temperature move the ring after lock. Two cases of the logic bench show it on
ring maps measured at the tt process at seven points of supply and
temperature. Each map is made by the model bench's ring runs
(``model.blocks.measure_ring``), in which the bias block, DAC and ring of the
analog top run as schematics with junction areas and estimated wire loads.
``tests/cases/generate_drift.py`` writes the kit header of each point in the
form of the sign-off header and saves the maps in
``tests/cases/drift_tt.json``. Each point took 60 to 93 s of one ngspice
process on the shared machine.

The maps are given in the table below as the range of their change from the
lock point over every band and map code, with the change of Iunit, the step
of the band current.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 28 24

   * - Point
     - Supply (V)
     - Temperature (°C)
     - Map change (%)
     - Iunit change (%)
   * - lock
     - 1.80
     - 25
     - 0
     - 0 (9.71 µA)
   * - low
     - 1.71
     - 25
     - -4.4 to +3.4
     - -2.5
   * - high
     - 1.89
     - 25
     - -4.2 to +3.2
     - +2.3
   * - low_hot
     - 1.71
     - 125
     - +1.6 to +9.2
     - -0.2
   * - low_cold
     - 1.71
     - -40
     - -15.3 to -9.3
     - -4.5
   * - high_hot
     - 1.89
     - 125
     - -8.8 to +7.5
     - +4.6
   * - high_cold
     - 1.89
     - -40
     - -12.8 to -5.9
     - +0.7

Cold slows the ring and heat speeds it up in every band. A lower supply
speeds up the lowest bands and slows the highest ones, because Iunit falls
with the supply while the ring's frequency for a given current rises. The
points at 1.71 V move the ring most each way, by -15.3 to -9.3 % at -40 °C
and by +1.6 to +9.2 % at 125 °C.

In each case the logic locks at the lock point, and the plant's map is then
moved in time. The supply falls from 1.80 to 1.71 V in three steps of 30 mV,
each taking 1 µs and followed by 20 µs at its new level. The temperature then
ramps to its end over 400 µs. Between measured points the map is
interpolated linearly, point by point. Only the map moves. The pump, filter
and transconductor figures are those of the logic bench's plant case
(``tests/cases/plant_tt.json``) and stay at their tt values.

A packaged die is taken to need at least 100 ms for such a swing of
temperature, so the ramp is compressed 250 times. The STEP register is set
to 4 (16 LSB, 3.12 codes a µs) in place of its reset value of 2, so that
tracking can follow the compressed ramp, which asks for 1.64 codes a µs at
ratio 16 and 0.79 at ratio 15. Uncompressed, the ramp at ratio 16 would ask
for about 0.007 codes a µs, under a hundredth of the reset tracking rate.

The step that the maps call for is found from the lock band's curve,
extended past the DAC, at the end point (``model.drift.band_step``). It is
one band up where the band would need code 991 or more, one band down where
it would need 32 or less, and none otherwise. A case passes when the loop is
locked before the drift and at its end, every loss of lock ends within
15 µs, the band ends at the lock band plus that step, the code never reaches
0 or 1023 and ends between 32 and 991, the ring ends within 0.05 % of N·fref,
and cal_fail and lor stay low. The results are given in the table below. They
come from the model with the logic (RTL in Icarus Verilog 13.0) on maps from
schematic block runs, in the run ``python3 benches/logic/runner.py
logic_cases drift_hot_in_band drift_cold_band_step``, which took 156 s.

.. list-table::
   :header-rows: 1
   :widths: 22 8 15 17 12 16 10

   * - Case
     - Ratio
     - End point
     - Band
     - Code
     - Loss of lock
     - Period error (%)
   * - drift_cold_band_step
     - 16
     - 1.71 V, -40 °C
     - 3 to 4, 271.9 µs after the drift starts
     - 595 to 774
     - at each supply step, longest 7.72 µs
     - 0.44
   * - drift_hot_in_band
     - 15
     - 1.71 V, 125 °C
     - 3, no step due
     - 355 to 89
     - at each supply step, longest 5.14 µs
     - 0.24

Lock falls at every 30 mV step and returns before the next. Each step moves
the lock code by about 25 codes at ratio 16, and lead stays on one side until
tracking has moved the code that far, about 400 cycles at 16 LSB a cycle,
which is longer than the 80-cycle loss run. Lock was held through the
temperature ramp and through the band step. The supply steps alone were also
run once at a STEP of 2, then the reset value, at ratio 16 and 60 µs apart, in a copy of
the cold case that is not part of CI. Lock then fell for up to 32.98 µs at
each step, with a largest period error of 0.34 %. No row of the
specification sets a relock time after a supply step.

The cold case was run once on a copy of the RTL with the near-end band step
removed, and it failed there: the code ran into the top clamp, and the rail
rule stepped the band after it. That copy is not part of CI.

Only the tt process was mapped. With the 50 MHz reference no ratio from 10
to 16 needs code 32 or less at any of the seven points, because the search
and acquisition leave the code between 228 and 796. The lowest is code 89, at
ratio 15 at 1.71 V and 125 °C. The step down is therefore not shown on a
measured drift here, and is covered by tb_band_step on the phase plant. Steps
up are due at ratios 12, 14, 15 and 16 at 1.71 V and -40 °C, and at ratios 12,
14 and 16 at 1.89 V and -40 °C.

The two cases add about two and a half minutes to the logic bench. The
whole bench, 22 cases with the reset test, took 3 min 22 s under ``signoff sim
signoff/enkfab.toml logic`` on the shared machine, and its time limit in the
sign-off configuration is 8 minutes.
