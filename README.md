# TORIL

TORIL is a 12.8 Gb/s die-to-die lane for accelerator chiplets on a silicon interposer, designed at transistor level
on the ASAP7 FinFET models at 0.7 V ±5 % and 0 to 105 °C. It sends one bit per symbol on three wires with the
three-wire, three-phase self-synchronous code. The state is one-hot (A, B or C high), and a 1 rotates it clockwise
while a 0 rotates it counter-clockwise. Every symbol is therefore a transition that carries the clock, and in every
transition one wire rises while another falls, so the return currents cancel.

The transmitter steers +2/−1/−1 mA into the three wires of a 2 mm interposer channel. The receiver terminates them
in a 50 Ω star, decides with three continuous-time comparators and a winner-take-all latch, and recovers clock and
data from the direction of each rotation. The logic (gearboxes, FIFO, PRBS, offset calibration, training and
registers) is SystemVerilog for eight lanes, and a statistical model built on the transistor blocks' responses
gives the timing margin at 1e-12. The design follows the plan of record, "TORIL lane architecture", and the
master's thesis "Experimental Evaluation of Electromagnetic Interference in a Three-Wire Self-Synchronous
Transmission Scheme" (University of Tokyo, 2007). It is a pre-layout design on predictive models, and the full
description is the datasheet (doc/datasheet.md).

## Block diagram

```
 16b@800M ─► [RTL 16:8] ─8b@1.6G─► ser (8:4 @1.6G, 4:2 @3.2G) ─de,do@6.4G─► enc (2:1 @6.4G + look-ahead state)
  bench ck 1.6/3.2/6.4 GHz, 50 Ω ─► txck ───────────────────────────────┘          │ sa sb sc (one-hot, 12.8 GBd)
                                                                                   ▼
                drv: +2 mA into the high wire, −1 mA out of each low wire (current-mode on all three)
                                                                                   │ pa pb pc
             chan: 120 fF pad ─ 2 mm three coupled lines + ground (RLGC, skin, dielectric) ─ 120 fF pad
                                                                                   │ ra rb rc
  term: 3 × 50 Ω star (rs) ── cmp ×3 (A−B, B−C, C−A; trim; cal) ── wta (hold) ── tdd ─ rck, rdat
                                                                                    │
                             rck ─► sdly ─► div ×3 (TSPC ÷2, reset) ─► des (1:2, 2:4, 4:8) ─► 8b@1.6G + rck1g6
  ─► [RTL 8:16 + word align] ─► [async FIFO] ─► local 800 MHz      bias_tx, bias_rx: bench current ─► mirrors, vcal
```

The bracketed blocks are the logic (rtl/, eight lanes). The lane bench drives the analog lane's inputs and reads
its outputs directly.

## Results

The figures below come from one `signoff run signoff/toril.toml --release` with an empty HOME on a clean clone of the
commit a41e470 (2026-12-22), whose cells are those of this tree before the house-style pass over their comments.
`.ci/run` on a clean clone of 31ef32e, after that pass, gave every figure of the sign-off's table again, identical,
and so did `signoff run signoff/toril.toml --release` on a clean clone of 60be074 (SIGNOFF PASS, 53.7 minutes and
330.3 CPU minutes). Each row names the bench that made it, and each bench runs by hand at one corner as `python3
bench/BENCH.py --corner C`. Schematic figures are the transistor cells on the ASAP7 models with junction areas and
wire loads, before layout. Model figures are estimates of the statistical model (1 ps rms of random jitter on each
crossing) built on the transistor blocks measured at the same corner. Limits are the specification's, and those marked
"own" are the project's own rows in signoff/toril.toml.

