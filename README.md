# enkfab

enkfab is an open clock IP on SKY130 that clocks a switch chip's network-on-chip fabric at 500 to 800 MHz from a 50 MHz reference, at 1.8 V ±5% over -40 to 125 °C. It is a hybrid integer-N PLL. A three-state PFD and a cascoded charge pump form the analog proportional path, and a bang-bang accumulator in logic, clocked by the reference, drives a current DAC as the integral path. The oscillator is a three-stage current-starved ring with eight bands. The feedback divider is a chain of four 2/3 cells, TSPC at the ring's rate and static CMOS below, whose last cell can be bypassed, so that the ratio moves across the 15/16 boundary without a short or long period.

## 1. Block diagram

```
 ref_in ─┬──────────────► PFD ──up/dn──► CHARGEPUMP ──vp──► GM ──iprop──┐
         │                 ▲   │         (R ∥ C to vcm)      ▲ itrack   │
         │                 │   └─► RETIMER ──lead──► [integrator] ─dac─► IDAC ──isum──┤
         │             div_clk                       [sequencer ] ─band──────────┐    ▼
         │                 │                                                     └──► RING ──► CLKMUX ──► OUTBUF ──► clk_out
         │                 └──── DIVIDER ◄──ratio── [registers]                      │         ▲
         │                       (2/3 ×4)  ◄─────────────────────────────────────────┘         │
         └─────────────────────────────────────────────────────────────────────────────────────┘
 BIAS feeds every analog block.
```

Analog blocks are in capitals and the logic is in brackets. Leaf cells are xschem schematics in `xschem/`, the divider and the analog top are SPICE in `spice/`, and the logic is SystemVerilog in `rtl/`.

## 2. Results

RESULTS_TABLE

## 3. Set-up and use

The machine needs ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`. The sign-off command `signoff` is a tool the project needs: it runs every bench at its corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The closed loop at the typical corner, which prints the lock error and writes `doc/plots/lock_transient.png`:

```
python3 -m pip install numpy scipy control cocotb matplotlib pytest && make loop
```

The tests, as CI runs them:

```
python3 -m pip install numpy scipy control cocotb matplotlib pytest && make test
```

`.ci/run` installs the packages, builds the netlists and the logic's co-simulation library from source, runs the tests, runs `signoff run signoff/enkfab.toml` whole and prints `signoff/pending`. `make bench-NAME CORNER=ss` runs one bench at one corner.

## 4. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings against the plan, their fixes and tests |
| doc/failures.rst | design failures met so far, with cause and fix |
| signoff/pending | every row not met and every part not built, with the reason |
