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

Every figure below names the bench that made it and comes from the CI run on a clean clone of the commit "Ring layout: fast and fastb kept off the tail copy's gate and the held gate line; band_release_step met on the extracted ring (failure note 6.3)" (`.ci/run`, 8 cores, 4,017 s). Its ring configuration ended SIGNOFF PASS, and its enkfab configuration SIGNOFF OPEN, with only rows of `signoff/pending` failing. The ring is simulated from its extracted layout in every bench that uses it (section 2.6), and every other block from its schematic (xschem with junction areas and estimated wire loads). Model figures come from the sampled loop fitted at each corner to block runs made in the same bench. `signoff/pending` lists every row not yet met or not yet built.

### 2.1 Rows of the specification

The table below gives each binding figure at tt, ss and ff.

| Figure | tt | ss | ff | Limit | Bench, kind |
|---|---|---|---|---|---|
| Ring, lowest band at code 0 | 290.6 | 290.6 | 285.2 MHz | ≤ 500 MHz | ring, extracted ring |
| Ring, highest band at full scale | 1205 | 1040 | 1403 MHz | ≥ 800 MHz | ring, extracted ring |
| Smallest band overlap | 6.96 | 5.87 | 8.61 % | ≥ 5 % | ring, extracted ring |
| Closed-loop bandwidth, ratios 10 and 16, lowest and highest code | 1.95 to 2.64 | 1.72 to 2.72 | 2.31 to 2.72 MHz | 1 to 3.5 MHz | model |
| Peaking, same cases | 1.18 to 1.498 | 1.07 to 1.42 | 1.11 to 1.41 dB | < 1.5 dB | model |
| Random jitter at 800 MHz, 10 kHz to 25 MHz, estimate | 10.03 | 9.81 | 10.67 ps | < 12 ps (stretch 9) | model, estimate |
| Lock time from reset release, worst of ratios 10 to 16 and four phases | 9.69 | 9.98 | 10.29 µs | ≤ 15 µs | model with the logic |
| Missing reference edges before lor | 4 | 4 | 4 | ≤ 4 | model with the logic |
| Largest period deviation for 20 µs after lor | 1.52 | 1.52 | 1.51 % | ≤ 2 % | model with the logic |
| Pump null, skew of zero net charge | 0.06 | 1.51 | 6.64 ps | project row ≤ 20 ps | skew, extracted ring, no mismatch |
| Pump charge slope at zero over end slope | 1.03 | 0.96 | 0.82 | project row ≥ 0.5 | skew, extracted ring |
| Band current within 1% after bias enable | 0.50 | 0.66 | 0.36 µs | project row ≤ 1 µs | ring_start, extracted ring |
| Band current step at the fall of bias_fast | 0.22 | 0.20 | 0.24 % | project row ≤ 0.5 % | ring_start, extracted ring |
| DAC error at the end of the 1 µs start wait, worst code | 30.9 | 33.4 | 31.0 LSB | project row ≤ 1 LSB, pending | idac_start, schematic |
| DAC error one cycle after a code step | 0.086 | 0.022 | 0.033 LSB | project row ≤ 1 LSB | idac_start, schematic |
| Divider powered up at 31, reset ratio missed and other periods | 0, 0 | 0, 0 | 0, 0 | project rows 0, 0 | divider_power_up, schematic |
| Logic bench failures, cases, unknowns after reset | 0, 24, 0 | | | 0, ≥ 6, 0 | logic, RTL in Icarus |

The divider_power_up bench sets the divider's reload bits to 31 and its synchroniser flops to 1, runs the logic in d_cosim with no register write, and starts an 800 MHz input after the logic's first toggle of ratio_load. The divider must hold 31 until the logic repeats the reset word and then divide by 16 with no other period. The loop bench's rows are given in section 2.2. The mux and divider rows were run at every corner in the same CI run and met. The retimer bench was not run, as no row uses it. The logic bench lists one miss, warm_start_16, in `signoff/pending`.

### 2.2 Closed loop

