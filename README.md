# ronboost

ronboost is a regulated charge pump for the IHP SG13G2 process. It makes the boosted high level
that a low-voltage global-shutter image sensor drives onto its reset, shutter, anti-blooming and
row-select lines, from one 1.2 V supply. Vout is held at the pixel reset level Vrst plus the live
gate-source voltage of a replica of the pixel reset device, about 2.7 V at the typical corner,
with about a microamp of supply current. Because the threshold is tracked instead of being fixed
at its slow-corner value, the pump moves no more charge than each corner needs.

The loop has no linear amplifier. A replica source follower drops Vout by one Vgs, a clocked
StrongARM comparator compares the follower's output with Vrst once per clock period, and a small
controller either lets the two-stage cross-coupled pump move by one edge or skips the pulse.
rb_pump is drawn in Magic and simulated from its extracted layout in the whole circuit.

```
            vdd                                                     vout (33 pF)
             |                                                          |
 clk ──┬──> rb_ctrl ──sr,sb──> rb_phases ──plate, switch──> rb_pump ────┼──> rb_reservoir
       │       ^   (toggles)                 (regulation and boost slices)|
       │       |                                                          ├──> rb_replica ── vfb
       │       └── dec, rdy ── rb_comparator <── vfb, vrst                |        ^ ibias
       │                          ^ supplied from vout ───────────────────┘
       └───────────────────────── clk (decides on the falling edge)
 rst_n ──> rb_ctrl ──> pgood
```

## Results

