.. ============================================================================
.. proportional_path.rst   gain, filter and offset of the proportional path
.. ============================================================================

Proportional path
=================

1. Design
---------

The PFD drives a cascoded charge pump of nominally 34 uA at tt (15 source
fingers against 4 in the reference stacks, from the 9.1 uA icp_ref line) into
vp. The icp_ref line sums the bias block's PTAT and VGS currents, both set by
res_high_po resistors, so Icp·R is a ratio of resistors times a voltage near
1.18 V at tt, within 1.161 to 1.201 V at every corner and crossing. Rfilter (res_high_po, L=33.7) and Cfilter (cap_mim_m3_1, 15.7 x 15.7 um)
sit in parallel from vp to vcm, and the transconductor turns vp against vcm
into a current at the ring's summing node. Below the ripple pole the
crossover is fc = Icp·R·Kp/(2π·N), where Kp is the ring frequency per volt at
the transconductor input.

Each pump current is steered at the cascode drain, into vp or into a node of
its own (idle) that a five-transistor follower holds at vcm. vcm therefore
carries no pump current, and the vcm divider in the bias block keeps its
value under mismatch. A dlygate4sd1_1 in the PFD reset path keeps the UP and
DN pulses above 0.25 ns at ff.

2. Loop gain per corner
-----------------------

The table below gives the measured gain figures and the crossover formed
from them at the ratios 16 (800 MHz) and 10 (500 MHz). It and the crossing
figures of this document were measured before the pump reference took the
VGS current and before the transconductor's tail units were widened. The
pump currents since then are in doc/failures.rst 9.4, and the model bench of
each sign-off run prints Kp, Icp, R and C at every corner and crossing. All figures are from
schematic netlists. Kp comes from the gm bench (transconductor, ring, DAC and
bias block, code searched for the target frequency), Icp from the skew bench
(mean of the up and down charge slopes, bias block in place), and R and C
from the admittance at vp on the pump bench (C includes the switch and wire
capacitance at vp).

.. list-table::
   :header-rows: 1

   * - Corner
     - Kp 800 MHz (MHz/V)
     - Kp 500 MHz (MHz/V)
     - Icp (uA)
     - R (kOhm)
     - C (pF)
     - Icp·R (V)
     - fc, N=16 (MHz)
     - fc, N=10 (MHz)
     - Ripple pole (MHz)
   * - tt
     - 99.8
     - 71.2
     - 38.8
     - 34.46
     - 0.515
     - 1.34
     - 1.33
     - 1.51
     - 8.97
   * - ss
     - 82.8
     - 62.0
     - 41.9
     - 40.27
     - 0.580
     - 1.69
     - 1.39
     - 1.67
     - 6.81
   * - ff
     - 120.1
     - 80.2
     - 37.7
     - 29.59
     - 0.454
     - 1.12
     - 1.33
     - 1.42
     - 11.86

Kp does not scale exactly with frequency: Kp/f is 0.125 per volt at 800 MHz
and 0.142 per volt at 500 MHz at tt, so fc is 14% higher at ratio 10. The
crossover must stay within 0.85 to 2.2 MHz and the ripple pole within 6.8 to
12 MHz. The ripple pole is set to 9 MHz at tt because the kit's resistor and
capacitor corners move RC by +32% at ss and -24% at ff, which leaves it
0.2 and 0.1 MHz inside those limits.

The codes that the gm bench found for the two targets are listed below for
the fitted model.

.. list-table::
   :header-rows: 1

   * - Corner
     - 800 MHz band and code
     - 500 MHz band and code
   * - tt
     - 4, 491
     - 1, 367
   * - ss
     - 5, 688
     - 1, 737
   * - ff
     - 2, 785
     - 0, 529

3. Offset and dead zone
-----------------------

The skew bench drives the PFD, retimer, pump and transconductor from kit
buffers with the bias block and DAC in place and the ring as the
transconductor's load, holds vp at vcm, and reads the net pump charge of
each reference cycle while the divider edge walks by 5 ps a cycle. The
source skew runs from -49.3 to +50.7 ps. At the PFD inputs this is about
-64 to +39 ps, because ref_in also carries the mux input. Skew is the
divider edge less the reference edge at the PFD inputs, so a positive null
means the reference must lead. The results are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Null (ps)
     - Slope at zero over end slope
     - UP and DN width at zero skew (ps)
     - Retimer decision (ps)
   * - tt
     - -0.1
     - 1.00
     - 387 and 396
     - -12.4 to -7.9
   * - ss
     - -1.5
     - 0.96
     - 565 and 579
     - -10.1 to -5.3
   * - ff
     - +6.0
     - 0.87
     - 277 and 285
     - -11.2 to -6.0

The project rows pump_offset (null within 20 ps) and pump_dead_zone (slope
ratio at least 0.5) hold these figures. The retimer decision is the pair of
skews between which lead changes. The bench has no mismatch in these runs.