The table below gives the loop bench's figures from the same CI run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Edge error at the first reference edge after the loop closes | 1027 | 1036 | 996 ps | ≥ 300 ps | settling run |
| Largest edge error, last ten cycles before the step | 27.7 | 31.4 | 14.1 ps | ≤ 100 ps | settling run |
| Drift of the mean edge error over five cycles | 2.82 | 1.56 | 0.04 ps | ≤ 20 ps | settling run |
| Settling time after the 1 ns step, run and model | 320 and 300 | 360 and 340 | 260 and 240 ns | agree within 20 % | settling run, model |
| Peak frequency error after the step, run and model | 4.79 and 5.03 | 4.25 and 4.26 | 6.24 and 6.15 MHz | agree within 20 % | settling run, model |
| Start of the transistor run, code and first edge error | 8 below, 78.5 ps | 8 above, 110.0 ps | 8 below, 74.5 ps | aim 100 ps | transistor run |
| Divided periods not holding 16 ring cycles | 0 | 0 | 0 | 0 | transistor run |
| Oscillator gain regressed from divided periods on vp | 70.1 ± 8.7 | 83.9 ± 9.3 | 110.7 ± 5.1 MHz/V | project row: positive | transistor run |
| Pump answer, step of vp less vcm per ns of edge error | 62.6 ± 0.6 | 59.7 ± 0.3 | 69.3 ± 0.9 mV/ns | project row: positive | transistor run |
| Pump null, edge error at which the step vanishes | 4.9 | 3.9 | 12.5 ps | project row ≤ 20 ps | transistor run |
| Code distance from the preset, last ten cycles over start | 0.057 | 0.098 | 0.025 | project row ≤ 0.5 | transistor run |
| Analog power at 800 MHz, core and output buffer | 2.99 + 3.75 = 6.74 | 2.86 + 3.43 = 6.29 | 3.28 + 4.11 = 7.39 mW | < 14 mW at tt | transistor run, open-loop run |
| Time points a ring cycle, seconds a point | 54.0, 0.061 | 53.9, 0.053 | 54.2, 0.059 | | transistor run, KLU |
| Wall time of the whole bench | 37 | 34 | 39 min | | CI log |

The loop bench (`python3 -m benches.loop loop`, the package `benches/loop`) uses the specification's two-run form, because the whole transistor loop runs at about 40 to 50 ms a time point and 50 points a ring cycle, so the 130 reference cycles that acquisition and settling take from the start below would cost over an hour and a half a corner. Both runs have the logic in d_cosim, and the band override and a code preset 8 codes from the interpolated code are written through the register bus, so the band search is skipped. The ratio is 16 (800 MHz) unless ENKFAB_RATIO gives another, which is then written through the bus as well (`make loop RATIO=10`, `make loop-ratio10`). While the preset's open-loop run goes, a second worker calibrates the settling run's fitted ring at the three codes that run measures. After the preset the transistor run and the settling run go side by side on two workers, since they share only the band, the code, the ring's gains and the logic clock edge on which the pump starts; the transistor run's worker then reads the output buffer's power with the ring selected.