| figure | bench, source | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|---|
| bits wrong of 381 (PRBS7, 424 sent, after word alignment) | lane bench, schematic | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV) | lane bench, schematic | 118.8 | 88.7 | 95.1 | 142.3 | 144.2 | ≥ 75 |
| recovered-clock pulse, min / max (ps) | lane bench, schematic | 17.48 / 17.65 | 19.81 / 20.21 | 18.80 / 19.07 | 17.13 / 17.27 | 16.72 / 16.89 | 15 to 50 (own ≤ 22) |
| energy (pJ/bit, bench clocks excluded) | lane bench, schematic | 0.216 | 0.185 | 0.186 | 0.253 | 0.248 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| sampling edge after rdat settles, min / max (ps) | lane bench, schematic | 22.29 / 28.81 | 25.28 / 34.06 | 23.96 / 31.68 | 21.66 / 27.63 | 20.88 / 26.47 | own ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, max (ps) | lane bench, schematic | 47.1 | 67.5 | 61.7 | 39.0 | 35.3 | own ≤ 250 |
| model against transistors, eye height error (%) | lane bench, model against schematic | 3.8 | 3.5 | 2.2 | 6.8 | 5.1 | ≤ 20 |
| model against transistors, decision times, rms error (ps) | lane bench, model against schematic | 1.91 | 1.32 | 1.40 | 2.55 | 2.36 | ≤ 3 |
| simulator CPU time of the lane decks, 424 bits, on a shared machine (s) | lane bench, schematic | 932 | 897 | 927 | 968 | 1024 | — |
| rck pulse under mismatch, 30 copies, min / max (ps) | rx_timing bench, schematic | 17.10 / 18.72 | 19.28 / 21.40 | 18.30 / 20.15 | 16.73 / 18.27 | 16.38 / 18.14 | own ≥ 15 / ≤ 22 |
| the same, sigma of the copies' means (ps) | rx_timing bench, schematic | 0.33 | 0.32 | 0.34 | 0.31 | 0.36 | — |
| rck's peak under mismatch, lowest (of vdd) | rx_timing bench, schematic | 0.957 | 0.934 | 0.950 | 0.961 | 0.968 | own ≥ 0.9 |
| rck, rdat or divider errors under mismatch | rx_timing bench, schematic | 0 | 0 | 0 | 0 | 0 | own 0 |
| timing margin at 1e-12 (UI) | model bench, model | 0.272 | 0.238 | 0.270 | 0.251 | 0.252 | ≥ 0.2 |
| timing margin with every residual offset at 8 mV (UI) | model bench, model | 0.272 | 0.204 | 0.232 | 0.251 | 0.252 | — |
| timing margin with doubled wire loads (UI) | model bench, model | 0.244 | 0.174 | 0.240 | 0.226 | 0.229 | stretch ≥ 0.15 |
| calibration of 24 comparators by offset_cal (µs) | model bench, model | 0.168 | 0.168 | 0.183 | 0.188 | 0.218 | ≤ 5 |
| residual comparator offset, worst of 100 (mV) | offset bench, schematic | 1.97 | 3.26 | 1.79 | 2.58 | 1.29 | ≤ 8 |
| raw comparator offset, worst of 100 / sigma (mV) | offset bench, schematic | 26.5 / 9.30 | 34.6 / 10.08 | 28.7 / 9.10 | 33.7 / 9.82 | 27.5 / 9.29 | reported |
| trim range, smaller signed end, worst of 100 (mV) | offset bench, schematic | 53.5 | 53.8 | 46.9 | 63.5 | 48.1 | ≥ 40 |
| residual with the code used at the other end of 0-105 °C (mV) | offset bench, schematic | 6.24 | 4.56 | 5.00 | 6.89 | 10.25 | stretch ≤ 8, missed at ff_cold |

The logic and its layout have no process corner of their own, and their figures from the same run are these.

| figure | bench, source | value | limit |
|---|---|---|---|
| failing cases of the logic bench (cocotb on Icarus, and lint) | logic bench | 0 of 42 | 0 |
| routed logic, worst setup slack at the slow corner, 5 % derate (ps) | flow bench, routed netlist | +19.24 | ≥ 0 |
| routed logic, worst hold slack at the fast corner, 5 % derate (ps) | flow bench, routed netlist | +14.73 | ≥ 0 |
| routed logic, detailed router's violations | flow bench, routed layout | 0 | 0 |
| synthesised logic, worst setup slack with ideal clocks (ps) | flow_synth bench, netlist | +23.75 | own ≥ 0 |

The run ended SIGNOFF PASS, with 28 of 28 spec items and 4 of 4 faults passed. rck's lowest peak under mismatch, 0.934
of vdd at ss_hot, now meets the project's own row rx_timing_rck_peak (0.896 at ss_cold on the cells of 1cc755c, before
tdd's start pulse took 0.4 fF, doc/notes/225). The faults pass because each planted slip fails its row: the swapped
rotation in the receiver, the stale first read in offset_cal, the swapped DAC sign (timing margin −0.161 to −0.690 UI)
and ck1g6's period typed in ns in the flow's SDC (−298.45 ps). The whole run took 53.3 minutes and 288.6 CPU minutes
on 8 cores (spec 2518 s, faults 680 s), on a machine that other runs shared.