4. vcm and the transconductor tail
----------------------------------

The vcm bench solves the operating point of the bias block, DAC, PFD, pump,
retimer, transconductor and ring with pump_en low, so that both idle
currents flow. At ss over ten mismatch samples (fixed seeds) the figures
below were printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Sigma
   * - vcm (V)
     - 0.849
     - 0.857
     - 0.002
   * - Tail drain-source voltage (V)
     - 0.589
     - 0.599
     - 0.003
   * - idle less vcm (mV)
     - -33.2
     - +8.1
     - 11.8

The follower's own offset sets the idle node's distance from vcm. While vp
sits at vcm the pump's cascode drains move by that much each time a switch
changes over, which moves charge into vp.

The skew bench was run at ss on two mismatch samples (fixed seeds 1 and 2),
with the results below. The null moves by 12 to 19 ps from the nominal run,
and one sample is beyond 20 ps. In both samples the UP current is 3 to 5%
above the DN current, over pulses 0.58 ns wide, and the idle node is 11 to
13 mV above vcm, so the cascode drains give charge to vp at each switch
change. Both push the null the same way, and these runs do not separate
them. A smaller follower offset and a shorter reset delay at ss are the
next steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
   * - Null (ps)
     - -20.8
     - -14.0
   * - Slope at zero over end slope
     - 0.93
     - 1.01
   * - Icp up (uA)
     - 39.8
     - 42.2
   * - Icp down (uA)
     - 37.9
     - 41.0
   * - idle less vcm (mV)
     - 11.4
     - 13.2
   * - Tail drain-source voltage (V)
     - 0.599
     - 0.603

5. Corner crossings
-------------------

The pump, skew and gm benches were run once, outside CI, at the crossings
that the specification's ranges allow: slow process at -40 °C and 1.71 V,
and fast process at 125 °C and 1.71 V. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 °C, 1.71 V
     - ff, 125 °C, 1.71 V
   * - Kp 800 MHz (MHz/V), band and code
     - 89.3, band 7, code 994
     - 113.4, band 2, code 682
   * - Kp 500 MHz (MHz/V), band and code
     - 62.7, band 3, code 252
     - 75.5, band 0, code 573
   * - Icp from the skew bench (uA)
     - 28.8
     - 54.2
   * - R (kOhm) and ripple pole (MHz)
     - 36.9 and 7.43
     - 32.3 and 10.87
   * - fc, N=16 and N=10 (MHz)
     - 0.94 and 1.06
     - 1.97 and 2.10
   * - Null (ps) and slope ratio
     - -16.1 and 0.95
     - +3.9 and 0.93
   * - Tail drain-source voltage at 800 MHz (V)
     - 0.27
     - 0.76

These benches still work at both crossings, with three figures near their
limits. Icp rises with temperature (28.8 to 54.2 uA) while Kp moves much
less, so fc spans 0.94 to 2.10 MHz against the plan's 0.85 to 2.2 MHz. At the slow, cold crossing the
ring needs code 994 of band 7 for 800 MHz, and the transconductor tail has
0.27 V across it at that current (gm bench), which is at the edge of
saturation. The null at that crossing is 16 ps without mismatch. The mux,
retimer, bias, DAC and output buffer benches were not run at the crossings.


6. Answer in the closed loop
----------------------------

The transistor run of the loop bench reads the pump's answer to the edge
error in each of its reference cycles. vp less vcm is read 0.3 ns before
the earlier of the two compared edges and 1.5 ns after the later one, when
both pulses have ended. The step between the two readings is fitted, with
an offset, to the cycle's edge error (divider less reference) and to vp's
offset before the pulses, which the filter decays across the window. A
lagging divider widens UP, whose source charges vp, so the error's
coefficient must be positive by more than three standard errors (project
row lock_pump_sign). The null is the error at which the fitted step
vanishes with vp at vcm, and it must lie within the 20 ps that pump_offset
holds on the skew bench (project row lock_pump_null).

The coefficient is near Icp/C (75 mV/ns at tt from section 2) less the
decay between the charge and the second reading. The figures below come
from the transistor bench (schematic), in runs pumpsign_tt, pumpsign_ss
and pumpsign_ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coefficient (mV/ns)
     - Standard error (mV/ns)
     - Null (ps)
     - Edge errors of the run (ps)
   * - tt
     - 60.8
     - 0.4
     - 2.6
     - +17 to +747
   * - ss
     - 60.9
     - 0.3
     - 1.5
     - -205 to -55
   * - ff
     - 27.7
     - 15.3
     - none
     - +1269 to +11074

At ff the run started 1268 ps off (Design failures, 5.19). The divider
edge reached the PFD after its release and opened a DN pulse of 19.6 ns,
and from then on each reference edge ended the DN pulse that the divider
edge before it had opened. vp stayed 0.59 to 0.77 V below vcm while the
paired error grew, so the row is missed there and the null has no figure.
