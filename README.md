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

Every figure below names the bench and corner that made it. All come from schematic netlists (xschem with junction areas and estimated wire loads); nothing is extracted from a layout yet. The table is the state of the first cut, and `signoff/pending` lists every row not yet met or not yet built.

| Figure | Value | Limit | Bench, corner, kind |
|---|---|---|---|
| Lock error, last ten reference cycles | 59.6 ps | ≤ 100 ps | loop lock run, tt, schematic |
| Analog power at 800 MHz, in lock | 6.06 mW | < 14 mW | loop lock run, tt, schematic |
| Output buffer power into 1 pF | 3.76 mW | budget 4.0 mW | loop lock run, tt, schematic |
| Ring range, lowest band at code 0 | 301.7 / 297.5 / 298.9 MHz | ≤ 500 MHz | ring, tt / ss / ff, schematic |
| Ring range, highest band at full scale | 1267 / 1096 / 1455 MHz | ≥ 800 MHz | ring, tt / ss / ff, schematic |
| Smallest band overlap | 7.18 / 6.03 / 8.89 % | ≥ 5 % | ring, tt / ss / ff, schematic |
| Ring power nearest 800 MHz | 1.32 / 1.26 / 1.50 mW | budget 1.5 mW at tt | ring, tt / ss / ff, schematic |
| Ratios 8 to 31 not dividing exactly | 0 / 0 / 0 | 0 | divider, tt / ss / ff, schematic, 1.4 GHz input |
| Period during 15 to 16 and back | 15 to 16 cycles | 15 to 16 | divider, tt / ss / ff, schematic |
| Shortest mux output phase | 49.2 / 48.9 / 49.3 % | ≥ 40 % | mux, tt / ss / ff, schematic |
| Retimer decision point | -3 ps | project aim under 20 ps | retimer, tt / ss / ff, schematic, no mismatch |
| Oscillator gain Kp at 800 MHz | 102.7 / 82.2 / 127.7 MHz/V | set by the loop | model bench blocks, tt / ss / ff, schematic |
| Pump current, mean of UP and DN | 37.5 / 40.5 / 38.0 µA | set by the loop | model bench blocks, tt / ss / ff, schematic |
| Ripple node R and C | 34.5 / 40.3 / 29.6 kΩ, 0.64 / 0.72 / 0.57 pF | set by the loop | model bench blocks, tt / ss / ff, schematic |
| Ripple pole | 7.2 / 5.5 / 9.4 MHz | plan 6.8 to 12 MHz | model bench blocks, tt / ss / ff, schematic |
| Proportional crossover fc, ratios 10 to 16 | 1.32–1.53 / 1.33–1.64 / 1.43–1.57 MHz | plan 0.85 to 2.2 MHz | model bench, tt / ss / ff, schematic |
| Random jitter at 800 MHz, 10 kHz to 25 MHz, estimate | 16.1 / 15.6 / 17.8 ps | < 12 ps | jitter, tt / ss / ff, schematic, development loop |

The model bench measures the bias block, pump, transconductor, DAC and ring together at each corner and fits the sampled loop to them. Its bandwidth and peaking are printed as design figures until the noise estimate supplies the edge error at which the bang-bang gain is linearised.

| Retimer decision point | -15 ps | project aim under 20 ps | retimer, tt, schematic, no mismatch, after the PFD changes of doc/failures.rst 4.28 and 4.29; ss and ff not re-run |
| Pump null, skew of zero net charge | 0.1 / 1.5 / 6.0 ps | project aim under 20 ps | skew, tt / ss / ff, schematic, no mismatch |
| Pump charge slope at zero over end slope | 1.00 / 0.96 / 0.87 | project aim at least 0.5 | skew, tt / ss / ff, schematic |
| Proportional crossover, N = 16 and 10 | 1.33 and 1.51 / 1.39 and 1.67 / 1.33 and 1.42 MHz | plan 0.85 to 2.2 MHz | gm, skew and pump benches, tt / ss / ff, schematic |

The ring figures were made with bench stand-ins for the bias and DAC currents, and the divider and mux figures with a kit-buffered clock at 1.4 GHz and 800 MHz in place of the ring. The loop bench runs all of them together.

The loop bench makes three runs at each corner, all from schematic netlists. First the assembled transistor top runs open loop with the pump off, at two bands at mid code, then three codes 96 apart and three codes 8 apart in the chosen band, and the code for 800 MHz is interpolated to half a code. The lock run then has every analog block as transistors and the logic in d_cosim. The band override and a code preset 8 codes below the interpolated code are written through the register bus, so the band search is skipped and acquisition starts from the preset as it would after a search. A probe of the same deck, stopped just after the first reference edge that follows pump_en, reads the divider there through the kit buffer at the corner. Where the error lies outside 0.6 to 2 ns, the 50 MHz edges are moved so that it becomes 1 ns. The run goes on for 40 reference cycles and prints the start error, the largest error and the drift of the mean over the last ten cycles, the count, the oscillator gain regressed from the divided periods on vp, the code's distance from the preset at the start and the end, the power once the ring drives the output, and the solver, time points and seconds a point. A run that ends while the error still moves prints its drift and fails lock_settled. The settling run keeps every block as transistors except the ring and the divider, which are one phase-domain model fitted at the corner and calibrated on the bias, DAC and transconductor currents at the preset after they have settled. It starts off in the same way, settles for 60 cycles, takes a 1 ns reference step and runs 50 cycles more, and its settling time and peak error are compared with the model fitted to the corner's block benches.