1. Block runs and open loop. The model's block decks measure the ring, DAC, transconductor, pump and filter at the corner, and the tuning map gives the band and a first code for the target frequency. The assembled transistor top then runs with the pump off at that code and 12 codes either side, with the reference running and the mux held on it as in the transistor run, and the code for the target is interpolated to half a code. A second open-loop run at the preset selects the ring in its second segment, and the output buffer's power at the ring's rate is read there once the mux has passed the ring.
2. Transistor run. Every analog block is transistors. It starts from the operating point at the written band and code, which the bench holds on the band and code lines until the logic has taken the register writes and drives the same values, and the bench fails if either line moves before the pump starts. The preset is a warm start (CONTROL bit 3), whose acquisition steps one code a cycle, 8 codes below the interpolated code at tt and ff and 8 above it at ss. The run first stops just before the 50 MHz edges begin, reads the divider and delays those edges so that the first divider edge after the one that starts the pump comes 10 ns after it, clear of the PFD's release (doc/failures.rst 5.33). It stops again when pump_en rises, reads the divider there and moves the later 50 MHz edges so that the first reference edge the PFD compares lies 100 ps from the first divider edge after the stop, on the side that the code's error drives the phase to, then runs 14 reference cycles. The divided period read at the stop must lie within 2% of the open-loop one, or the placement takes the open-loop period; the bench prints how far it lay (start_period_pct). It prints the count of divided periods, the oscillator gain regressed from the divided periods on vp and the code, the pump's answer (the step of vp less vcm across each cycle's PFD pulses, fitted to the edge error and to vp's offset before them) with its null, the code's distance from the preset at the start and over the last ten cycles, the same edge figures under a `_transistor` suffix, the core power, and the solver, time points and seconds a point. The output buffer's share of analog_power_mw is the open-loop figure, because the logic selects the ring only on its first lock, which this run does not reach.
3. Settling run. Every block is transistors except the ring and the divider, which are one phase-domain model that takes the ring's gains and current copies from the corner's block runs, as the fitted model does, and is calibrated on the bias, DAC and transconductor currents after they have settled, at the preset's three open-loop codes (12 codes apart, interpolated to the preset; the two whole codes around the preset when it lies outside them). Its edge reaches div_clk through the divider's own clkbuf_4, loaded by eight kit flops and the divider's wire, as the real divider's does. It runs at steps of at most 50 ps, so that the fitted divider's edge lies within 0.4 ps of its phase. Like the transistor run it starts from the operating point at the written band and code. It starts as acquisition after a band search does, with 32-code first steps, from 8 codes below the preset, and a probe of the same deck at steps of 200 ps, stopped just after the first reference edge that follows pump_en, reads the divider there; where the error lies outside 0.6 to 2 ns the 50 MHz edges are moved so that it becomes 1 ns. It runs 100 reference cycles from the start, takes a 1 ns reference step and runs 30 cycles more. Every corner was within 5 ps of its final error by cycle 76 in the CI run with 150 cycles, and by cycle 82 in the one with 110 and 40 (doc/failures.rst 5.34). The lock rows (lock_error_ps, start_error_ps and lock_drift_ps) take their figures from the ten cycles before the step, and its settling time and peak error are compared with the model fitted to the corner's block runs, at the tracking step that the register block resets to.

Three shortcuts of the settling and transistor runs differ from the product. The logic's clock input has its own kit-buffered source that runs at 1 GHz through reset and the register writes, and from one cycle before the pump starts it carries exactly the reference edges. In both runs it stays at 1 GHz for 40 cycles after the reset's release, past the ratio handshake's last toggle, and runs at 100 MHz only for the last 12 cycles of the start wait, which leaves the divider about 140 ns, three divided periods even at ratio 31, to load its word. The bias enable is held high by the bench from time zero, because d_cosim shows no output until the logic is first clocked and the bias core then needs about a microsecond to start. The logic itself holds bias_en high from reset on, and the bench fails if it ever lowers it. In both runs the band and code lines are held at their written values until the logic drives them.

