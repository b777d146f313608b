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

```
            vdd                                                     vout (33 pF)
             |                                                          |
 clk ──┬──> rb_ctrl ──sr,sb──> rb_phases ──p1r,p2r,p1b,p2b──> rb_pump ───┼──> rb_reservoir
       │       ^   (toggles)                 (regulation and boost slices)|
       │       |                                                          ├──> rb_replica ── vfb
       │       └── dec, rdy ── rb_comparator <── vfb, vrst                |        ^ ibias
       │                          ^ supplied from vout ───────────────────┘
       └───────────────────────── clk (decides on the falling edge)
 rst_n ──> rb_ctrl ──> pgood
```

## Results

All figures are on the schematic (no block is drawn yet), from the sign-off run of `.ci/run` on
a clean clone of commit 474f24c, on 8 cores. Each row of the specification is judged at the
corners it names, and the worst corner is shown.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ, powerup `error_mv` | +-75 mV | -0.95 | | | met |
| function, powerup `error_mv` | +-75 mV | -0.95 | -5.84 | 2.95 | met |
| startup, powerup `startup_us` | at most 120 us, slow | 46.5 | 66.5 | 36.5 | met |
| regulation, regulation `error_mv` | +-75 mV | -0.93 | -5.64 | 2.95 | met |
| regulation_mismatch, 8 samples at typ | +-75 mV | -6.5 to +0.6 in 4 samples | | | open: 4 samples stopped in ngspice |
| ripple, regulation `ripple_mv` | at most 80 mV | 25.2 | 17.4 | 44.9 | met |
| efficiency, regulation `efficiency_pct` | at least 25 % | 38.1 | 43.3 | 27.1 | met |
| efficiency_stretch | at least 45 % at typ | 38.1 | | | stretch, missed |
| supply_current, noload `supply_ua` | at most 1.2 uA at typ | 0.336 | | | met (see below) |
| supply_current_stretch | at most 0.6 uA at typ | 0.336 | | | stretch, met (see below) |
| droop, rowline `droop_mv` | at most 120 mV | 79.2 | 75.3 | 88.7 | met |
| recovery, rowline `recovery_us` | at most 30 us | 0 | 0 | 0 | met |
| model_agreement | at most 25 mV | | | | open: the model is not built |
| controller_bench, controller_reset | 0 | | | | open: not built |
| flow_violations, slack_slow, slack_fast | 0, at least 0 ns | | | | open: the flow is not run |

In that CI run the noload bench stopped at 95 us, after only two pulse periods at no load, and
gave no figure. The supply current above came from a later 135 us run of `signoff sim
signoff/ronboost.toml noload --corner typ`. The planted fault (comparator inputs swapped) was
not caught, because the patched power-up stopped in ngspice before it could fail the row. Both
it and the four mismatch samples that stopped are listed in `signoff/pending`.

A recovery of 0 us means that the mean Vout of every clock period after the row-line step stayed
in the band. The regulation bench of that run printed `edges_per_crossing`, 1 at typical and
fast and 2 at slow, where one run of two high decisions fired two edges because one edge of the
regulation slice (0.4 pC) did not cover the load for that period. It now prints `settle_ns`
instead (below). `pgood_band_mv` is 0 at every corner, so Vout was inside the band whenever
pgood rose. `stress_v`, the largest voltage between two terminals of any sg13_hv device, was at
most 2.87 V (slow) in the powerup and rowline benches, against 3.3 V.

Each whole-circuit run cost 840 to 1,840 CPU seconds (`sim_cpu_s`), 11 to 15 CPU seconds for each
simulated microsecond, about four times the budget (see the note on simulation cost in
`doc/failures/`). The whole of `.ci/run` took 65 minutes (3,909 s) on 8 cores. Its ngspice runs add up to 5.1
CPU hours, so it would take about 155 minutes on 2 cores, more than CI allows.

### Precharged benches

Since that CI run, the regulation, noload and rowline benches precharge vout and run only as
long as their windows need. The table gives what `signoff sim signoff/ronboost.toml BENCH
--corner CORNER --samples 0` printed on commit a400923, on the schematic. The mismatch run of
regulation_mismatch was not made through signoff. Copies of the typ regulation deck with the
kit's mismatch model sections and seeds 1, 2, 5 and 7, run by plain ngspice, all reached 37 us
and printed `error_mv` of -8.8, -2.9, +1.6 and -2.5 mV. Whether signoff draws its samples 1, 2,
5 and 7 with those seeds was not checked.

