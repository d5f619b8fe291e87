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