rb_pump is simulated from its drawn layout with the capacitance that Magic extracts; the other
blocks are simulated from their schematics with estimated wire loads. Every figure below is from
the sign-off run of `.ci/run` on a clean clone of commit ab26f79, on 8 cores (its `spec/table.md`,
`spec/values.csv`, `report.json` and each run's logs); the CI run of commit 2c0380c gave the
same figures to the digits shown. Each row of the specification is judged at
the corners it names. Figures marked (x) come from runs with the extracted rb_pump, and (m) from
the real-number model. The datasheet, `doc/datasheet.rst`, is the user guide.

CI duration: `.ci/run` took 29.3 minutes (1,756 s) on 8 cores, on a clean clone of commit 2c0380c.
Earlier runs of the same circuits took 30.5 to 35.6 minutes on 8 cores (runs named below the cost table).

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ, powerup `error_mv` (x) | +-75 mV | -6.02 | | | met |
| function, powerup `error_mv` (x) | +-75 mV | -6.02 | -5.68 | -0.51 | met |
| startup, powerup `startup_us` (x) | at most 120 us, slow | 47.5 | 71.5 | 37.5 | met |
| regulation, regulation `error_mv` (x) | +-75 mV | -4.79 | -5.57 | -1.06 | met |
| regulation_mismatch, 8 samples at typ (x) | +-75 mV | -12.12 to -1.90 | | | met |
| ripple, regulation `ripple_mv` (x) | at most 80 mV | 25.6 | 15.9 | 38.2 | met |
| efficiency, regulation `efficiency_pct` (x) | at least 25 % | 34.3 | 35.3 | 26.4 | met |
| efficiency_stretch | at least 45 % at typ | 34.3 | | | stretch, missed |
| supply_current, noload `supply_ua` (x) | at most 1.2 uA at typ | 0.351 | | | met |
| supply_current_stretch | at most 0.6 uA at typ | 0.351 | | | stretch, met |
| droop, rowline `droop_mv` (x) | at most 120 mV | 78.9 | 75.4 | 83.0 | met |
| recovery, rowline `recovery_us` (x) | at most 30 us | 0 | 0 | 0 | met |
| model_agreement, model `vout_error_mv` (m against x) | +-25 mV | +2.46 | -0.34 | +3.03 | met |
| controller_bench, controller `failures` | 0 | 0 | | | met |
| controller_reset, controller `unknown_outputs` | 0 | 0 | | | met |
| flow_violations, flow `violations` | 0 | 0 | | | met |
| slack_slow, slack_fast, flow `slack_slow_ns`, `slack_fast_ns` | at least 0 ns | 0.551, 0.116 | | | met |

The verdict of `signoff run signoff/ronboost.toml` was SIGNOFF PASS: every row met, the lock
clean, and the three planted faults caught. The comparator's inputs swapped gave `error_mv`
-580.9 mV at typ (function_typ), the reservoir built with 6 units in place of 25 gave a ripple of
111.8 mV at fast (ripple), and the full-strength count that never clears gave 3,776 failures of
the controller bench (controller_bench). The verdict of `signoff run signoff/rb_pump.toml` was
SIGNOFF PASS: zero DRC errors in the kit's KLayout decks, an LVS match, 25,397 um2, the row
`pump_current_top` at slow met with 0.766 uA against 0.7 (phases with rb_phases' timing through
1 kOhm), and the layout fault (a cross-coupled pair's gates crossed) caught by LVS.

The model's mean regulated Vout was 2.6978, 2.8188 and 2.5637 V at typ, slow and fast, against
2.6953, 2.8191 and 2.5607 V from the transistors in the model bench's own regulation runs, each
over three whole pulse periods or more (the model bench runs the regulation deck to 31, 25.5 and
35 us). The
stock flow placed and routed rb_ctrl in 1,127 um2 of cells; the slacks are the hold slacks, the
worst at both corners (setup slack is about 398 ns).

All 18 whole-circuit runs, the 3 model-bench regulation runs and the 4 fault runs ran to their
ends. Runs stopping in ngspice are review finding R1. It is not closed outside CI: the offset
sweep of sample 3 in `make comparator-mismatch` stopped while it climbed on purpose through a
vout below the comparator's working range (notes on clock-edge stops and on comparator
regeneration stops in `doc/failures/`, and `signoff/pending`).

A recovery of 0 us means that the mean Vout of every clock period after the row-line step stayed
in the band. `settle_ns` was 498.9 to 499.6 ns in every regulation run, against at least 400.
`pgood_band_mv` was 0 at every corner, so Vout was inside the band whenever pgood rose.
`stress_v`, the largest voltage between two terminals of any sg13_hv device, was at most 2.89 V
(powerup, slow) in the powerup and rowline benches, against 3.3 V.

Each run's cost in the CI run of commit 2c0380c, whose circuits and benches are those of
ab26f79 and which gave the same figures to the digits shown, from its `sim_cpu_s` and `sim_length_us`,
with the runs sharing the 8 cores:

| Bench | CPU s (simulated us) | CPU s a microsecond | Budget |
|---|---|---|---|
| powerup typ, slow, fast | 612 (70), 1,017 (100), 503 (66) | 8.7, 10.2, 7.6 | 480, missed |
| regulation typ, slow, fast | 327 (37), 267 (28), 342 (44) | 8.8, 9.6, 7.8 | 300, 2 of 3 missed |
| regulation, samples 1 to 8 at typ | 309 to 370 (37) | 8.3 to 10.0 | 300, missed |
| rowline typ, slow, fast | 410 (37.7), 471 (41.7), 355 (36.7) | 10.9, 11.3, 9.7 | 300, missed |
| noload typ | 380 (45) | 8.4 | 300, missed |
| model bench typ, slow, fast (fits and regulation, `cost_cpu_s`) | 596, 543, 491 | | |
| faults, patched powerup typ and regulation | 502 (70), and 255 to 298 | | |

The whole of `.ci/run` on a clean clone of commit 2c0380c took 29.3 minutes (1,756 s) on 8
cores with nothing else on the machine, within the 30 minutes aimed at: the spec check 1,180 s
and the faults 556 s, both verdicts SIGNOFF PASS with the three faults caught as above, and
`make test` 126 passed. Earlier CI runs of the same circuits took longer: 1,827 s for commit
0eeec6b, whose regulation deck, powerup and model deck at fast ran 3 to 5 us longer, and 2,131 s
for ab26f79 and 2,138 s for 35a44d1 (documents changed only), whose powerup runs cost up to 21 %
more CPU time on another day. The powerup at slow, which sets the end of the spec check, and the faults, which
follow it, together take 22 to 31 minutes of it, so the aim holds only where the runs cost close
to what they cost here. Two looser step controls for the whole-circuit benches, `chgtol=1e-15`
(commit ff3b6db) and `trtol=7` (commit 79b9a5a), cut a run's cost by about a quarter and a sixth
but each stopped ngspice at the comparator's decision in two or three whole-circuit runs, so
neither was kept (note on simulation cost, attempts 5 and 6). The cost budget and the CI
duration stay in `signoff/pending`.

The controller draws 177 nA at typical and 474 nA at fast (`ctrl_vdd_na` of the ctrl bench,
`signoff sim signoff/ronboost.toml ctrl` at commit 583e7d8), over its budget of 100 and 330 nA
after three recorded attempts; see the note on controller current.

![vout and pgood powering up at typ, slow and fast](doc/powerup_corners.png)

The plot was written by `benches/plot.tcl` from `signoff sim signoff/ronboost.toml powerup
--corner C --samples 0` at commit ab78aed, whose circuits are those of the CI run above, when
the powerup at typ and fast ran to 75 us (`make powerup-corners` now runs them to 70 and 66 us).
`make powerup` draws the typical curve alone.

## Principal budget

Every budget rests on the target, Vrst plus the replica's Vgs at 30 nA, and on what the two pump
slices can deliver at the corners' ends. The target row was printed by `signoff sim
signoff/ronboost.toml replica --corner typ,slow,fast` at commit 474f24c (the replica has not
changed since). The pump rows were printed by `signoff sim signoff/ronboost.toml pump --corner C
--samples 0 --schematic` on the rebuilt pump drive (circuits of commit a407e3a, the bench of
commit fd67ad5; at typ the bench before its clock edges were stacked).

| Figure | typ | slow | fast | Need |
|---|---|---|---|---|
| target, V (replica `target_v`) | 2.702 | 2.826 | 2.563 | slow at most 3.0 |
| regulation slice at the target, uA at one edge a period (pump `i_reg_ua`) | 0.818 | 0.381 | 1.158 | slow at least 0.37 |
| both slices at the top of the band, uA (pump `i_both_ua`) | 1.86 | 0.766 | 2.73 | slow at least 0.7 |
| regulation slice charge per edge at the target, pC (pump `q_reg_pc`) | 0.818 | 0.381 | 1.158 | fast at most 1.2 |
| regulation slice, energy out over energy in, % (pump `pump_eff_pct`) | 71.9 | 77.0 | 62.8 | |

With the holds on the pump's m nodes (commit 1220c81, the same bench command) the pump bench gave
`q_reg_pc` 0.820, 0.386 and 1.157, `i_both_ua` 1.860, 0.778 and 2.728, and `pump_eff_pct`
72.7, 79.2 and 63.2 at typ, slow and fast (note on the floating m node).

The slow target is 0.17 V below the 3.0 V bound. The margins are thin: 3 % on the slow regulation
slice, 9 % on both slices together, and 3.5 % on the fast charge per edge. At the crossing of the
slow process with bcs passives both slow figures fall below their need (note on pump headroom at
the crossing). The whole circuit still meets its rows there: with decks written for that case
by the crossings script of commit 223e7ce (all blocks from their schematics), the powerup bench gave `startup_us` 71.5 and `error_mv` -5.6, the regulation bench
`error_mv` -7.2, `ripple_mv` 14.6 and `efficiency_pct` 42.2, and the rowline bench `droop_mv` 91.0
and `recovery_us` 0, each measured by `benches/measure.tcl`.

## Getting started

You need the tools of this machine's kind on PATH (ngspice, Yosys, Magic, Icarus Verilog, OpenROAD,
tclsh) with the kit in `$PDK_ROOT/ihp-sg13g2` and the stock OpenROAD flow in `$FLOW_HOME`, and the
sign-off command `signoff`, which the project needs and does not contain. Two commands do the whole set-up and the main work:

```
make powerup    # the whole circuit powering up at typical, plot in build/powerup/powerup_typ.png
make test       # the project's own tests; .ci/run calls this after the sign-off runs
```

`make powerup` installs gnuplot-nox from Debian if it is missing, builds the controller netlist
and the rb_pump layout, runs the powerup bench at the typical corner through `signoff sim`, and plots vout and pgood.
`make test` runs the tests of the project's own measurement, fitting, flow-report and record
scripts and of the build's kit checks, and closes with a line of the form `tests: N passed, N failed`.

The full sign-off is `signoff run signoff/ronboost.toml` for the whole circuit and `signoff run
signoff/rb_pump.toml` for the drawn pump (DRC, LVS, its own row and the layout fault), which
`.ci/run` runs as it runs every configuration in `signoff/`. Only a run whose last line reads SIGNOFF PASS is signed off. Every
row, cell and fault that is not met or not built yet is listed in `signoff/pending`, which CI
prints.

The user guide is the datasheet, `doc/datasheet.rst`. These longer runs stay outside CI and write
their results into `doc/`:

| Command | Runs | Record |
|---|---|---|
| `make crossings` | `signoff run crossings/crossings.toml`, every block bench at the crossings of the corners | `doc/crossings.rst` |
| `make comparator-mismatch` | `signoff run crossings/comparator_mismatch.toml`, the comparator over 8 mismatch samples | `doc/comparator_mismatch.rst` |
| `make energy` | the model at fast with the tracked and with the slow corner's target | `doc/energy.rst` |
| `make powerup-corners` | the powerup bench at typ, slow and fast | `doc/powerup_corners.png` |
| `make sweep-load` | the model at typ from 0 to 400 nA of load | `doc/sweeps.rst`, `doc/efficiency_vs_load.png` |
| `make sweep-conditions` | the model at typ from 0 to 70 C and from 1.08 to 1.32 V | `doc/sweeps.rst`, `doc/vout_vs_conditions.png` |
| `make layout-plot` | the layout picture | `doc/rb_pump_layout.png` |

`make model`, `make controller` and `make flow` build and run the model, the controller's benches
and the stock flow alone (`doc/model.rst`, `doc/controller.rst`).

## Benches

Every bench is a plain ngspice deck in `benches/`, run by signoff at the corners of
`signoff/ronboost.limits.toml` (typ: tt, 1.2 V, 27 C; slow: ss, 1.08 V, 0 C, wcs passives; fast:
ff, 1.32 V, 70 C, bcs passives). The whole-circuit decks include `benches/ronboost_bench.inc`,
which ramps vdd from 0 V in 2 us through 1 Ohm, releases rst_n at 3 us, drives clk at 1 MHz (its high level following the supply ramp, as a
clock of the vdd domain) and rst_n through 1 kOhm with 2 ns edges, feeds vrst from 1.8 V through 10 kOhm with 1 pF on the pin,
and sources 10 nA into ibias with 1 GOhm beside it. Each writes its waveforms to `waves.dat`, and
`benches/measure.tcl` turns them into figures as the measurement definitions below give them.

| Bench | Circuit | Figures |
|---|---|---|
| powerup | whole, 200 nA, from 0 V | `error_mv`, `startup_us`, `pgood_band_mv`, `stress_v` |
| regulation | whole, 200 nA, vout precharged 90 mV under the target | `error_mv`, `ripple_mv`, `efficiency_pct`, `settle_ns` |
| noload | whole, no load, vout precharged 60 mV under the target, typ only | `supply_ua` |
| rowline | whole, 200 nA, vout precharged 90 mV under the target, a 1 pF row line switched on by an sg13_hv_pmos | `target_v`, `droop_mv`, `recovery_us`, `stress_v` |
| replica | rb_replica into the comparator's input capacitor | `target_v`, `vgs_mv` |
| comparator | rb_comparator, vfb driven through rb_replica | `vfb_err_mv`, `delay_ns`, `offset_mv`, `rdy_on_v`, `ivout_na`, `ivdd_na` |
| pump | rb_phases and rb_pump from kit toggle flip-flops, vout held (run with `--schematic`, as it probes devices by name) | `q_reg_pc`, `i_reg_ua`, `i_both_ua`, `ratio_reg`, `junction_fwd_v` and its start, regulation and full-strength parts, `well_charge_pc` and its parts, `pwell_fwd_start_v` and `pwell_fwd_ramp_v` (each isolated p-well into its nBuLay) |
| pump_frozen | one slice frozen with its switch gates at the upper rail, firing one edge (`--schematic`) | `frozen_junction_fwd_v` |
| pump_core (in `signoff/rb_pump.toml`) | the extracted rb_pump alone, its phases with rb_phases' measured order and edges through 1 kOhm, vout held at the top of the slow band | `i_both_ua` |
| phases | rb_phases from kit flip-flops, loaded by rb_pump, mode changes | `runt_ns`, `dead_min_ns`, `frozen`, `iphases_na`, and the switch and plate timing that pump_core uses |
| ctrl | rb_ctrl at transistor level through a scripted sequence | `ctrl_vdd_na`, `ctrl_idle_na`, `ctrl_transistors`, `regulation_gate_open`, sequence counts |
| ctrl_clock | the controller's clock gate and eight flip-flops alone, gate open then closed | `clock_open_fc`, `clock_closed_na`, `clock_floor_na` |
| model (command) | the fit decks of each block, the model in Icarus and the regulation deck with the extracted rb_pump | `vout_error_mv`, the fitted parameters |
| model_fit (command) | the fit decks alone, for `make energy` | the fitted parameters |
| controller (command, no corners) | the controller's self-checking bench around the model and its reset test, in Icarus | `failures`, `unknown_outputs` |
| flow (command, no corners) | rb_ctrl through the stock OpenROAD flow | `violations`, `slack_slow_ns`, `slack_fast_ns` |

Only powerup starts unprepared. The other whole-circuit benches also start from 0 V with the same
supply ramp and reset, but `benches/precharge.inc` adds an sg13_hv_pmos switch that precharges
vout through 1 kOhm from a bench source. The source ramps from 2 us to 8 us, to 90 mV under each
corner's target (below the band) in regulation and rowline. The noload bench ramps it to 30 mV
over the typical target, where a low decision clears the count of high decisions, and steps it
down to 60 mV under the target at 8.6 us, so that vout climbs back in three edges of the
regulation slice without entering full strength. The switch
opens at 8.8 us. Vout must not rise faster than about 0.65 V/us, so the precharge runs past the
release of rst_n at 3 us and the loop pumps into the source until the switch opens (see the note
on the comparator's clock shifter in `doc/failures/`). The targets used for the precharge levels
are those of the replica bench (2.702 V at typ, 2.826 V at slow, 2.563 V at fast). In the rowline
bench the row-line switch closes at a fixed time per corner, and the measurement fails unless
pgood is high and rose at least 3 us before.

The whole-circuit benches also print `sim_cpu_s` and `sim_points`, ngspice's analysis time and
accepted time points, `sim_length_us`, the simulated length, and `cpu_s_per_us`, their ratio.
The block benches are not run by `signoff run`, because no row of the specification reads them. Run one with, for example,
`signoff sim signoff/ronboost.toml comparator --corner typ,slow,fast`.

| Figure | Definition |
|---|---|
| target | vrst's source value plus v(vout) - v(vfb), sampled 10 ns before each falling clock edge in the window and averaged |
| window | whole pulse periods, from one pump edge to a later one, at least five (two in noload); toggles of sr and sb less than 100 ns apart are one pump edge. In powerup it starts 3 us after pgood last rose, or, when pgood never rose or is low at the end, it is the last five pulse periods of the run. In the precharged benches it starts at the first low decision after the precharge switch opens |
| `error_mv` | mean Vout over the window minus the target |
| `ripple_mv` | largest minus smallest Vout over the window |
| `efficiency_pct` | mean load power over mean vdd power, over the window |
| `supply_ua` | mean current from the vdd source over the window, with no load |
| `startup_us` | time from the start of the vdd ramp until pgood is high and Vout is in the band for good |
| `droop_mv` | Vout 5 ns before the row-line switch closes minus the lowest Vout after it |
| `recovery_us` | time from the switch closing until the mean Vout of every later clock period is in the band |
| `target_v` (rowline) | the target taken over the decisions between the last rise of pgood and the closing of the row-line switch |
| `settle_ns` | the shortest time from a pump edge (an sr or sb toggle) to the next decision (the falling clock edge) in the window, which must be at least 400 ns |
| `stress_v` | the largest voltage between two terminals of any sg13_hv device of the IP |

The band is the target plus or minus 75 mV.

## Blocks

| Cell | Contents | Supply |
|---|---|---|
| rb_replica | sg13_hv NMOS follower like the pixel reset device (0.15 um by 0.45 um, bulk on vss), biased at 30 nA by a 1:3 mirror of ibias | vout |
| rb_comparator | clock lifted to vout by coupling capacitors, PMOS-input StrongARM with 150 fF cap_cmim on both inputs, hold latch whose set devices conduct on the difference of the outputs, ready detector, down-shifting outputs | vout, vdd |
| rb_ctrl | pulse skipping, start-up, full strength and pgood in 8 flip-flops, synthesised from `rtl/rb_ctrl.sv` onto sg13g2 cells | vdd |
| rb_phases | for each toggle, complementary plate phases with aligned edges, delayed about 5 ns, and non-overlapping switch phases | vdd |
| rb_pump | regulation slice (1.875 pF a flying capacitor) and boost slice (2.8 pF), two stages each: cross-coupled NMOS in isolated p-wells, each output path a cross-coupled PMOS in series with a PMOS driven through a capacitor-coupled level shifter, weak plate drivers; drawn in `layout/rb_pump.tcl` | vdd to vout |
| rb_reservoir | 33 pF of cap_cmim | |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the only supply |
| vss | ground | 0 V | |
| clk | input | vdd | 1 MHz clock |
| rst_n | input | vdd | reset, active low |
| ibias | input | about 0.5 V | 10 nA into the pin |
| vrst | input | 1.8 V | pixel reset level |
| vout | output | Vrst + Vgs | the boosted level, on the reservoir |
| pgood | output | vdd | high once the loop regulates |

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top cell `ronboost.spice` |
| layout/ | the Magic script that draws rb_pump, and the script that plots it |
| rtl/ | the controller and the scripts that turn it into a transistor-level subcircuit |
| model/ | the real-number model, its fit decks and its command bench |
| flow/ | the stock OpenROAD configuration, constraints and script of rb_ctrl |
| benches/ | ngspice decks, and the Tcl measurement and plot scripts |
| signoff/ | the locked limits, the sign-off configurations and the pending list |
| crossings/ | the configurations of the crossings and of the comparator's mismatch record, outside CI |
| tests/ | the controller's bench and reset test, tests of the project's own scripts, their cases and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the plots |