| Bench | Figure | typ | slow | fast |
|---|---|---|---|---|
| regulation | `error_mv` | -0.86 | -6.20 | 3.06 |
| regulation | `ripple_mv` | 25.1 | 18.3 | 43.9 |
| regulation | `efficiency_pct` | 37.3 | 40.0 | 26.1 |
| regulation | `settle_ns` | 499.4 | 499.0 | 499.6 |
| regulation | `sim_cpu_s` (`sim_length_us`, `cpu_s_per_us`) | 389 (37, 10.5) | 316 (28, 11.3) | 388 (43, 9.0) |
| rowline | `droop_mv` | 80.0 | 75.5 | 84.9 |
| rowline | `recovery_us` | 0 | 0 | 0 |
| rowline | `stress_v` | 2.79 | 2.87 | 2.64 |
| rowline | `sim_cpu_s` (`sim_length_us`, `cpu_s_per_us`) | 379 (35.7, 10.6) | 463 (38.7, 12.0) | 341 (34.7, 9.8) |
| noload | `supply_ua` | 0.338 | | |
| noload | `sim_cpu_s` (`sim_length_us`, `cpu_s_per_us`) | 389 (45, 8.6) | | |
| powerup | `sim_cpu_s` (`sim_length_us`, `cpu_s_per_us`) | 828 (75, 11.0) | | |

The powerup deck is unchanged, and its run at typ printed the same `error_mv` (-0.95) and
`startup_us` (46.5) as the CI run, at 828 CPU s against a budget of 480 CPU s. In every rowline
run the row-line switch closed 4.2 us after pgood rose. No run stopped in ngspice. Every other
run is still over its budget of 300 CPU s, because each costs 9 to 12 CPU s a simulated
microsecond and the loop first reaches its target only 12 to 16 us into the run.

![vout and pgood powering up at the typical corner](doc/powerup_typ.png)

The plot was written by `make powerup` on commit 474f24c.

## Principal budget

Every budget rests on the target, Vrst plus the replica's Vgs at 30 nA, and on what the two pump
slices can deliver at the corners' ends. The table was printed by
`signoff sim signoff/ronboost.toml replica pump --corner typ,slow,fast` on the schematic, with
the replica and pump as they are in commit 474f24c (they have not changed since that run).

| Figure | typ | slow | fast | Need |
|---|---|---|---|---|
| target, V (replica `target_v`) | 2.702 | 2.826 | 2.563 | slow at most 3.0 |
| regulation slice at the target, uA at one edge a period (pump `i_reg_ua`) | 0.82 | 0.397 | 1.13 | slow at least 0.37 |
| both slices at the top of the band, uA (pump `i_both_ua`) | 1.89 | 0.796 | 2.76 | slow at least 0.7 |
| regulation slice charge per edge at the target, pC (pump `q_reg_pc`) | 0.820 | 0.397 | 1.133 | fast at most 1.2 |
| vdd charge over output charge, regulation slice (pump `ratio_reg`) | 3.20 | 3.29 | 3.21 | close to 3 |

The slow target is 0.17 V below the 3.0 V bound, so the slow headroom holds with the plan's
slices. The margins are thin: 7 % on the slow regulation slice, 14 % on both slices together, and
6 % on the fast charge per edge.

## Getting started

You need the tools of this machine's kind on PATH (ngspice, Yosys, tclsh) with the kit in
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which the project needs and does not
contain. Two commands do the whole set-up and the main work:

```
make powerup    # the whole circuit powering up at typical, plot in build/powerup/powerup_typ.png
make test       # the project's own tests; .ci/run calls this after the sign-off runs
```

`make powerup` installs gnuplot-nox from Debian if it is missing, builds the controller netlist,
runs the powerup bench at the typical corner through `signoff sim`, and plots vout and pgood.
`make test` runs the tests of the project's own measurement scripts and of the build's kit
checks, and closes with a line of the form `tests: N passed, N failed`.

The full sign-off is `signoff run signoff/ronboost.toml`, which `.ci/run` runs on every
configuration in `signoff/`. Only a run whose last line reads SIGNOFF PASS is signed off. Every
row, cell and fault that is not met or not built yet is listed in `signoff/pending`, which CI
prints.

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
| pump | rb_phases and rb_pump from kit toggle flip-flops, vout held | `q_reg_pc`, `i_reg_ua`, `i_both_ua`, `ratio_reg`, `stress_v` |
| phases | rb_phases from kit flip-flops, loaded by rb_pump, mode changes | `runt_ns`, `dead_min_ns`, `frozen`, `iphases_na` |
| ctrl | rb_ctrl at transistor level through a scripted sequence | `ctrl_vdd_na`, `ctrl_idle_na`, `ctrl_transistors`, `regulation_gate_open`, sequence counts |
| ctrl_clock | the controller's clock gate and eight flip-flops alone, gate open then closed | `clock_open_fc`, `clock_closed_na`, `clock_floor_na` |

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
| rb_comparator | clock lifted to vout by coupling capacitors, PMOS-input StrongARM with 150 fF cap_cmim on both inputs, NOR latch, ready detector, down-shifting outputs | vout, vdd |
| rb_ctrl | pulse skipping, start-up, full strength and pgood in 8 flip-flops, synthesised from `rtl/rb_ctrl.sv` onto sg13g2 cells | vdd |
| rb_phases | two static non-overlap generators, one for each toggle | vdd |
| rb_pump | regulation slice (1.875 pF a flying capacitor) and boost slice (2.8 pF), two cross-coupled stages each, isolated-well NMOS | vdd to vout |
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
| rtl/ | the controller and the scripts that turn it into a transistor-level subcircuit |
| benches/ | ngspice decks, and the Tcl measurement and plot scripts |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/ | the design review table and the design notes |