`make loop-full` runs the transistor run on through the 1 ns step, `make loop-ratio10` runs the loop bench at ratio 10 (500 MHz), and `make loop-fault-pump` and `make loop-fault-lead` run the loop bench at one corner on a copy with a planted fault, passing only if a lock row is missed. None of them is part of CI. `make loop-full` was run once at tt, before the bench was split (schematic, 5754 s). Before the step the largest error of the last ten cycles was 4.2 ps and the drift 0.8 ps, with the code 0.81 codes from the preset, and after the step the frequency peaked 5.17 MHz off, against 5.28 MHz in the fitted model. The first lock, 32 cycles after the step, then selected the ring at the mux, which ran it 0.49 MHz fast and moved the error to -74 ps (doc/failures.rst 5.28). `make loop-ratio10` at ss and ff (schematic) met every lock row at both corners except agree_settle at ff (60.0%), where single-cycle code drops across the DAC's carry into bit 6 kicked the error out of its 50 ps band (doc/failures.rst 5.29). On the split bench at tt (schematic), both fault targets passed. With lead reversed, lock_tt and lock (604,199 ps), lock_settled (34,348 ps), lock_gain_sign, lock_code_travel (2.12) and agree_peak (99.0%) were missed, and again with the settling run at 100 cycles before the step (302,467 ps, 26,970 ps, 2.12 and 98.5%). With the pump disabled, lock_pump_null (1,444 ps) and lock_code_travel (0.97) were missed, while lock_tt and lock (62.5 ps), lock_settled (6.6 ps) and lock_pump_sign (20.6 ± 0.8 mV/ns) were met and the agreement rows had no figure, because the fitted model without pump current never settles. With the settling run at 100 cycles before the step, the same target at tt also missed lock_tt and lock (112.4 ps) and lock_settled (42.9 ps), besides lock_pump_null (1,532 ps) and lock_code_travel (0.92), since the integral path alone had not settled by then.

### 2.3 Jitter estimate

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `model/noise.py` takes the ring's impulse sensitivity from 32 charge kicks of 1 fC in one transient at 800 MHz, and each stage's noise current from .noise at 16 frozen points of the cycle. The control current, the proportional path and the DAC come from .noise of the loop without its clocks, referred to the ring's summing node and turned into frequency noise by the ring's measured gain. The sigma-delta and the bang-bang limit cycle come from the sampled model. Each source is shaped by the fitted closed loop and integrated from 10 kHz to 25 MHz, and the bang-bang gain is linearised at the rms edge error that the same estimate gives, iterated to agreement. The ring runs take the bias and DAC as their measured currents, the three stages are taken as equal, and the NMOS and PMOS starving gates are weighted equally. The reference, divider and PFD add no noise in the estimate.

<!-- jitter table, generated by benches/jitter_table.py; do not edit -->
The table below gives the model bench's estimate by source, in ps rms, from the CI run named in section 2.

| Source | Budget | tt | ss | ff |
|---|---|---|---|---|
| ring stages | 5 | 7.11 | 7.00 | 7.55 |
| control current | 6 | 6.76 | 6.47 | 7.11 |
| proportional path | 3 | 1.05 | 1.05 | 1.03 |
| integral path | 4 | 1.81 | 2.05 | 2.28 |
| total | 12 | 10.03 | 9.81 | 10.67 |

<!-- end of jitter table -->

The ring stages and the control current are over their lines at every corner, while the total stays under 12 ps. The control current is mostly thermal noise of the ring's control diode and mirrors and of the bias block's Iunit output (doc/failures.rst 4.18 to 4.23). The integral path's share is largest at ff, where 800 MHz falls at band 2 near code 633 in the model. `make jitter` runs the estimate alone at one corner with a loop built from the gains that it measures itself.

### 2.4 Plots

`doc/plots/phase_noise.png` (phase noise by source at tt, an estimate), `ring_tuning.png` and `lock_transient.png` (the tt transistor and settling runs) are written by the plot scripts in `benches/` from a whole sign-off run, as `make plots` does. The committed plots were made from the CI run named above. `make plots` also rewrites the jitter table of section 2.3 from the same run, and its `RUN` variable gives the words that name the run.

### 2.5 Divider bench run time

The divider bench runs every ratio from 8 to 31 and eleven 15/16 changes across ±200 ps of the reload edge in one transient of about 1.5 µs at 1.4 GHz, with a stop before each change. It took 2,180 to 2,390 s a corner in the CI run named in section 2, where eleven or twelve simulations shared the eight cores for most of the run. A run of that deck at tt with ngspice's rusage report, made on the shared machine outside CI, took 2,182 s for 130,096 time points, none rejected, and 520,583 Newton iterations. Device evaluation took 75% of the analysis time, factoring 12% and solving 5%.

