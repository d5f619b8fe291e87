.. ============================================================================
.. datasheet_template.rst   fixed text of the enkfab datasheet
.. ============================================================================
.. {{generated}}

enkfab clock PLL
================

1. Description
--------------

enkfab is a clock IP on SKY130 that clocks a switch chip's network-on-chip
fabric at 500 to 800 MHz from a 50 MHz reference. It is a hybrid integer-N
PLL. A three-state PFD with a delay in its reset path drives a cascoded charge
pump into a res_high_po resistor and a cap_mim_m3_1 ripple capacitor, and a
transconductor turns that node into the proportional current at the ring's
summing node. A symmetric sampling flop takes the sign of the phase error from
UP and DN, and logic clocked by the reference integrates it into the code of a
10-bit current DAC that feeds the same node.

The pump current is the sum of the bias block's PTAT current and its VGS
current, each set by a res_high_po resistor as the filter is, so the product
of pump current and filter resistor is a ratio of resistors times a voltage
that holds within 1.5% over temperature at each process corner. The
proportional gain then follows the oscillator gain alone.

The oscillator is a three-stage current-starved ring with nfet_01v8_lvt
pull-downs and eight bands. The transconductor's tail mirrors the band and DAC
current, so the oscillator gain tracks the frequency and the loop bandwidth
is the same at every ratio. The feedback divider is a chain of four 2/3 cells,
TSPC at the ring's rate and static CMOS below, whose last cell can be
bypassed. It divides by 8 to 15, or by 16 to 31 with the last cell in, and the
ratio can cross the 15/16 boundary with no short or long period. A glitch-free
mux carries the reference until the first lock and the ring after it, and a
tapered buffer drives the output.

The logic is SystemVerilog on sky130_fd_sc_hd. It contains the start-up
sequencer, a band search that counts divided edges, the bang-bang integral
accumulator with a first-order sigma-delta into the DAC, lock detection, and a
loss-of-reference watchdog clocked by the divided ring clock. A register block
holds the ratio, a band override, a code preset and the status.

2. Pins
-------

The pins of the IP are listed in the table below. Every input and output
swings between vss and vdd except clk_out, which swings to vddo.

==============  =========  ==============================================================
Pin             Direction  Function
==============  =========  ==============================================================
ref_in          in         50 MHz reference, also the logic's clock (ref_clk)
clk_out         out        output clock, 500 to 800 MHz in lock, the reference before it
rst_n           in         asynchronous reset, active low
reg_we          in         register write strobe, taken on the rising edge of ref_in
reg_addr[2:0]   in         register address
reg_wdata[7:0]  in         register write data
reg_rdata[7:0]  out        register read data, combinational from reg_addr
lock            out        loop in lock
lor             out        loss of reference
cal_fail        out        requested frequency outside the reach of every band
vdd             supply     1.8 V supply of the analog blocks and the logic
vddo            supply     supply of the output buffer, 1.8 V in every bench
vss             ground     common ground
==============  =========  ==============================================================

The logic and the analog blocks are joined by the signals in the table below.
The analog top (enkfab_analog) has these as pins, so that the logic can be
co-simulated through d_cosim.

==============  =========  =============================================================
Signal          Direction  Function
==============  =========  =============================================================
band[2:0]       to analog  ring band, band current (3 + band)·Iunit
dac[9:0]        to analog  DAC code, full scale 1.8·Iunit
ratio[4:0]      to analog  division ratio word, bit 4 puts the last cell in
ratio_load      to analog  toggles once for each ratio word
pump_en         to analog  charge pump enable, low while lor is high
bias_en         to analog  bias enable, high from reset
bias_fast       to analog  bias filter short, high until the band is chosen
sel_ring        to analog  clock mux select, set on the first lock, cleared by reset
lead            to logic   retimer output, high while the reference leads
div_clk         to logic   divided ring clock
==============  =========  =============================================================

3. Modes and registers
----------------------

3.1 Start-up
~~~~~~~~~~~~

Reset holds bias_en and bias_fast high and pump_en low, and clk_out carries
the reference. After reset release the sequencer waits 50 reference cycles,
then finds the band by a binary search that counts divided edges over 64
reference cycles at DAC code 227. The start code is interpolated from the
counts, the pump is enabled, and acquisition starts at 32 codes a cycle,
halving its step at each turning point of the code until tracking takes over
at the STEP register's rate. Lock is raised after 32 tracking cycles with no
run of equal leads longer than 40 cycles, and the first lock switches clk_out
to the ring. The mux stays on the ring until the next reset.

A missing reference raises lor within four missing edges. The pump is then
disabled and the code is frozen, so the ring holds its frequency, and tracking
resumes from the frozen code when the reference returns.

3.2 Modes
~~~~~~~~~

The CONTROL register selects the modes in the table below. A ratio is written
to RATIO at any time, and the logic scales the code to the new ratio and
acquires again.

==========================  ===============  ==========================================================
Mode                        CONTROL bits     Start
==========================  ===============  ==========================================================
search                      none             band search, acquisition from the interpolated code
band override               0, band in 7:5   acquisition from code 512 in the override band
code preset                 1                band search, acquisition from the preset code
override and preset         0 and 1          no search, acquisition from the preset in the override band
warm start                  0, 1 and 3       as above, with a first step of one code a cycle
manual                      2                tracking at the preset code in the override band, no band steps
==========================  ===============  ==========================================================