Two shortcuts of the lock and settling runs differ from the product. The logic's clock input has its own kit-buffered source that runs at 1 GHz through reset and the 50-cycle start wait, which saves about a microsecond of ring time in each of the probe and the run, over an hour a corner, and from one cycle before the pump starts it carries exactly the reference edges. The bias enable is held high by the bench from time zero, because d_cosim shows no output until the logic is first clocked and the bias core then needs about a microsecond to start. The logic itself holds bias_en high from reset on, and the bench fails if it ever lowers it.

`make loop-full` runs the transistor lock run on through the 1 ns step, and `make loop-fault-pump` and `make loop-fault-lead` run the loop bench at one corner on a copy with a planted fault, passing only if a lock row fails. None of them is part of CI.

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `model/noise.py` takes the ring's impulse sensitivity from 32 charge kicks of 1 fC in one transient at 800 MHz, and each stage's noise current from .noise at 16 frozen points of the cycle. The control current, the proportional path and the DAC come from .noise of the loop without its clocks, referred to the ring's summing node and turned into frequency noise by the ring's measured gain. The sigma-delta and the bang-bang limit cycle come from the sampled model. Each source is shaped by the closed loop and integrated from 10 kHz to 25 MHz. The ring runs take the bias and DAC as their measured currents, the three stages are taken as equal, and the NMOS and PMOS starving gates are weighted equally. The reference, divider and PFD add no noise in the estimate. `make jitter` runs the estimate at one corner in about a minute, with a loop built from the gains that it measures itself (Kp, DAC step, Icp, R and C), and writes `doc/plots/phase_noise.png`. The model bench is to call the same estimate with its fitted loop. The table below gives the estimate by source, in ps rms, from the jitter bench with that development loop.

| Source | Budget | tt | ss | ff |
|---|---|---|---|---|
| ring stages | 5 | 9.0 | 9.2 | 9.1 |
| control current | 6 | 13.1 | 12.5 | 14.5 |
| proportional path | 3 | 1.5 | 1.4 | 1.6 |
| integral path | 4 | 1.6 | 1.6 | 4.8 |
| total | 12 | 16.1 | 15.6 | 17.8 |
| rms edge error at the detector | | 16.1 | 15.6 | 17.8 |

The largest device sources left at tt are the control diode XM16 (6.6 ps), the bias block's Iunit output XMOI (6.0 ps), the PMOS gate line's copy XM17 (4.8 ps) and the control mirror XM14 and XM15 (4.0 ps each), mostly thermal noise. The ring stages' share comes from the starving devices. At ff, 800 MHz falls at band 2 and code 541, where the DAC gives 4.2 ps of the integral path. The 3.6 pF on the ring's band reference node delays the band current, which reaches 1% of its final value 1.2, 1.5 and 0.9 us after the bias output starts at tt, ss and ff (a transient of the ring with its stages held, not a bench in signoff/).

The plots `doc/plots/ring_tuning.png` (ring bench, all corners) and `doc/plots/lock_transient.png` (loop bench at tt, both runs) were made from the same CI run by `make plots`.

The ring's mirrors were changed after that run to lower the control-current noise (failure 4.18). The ring, jitter, lock error and power rows above come from single-corner runs of the ring, jitter and loop benches on the new ring, and `doc/plots/phase_noise.png` from the tt jitter run. Both plots of the CI run still show the earlier ring. On the new ring the tt lock run counts no wrong period, corrects with the right sign and ends 59.6 ps from lock (43.6 ps on the earlier ring). The tt settling run still holds the static error of failure 5.7, now 0.86 ns before the step, and does not settle within its record. The ring's measured gain rose, so Kp at 800 MHz is 119 MHz/V at tt (101 MHz/V before) and the DAC step 202 kHz a code (154 kHz), both from the jitter bench.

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

The logic bench, `python3 benches/logic_bench.py` or `make bench-logic`, runs the RTL in cocotb under Icarus around an event-driven model of the analog loop (`model/plant.py`). The model's tuning map is fitted to the ring bench at tt and committed as `tests/cases/plant_tt.json`, which `tests/cases/generate_plant.py` regenerates. Each case prints PASS or FAIL with the figure that decided it.

`.ci/run` installs the packages, builds the netlists and the logic's co-simulation library from source, runs the tests, runs `signoff run signoff/enkfab.toml` whole and prints `signoff/pending`. `make bench-NAME CORNER=ss` runs one bench at one corner.

## 4. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings against the plan, their fixes and tests |
| doc/logic.rst | the loop control logic, its registers, sequences and unit benches |
| doc/failures.rst | design failures met so far, with cause and fix |
| doc/proportional_path.rst | measured loop gain, filter, pump offset and vcm per corner |
| signoff/pending | every row not met and every part not built, with the reason |