Each change in the table below was tried on the first 102 ns of the deck at tt (start-up and ratios 9 to 11), outside signoff with the sign-off header. The machine's load varied between runs, so the counts are firmer than the times.

| Change | Points | Rejected | Iterations | Analysis (s) | Kept |
|---|---|---|---|---|---|
| none: Sparse, step bound tin/50, PULSE clock | 8,867 | 0 | 35,300 | 164 | |
| `.options klu` | 8,867 | 0 | 35,300 | 126 | yes |
| only the 13 written vectors saved | 8,867 | 0 | 35,300 | 154 | yes |
| KLU, one transient with no stops | 8,842 | 0 | 35,128 | 135 | |
| KLU, step bound tin/20 | 4,722 | 140 | 22,313 | 82 | no |
| KLU, step bound tin/10 | 4,189 | 297 | 21,520 | 77 | no |
| KLU, step bound tin/5 | 4,127 | 288 | 21,441 | 66 | no |
| KLU, tin/20, sine into the same two inverters | 2,769 | 0 | 15,606 | 51 | no |

KLU gave the same time points and edges as Sparse. Saving only the vectors that the deck reads and writes leaves the waveforms unchanged and lowers the resident memory of a whole run from 2.5 GB to about 0.4 GB. The stops cost 25 points in 102 ns. The waits between stops cannot be cut, because every word is already held for exactly three divided periods, the two synchroniser edges and the loading edge, and the post script measures the last two. Beyond tin/20 the truncation error sets the step, and the PULSE source's four breakpoints a cycle then cost about 40% of the points. With KLU, tin/20 and the sine through a clkinv_8 ahead of the two inverters, which kept the edges at fin within 2 ps of the PULSE's, a whole run at tt read every ratio and change as before, with toggle offsets within 13 ps of the present run, on 42,082 points and 246,046 iterations in 1,126 s. At ss the same deck gave a 17-cycle period after every 15 to 16 load (doc/failures.rst 3.11), so the step bound and the clock stay as they were.

Running the ratio sweep and the 15/16 changes as two halves in parallel has not been built. The four divider rows are locked on figures of the one bench named divider, so the halves would have to run inside one command bench that merges their figures, and that would shorten the wall time but not the CPU time.

The table below gives the bench as committed (KLU and the saved vectors), from `signoff sim` at each corner on the shared machine, on schematic netlists. Every ratio and change, with its toggle offset, reads exactly as in the CI run at every corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| ratios from 8 to 31 with errors | 0 | 0 | 0 | 0 |
| shortest and longest period in 15/16 changes | 15, 16 | 15, 16 | 15, 16 | 15, 16 |
| changes missed, of all changes | 0 of 12 | 0 of 12 | 0 of 12 | 0 |
| time points | 130,096 | 129,859 | 129,846 | |
| Newton iterations | 520,583 | 493,079 | 540,413 | |
| ngspice elapsed time (s) | 1,827 | 1,747 | 1,890 | |

The bench therefore keeps its time points and iterations, and its time fell from 2,182 to 1,827 s at tt on the shared machine, well short of the third that the CI run needs (divider-bench-time in signoff/pending). `python3 benches/run_times.py DIR` prints each bench run's wall time from the file times of its run folder and the times that its logs print.

### 2.6 Drawn ring

The ring, with its band mirrors and switches, the DAC summing node, the transconductor's tail copy, the output inverters and the gate-line filters, is drawn by `layout/ring.tcl`, a Magic script that places the kit's device generators and wires them by computed coordinates (`make layout` writes build/layout/ring.gds). The three stages stand in columns, and the NMOS and PMOS switches of a stage face each other across one band that holds only the gate track. Each stage's output rises beside its switches and feeds the next stage's gates, and r3 returns to the first stage on one metal 4 track. The band legs and their resistors share one common-centroid order with a dummy at each end, the DAC sum mirror is ABBA, and the tail copy, control diodes and PMOS mirror are interdigitated. The bias-release lines fast and fastb run beside the supplies, each other or an empty track, and away from the band current's path and the held gate line, because 2.5 fF from fast to the tail copy's gate once moved the band current 0.65 % when the bias filter was released (doc/failures.rst 6.3). The cell covers 11,740 µm² (ring.area_um2) with 982 fF of extracted wiring (ring.wiring_fF), and each ring node carries 16.6 to 18.2 fF. `doc/plots/ring_layout.png` shows it.