3.3 Register map
~~~~~~~~~~~~~~~~

The registers are listed in the table below. Writes are taken on the rising
edge of ref_in while reg_we is high, and reads are combinational.

=======  =========  ===========  =====  ====================================================================
Address  Name       Access       Reset  Contents
=======  =========  ===========  =====  ====================================================================
0        RATIO      read, write  0x10   bits 4:0 division ratio, 8 to 31 (bit 4 puts the last cell in)
1        CONTROL    read, write  0x00   bit 0 band override, bit 1 code preset, bit 2 manual mode,
                                        bit 3 warm start, bits 7:5 override band
2        PRESET_LO  read, write  0x00   bits 7:0 of the preset code
3        PRESET_HI  read, write  0x02   bits 9:8 of the preset code
4        STATUS     read         0x60   bit 0 lock, bit 1 lor, bit 2 cal_fail, bits 5:3 band, bit 6 busy,
                                        bit 7 tracking
5        CODE_LO    read         0x00   bits 7:0 of the code shadow
6        CODE_HI    read         0x02   bits 9:8 of the code shadow
7        STEP       read, write  0x01   bits 3:0 tracking step as a power of two in accumulator LSB
=======  =========  ===========  =====  ====================================================================

The divider has no reset and no acknowledge. Each ratio word is therefore
held for 34 reference cycles, busy reads 1 while a word is held or waiting,
and a RATIO write while busy is issued when the present word is released. The
code shadow holds while CODE_LO or CODE_HI is addressed, so both bytes of one
read come from the same cycle.

4. Operating range
------------------

{{range}}

5. Results
----------

{{results}}

6. Power
--------

{{power}}

7. Area
-------

{{area}}

8. Plots
--------

The plots are written by the plot scripts in benches/ and layout/ from a
whole sign-off run and the drawn ring (make plots, make layout-plot).

.. figure:: plots/ring_tuning.png

   Ring tuning curves, frequency against DAC current for each band at tt, ss
   and ff (ring bench). The grey band is 500 to 800 MHz.

.. figure:: plots/lock_transient.png

   Lock transient of the loop bench at tt: the transistor run, its DAC code,
   and the settling run with the 1 ns reference step.

.. figure:: plots/phase_noise.png

   Phase noise by source at 800 MHz and tt, an estimate from the ring's
   impulse sensitivity and the blocks' .noise (model bench).

.. figure:: plots/ring_layout.png

   Layout of the drawn ring (build/layout/ring.gds).

9. Changes from the reference synthesizer
-----------------------------------------

The divider technique comes from the 90 nm sub-GHz radio synthesizer of the
thesis *A CMOS Frequency Synthesizer for Wireless Sensor Network
transceivers* (C. M. Ippolito, PhD thesis, University of Catania, academic
year 2010-2011). The
table below lists what enkfab changed and why, with the thesis section that
describes the reference.

======================  ===================================================  =========================================================  ============================================================
Part                    Reference synthesizer                                enkfab                                                     Reason
======================  ===================================================  =========================================================  ============================================================
process and supply      90 nm CMOS at 1.2 V, 1.8 mA (5.3, Table IV)          SKY130 at 1.8 V ±5%, -40 to 125 °C                         the switch chip's process and core supply
oscillator              LC VCO with switched coupled inductors, two          three-stage current-starved ring, eight bands of one       a fabric clock does not need LC phase noise, and a ring is
                        sub-bands from 1.2 to 1.9 GHz (2.2.3, 2.3.2)         Iunit each                                                 small
reference and filter    300 or 600 kHz reference, off-chip filter, 7 kHz     50 MHz reference, on-chip R ∥ C proportional node, 1 to    no external parts, and lock within 15 µs
                        bandwidth (2.2.3)                                    3.5 MHz bandwidth
integral path           charge pump into the off-chip filter (2.2.3, 2.3.1)  bang-bang accumulator in logic and a 10-bit current DAC    no large capacitor, and the code can be frozen, preset and
                                                                                                                                        read
charge pump             source-switched, low-voltage cascode mirrors and     plain cascoded pump on the proportional path alone         its idle currents go into a node held at vcm, and it sets
                        replica bias (2.3.1)                                                                                            only the proportional gain
phase detector          three-state PFD with a delay in the reset path       the same, with the delay sized for the retimer's and       kept
                        (2.3.1)                                              pump's shortest pulse at ff
divider chain           twelve 2/3 cells, TSPC at the high rate and static   four 2/3 cells, TSPC cells 1 and 2 and static cells 3      ratios 10 to 16 serve 500 to 800 MHz from 50 MHz
                        CMOS below, the last two bypassable, ratios 2000     and 4, the last one bypassable, ratios 8 to 31
                        to 3130 and 5000 to 6330 (2.3.3)
ratio word              14-bit channel word (2.2.3)                          5-bit word through a bundled handshake, loaded at the      the ratio crosses 15/16 with no short or long period
                                                                             start of a division cycle
level converter         SCL to CMOS converter ahead of the divider (2.3.3)   none                                                       the ring swings from rail to rail
quadrature              I/Q generator outside the loop (2.3.4)               none, a glitch-free mux and an output buffer               a fabric clock needs one phase
======================  ===================================================  =========================================================  ============================================================

10. Open items
--------------

{{pending}}