Other figures were run by hand and are not part of the sign-off. The transmitter's digital cells alone (`python3
bench/enc_window.py --corner C`, schematic) send 121 bits of PRBS7 with no error at every corner, with 53.3 ps or more
in each de and do window against the 30 ps of design review O5. The channel model loses 2.47 to 2.54 dB per line at
6.4 GHz (`make channel`, against the specification's 2.5 dB). The lane with doubled wire loads on the cells of 1cc755c
gets 0 of 381 bits wrong at ss_hot and ss_cold (`python3 bench/lane.py --corner C --wscale 2`). It was not run at the
other three corners on these cells, and not run again since tdd's start pulse took 0.4 fF. The mismatch run with
doubled wires on the cells with the 0.4 fF start pulse (`python3 bench/rx_timing.py --corner ss_hot --wscale 2`,
schematic, 30 seeded copies) gives rck 20.48-23.02 ps, a lowest peak of 0.945 of vdd, and 8 divider errors in copies
3, 4 and 29 (signoff/pending: doubled_wires_rck_width_ss_cold). The datasheet gives every corner's figures and these
runs in full.

The eye at tt is drawn from the waves of the lane at tt in `.ci/run` on a clean clone of 31ef32e, whose figures are
those of the release sign-off of a41e470 (`python3 bench/lane.py --corner tt --analyse-only --out
build/run/signoff-31ef32e/lane-tt/lane_run --plot doc/plots/eye_tt.png`, on a copy of that run's folder). It gives the
run's eye height again, 118.835 mV.

![eye at tt](doc/plots/eye_tt.png)

## Set-up on a fresh machine

Two commands run the project from a fresh clone. The first installs the Python packages into .venv and runs the
lane at tt, the second runs the tests and then the whole sign-off.

    make lane    # installs the Python packages into .venv, runs the lane at tt, prints its figures
    make test    # pytest, then signoff run signoff/toril.toml (every bench at every corner, and the planted faults)

Every long bench says on stderr what it is doing (datasheet section 15.5), and its stdout carries only its figures.
The sign-off in the run above took 53.3 minutes and 288.6 CPU minutes on 8 cores, on a machine that other runs
shared, and `make test` by `.ci/run` on 1cc755c took 46 minutes and 276.5 CPU minutes on an idle one. Most of it is
the five transistor lanes and the flow side by side. With fewer cores it takes longer in proportion to the CPU time.
CI is `.ci/run`, which installs what it can and calls `make test`.

The project needs the tools below on PATH. The sign-off command `signoff` is one of them, and the project does not
contain it.

| tool | used by |
|---|---|
| signoff (`signoff help`) | the sign-off of every bench and fault |
| ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (/opt/pdk) | every transistor bench |
| Python 3.11 with venv, GNU make | the benches, the model and the tests (packages from requirements.txt) |
| Icarus Verilog 13, Verilator 5 | the logic bench, and offset_cal in the model bench |
| OpenROAD-flow-scripts at `$FLOW_HOME` (OpenROAD, OpenSTA, Yosys with read_slang, KLayout) | the flow benches |

Only `SIGNOFF PASS` from `signoff run signoff/toril.toml` is signed off. `SIGNOFF OPEN` means that every item that
failed is listed in signoff/pending with its reason, and no release is made from it.

The other make targets run single benches by hand.

| target | what it runs |
|---|---|
| `make model CORNER=C` | the blocks measured on transistors and the statistical model at one corner |
| `make logic` | the logic bench |
| `make flow` | the logic through the OpenROAD flow (run folder build/run/flow) |
| `make channel` | the channel model, its loss and its plot |
| `make tables` | the gm/ID and delay tables of the kit (doc/tables/) |
| `make benches` | the short benches of the design review's cases O2, O4 and O5: `make drv-channel`, `make tdd-cw-ccw` and `make enc-window` |
| `make crossings` | every block's short bench at the crossed corners (doc/crossings.md) |
| `make -j2 lane-supplies` | the lane at tt with the two dies at opposite supply extremes |
| `make lane-race` | the lane at tt with wire A 8 ps late (the false-winner race) |
| `make doubled` | the lane, the offset bench and the model at wscale 2 at every corner |
| `make des-keep CORNER=C WSCALE=W` | des's stage-2 and stage-3 latches on a PRBS7 with the lane's mismatch |

## Source tree

The tree holds the folders below.

| folder | contents |
|---|---|
| spice/ | the lane's leaf cells, one block a file (transistors only), and tx.sp, rx.sp and lane.sp that wire them |
| model/ | the channel (model/channel.sp, generated by toril/channel.py) and behavioural stand-ins with the cells' ports, used only to close the loop first |
| bench/ | ngspice decks of the blocks and of the design review's findings, the gm/ID and delay sweeps, and the sign-off's benches (lane, model, offset, rx_timing, logic, flow, flow_synth); the cocotb modules in bench/logic/ |
| rtl/ | the logic, SystemVerilog, one module a file, eight lanes (toril_logic.sv) |
| flow/ | the logic's OpenROAD flow (run.sh, config.mk, toril.sdc, macros.tcl, pdn.tcl), the hardened lane (flow/lane/) and the flat timing scripts |
| toril/ | Python measurement code, PRBS, the channel model, the statistical model (model.py), the deck runner and the offset_cal runner |
| tests/ | pytest, with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | toril.toml (the configuration), toril.limits.toml (the locked copy) and pending (open items) |
| doc/ | the datasheet, the design review table, the junction-area rule, the crossed corners, the design-failure notes (notes/), the gm/ID tables and the plots |