`signoff/ring.toml` signs the ring off alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match in netgen, the planted fault ring_switch_wrong_leg (the band-0 switch wired to the band-1 leg), which LVS must catch, and the row drawn_top on the extracted netlist. Its bench (`benches/ring_top.sp`) runs band 7 at full-scale DAC current, fed through kit PMOS mirrors and loaded by a kit inv_4. The table below gives it from the CI run named in section 2, with the same deck on the schematic from `signoff sim --schematic` outside CI.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Highest band at full scale, -40 °C, extracted | 1096.9 | 863.5 | 1403.5 MHz | ≥ 800 MHz |
| Highest band at full scale, 125 °C, extracted | 1265.8 | 1041.0 | 1531.8 MHz | ≥ 800 MHz |
| Same, -40 °C, schematic | 1191.7 | 937.4 | 1511.5 MHz | |
| Same, 125 °C, schematic | 1382.5 | 1137.8 | 1652.0 MHz | |

The extracted ring runs at 0.92 to 0.93 of its schematic. The first cut, with each ring node on a line across all three columns, ran at 0.76 to 0.81 and missed drawn_top at ss -40 °C with 758.8 MHz (doc/failures.rst 6.1). Every enkfab bench in CI that uses the ring (ring, ring_start, skew, model and loop) simulates its extraction with the fingers of each device merged by `layout/merge_parallel.py`, which at tt gives the same frequency and power as the unmerged netlist at every band and code within 1e-5 (doc/failures.rst 6.2). On it the ring bench took 386 to 438 s a run in the CI run, against 158 to 186 s on the schematic in the run before and about 18 minutes at tt on the unmerged netlist outside CI.

## 3. Set-up and use

The machine needs ngspice 45 with XSPICE, xschem, Magic, Netgen, Verilator, Icarus Verilog, Yosys with its slang frontend, OpenROAD and KLayout, the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the SKY130 kit under `$PDK_ROOT`. The sign-off command `signoff` is a tool the project needs: it runs every bench at its corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The closed loop at the typical corner, which prints the lock error and writes `doc/plots/lock_transient.png`:

```
python3 -m pip install numpy scipy control cocotb matplotlib pytest && make loop
```

The tests, as CI runs them:

```
python3 -m pip install numpy scipy control cocotb matplotlib pytest && make test
```

The logic bench, `python3 benches/logic_bench.py` or `make bench-logic`, runs the RTL in cocotb under Icarus around an event-driven model of the analog loop (`model/plant.py`). The model's tuning map is fitted to the ring bench at tt and committed as `tests/cases/plant_tt.json`, which `tests/cases/generate_plant.py` regenerates. The two drift cases take ring maps at seven points of supply and temperature around tt from `tests/cases/drift_tt.json`, which `tests/cases/generate_drift.py` regenerates from the model bench's ring runs in about ten minutes (doc/logic.rst, section 9). Each case prints PASS or FAIL with the figure that decided it, or MISS for a listed miss, which is written down in `signoff/pending` and not counted among the failures.

`.ci/run` installs the packages, builds the netlists and the logic's co-simulation library from source, runs the tests, runs `signoff run signoff/enkfab.toml` whole and prints `signoff/pending`. `make bench-NAME CORNER=ss` runs one bench at one corner.

## 4. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings against the plan, their fixes and tests |
| doc/logic.rst | the loop control logic, its registers, sequences and unit benches |
| doc/failures.rst | design failures met so far, with cause and fix |
| doc/proportional_path.rst | measured loop gain, filter, pump offset and vcm per corner |
| signoff/pending | every row not met and every part not built, with the reason |
