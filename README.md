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
gives the timing margin at 1e-12. The lane is signed as the middle lane of three on the bundle's shielded
interposer channel, between two transistor transmitters that send the bits the model finds worst for it, with each
die's supply through a stated bump, grid and decoupling network (datasheet section 16). The design follows the plan of record, "TORIL lane architecture", and the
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

The figures below come from `.ci/run` (that is `make test`: pytest, then `signoff run signoff/toril.toml`) with an
empty HOME on a clean clone of the commit 7bff180 (2026-12-23). Its sign-off ran the lane as the middle lane of
three: the victim between two whole transistor transmitters that send, from the same die, the bits and phase that
the model finds worst for it, over the bundle's shielded channel, with each die's supply through a stated network
(datasheet section 16). Each row names the bench that made it, and each bench runs by hand at one corner as `python3
bench/BENCH.py --corner C`. Schematic figures are the transistor cells on the ASAP7 models with junction areas and
wire loads, before layout. Model figures are estimates of the statistical model (1 ps rms of random jitter on each
crossing) built on the transistor blocks measured at the same corner, and the model carries no supply path. Limits
are the specification's, and those marked "own" are the project's own rows in signoff/toril.toml.

| figure | bench, source | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|---|
| bits wrong of 381 (PRBS7, 424 sent, after word alignment), among neighbours | lane bench, schematic | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV), among neighbours | lane bench, schematic | 118.2 | 88.1 | 94.6 | 141.5 | 143.7 | ≥ 75 |
| recovered-clock pulse, min / max (ps) | lane bench, schematic | 17.28 / 17.50 | 18.79 / 19.61 | 18.29 / 18.75 | 16.86 / 17.04 | 16.69 / 16.93 | 15 to 50 (own ≤ 22) |
| energy, the victim's own supply branches (pJ/bit, bench clocks excluded) | lane bench, schematic | 0.216 | 0.185 | 0.186 | 0.253 | 0.247 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| sampling edge after rdat settles, min / max (ps) | lane bench, schematic | 22.96 / 28.91 | 25.57 / 33.44 | 24.53 / 31.48 | 22.28 / 27.65 | 21.73 / 26.82 | own ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, max (ps) | lane bench, schematic | 47.2 | 67.7 | 61.9 | 39.2 | 35.4 | own ≤ 250 |
| model against transistors, eye height error (%) | lane bench, model against schematic | 4.2 | 3.1 | 2.0 | 7.2 | 5.6 | ≤ 20 |
| model against transistors, decision times, rms error (ps) | lane bench, model against schematic | 1.74 | 1.12 | 1.19 | 2.40 | 2.21 | ≤ 3 |
| neighbours' phase behind the victim, the model's worst (ps) | lane bench, model | 33 | 30 | 30 | 36 | 36 | — |
| simulator CPU time of the lane deck with neighbours, 424 bits (s) | lane bench, schematic | 975 | 888 | 957 | 993 | 1212 | — |
| rck pulse under mismatch, 30 copies, min / max (ps) | rx_timing bench, schematic | 16.77 / 18.15 | 18.32 / 20.30 | 17.81 / 19.34 | 16.34 / 17.51 | 16.13 / 17.63 | own ≥ 15 / ≤ 22 |
| rck's peak under mismatch, lowest (of vdd) | rx_timing bench, schematic | 0.942 | 0.920 | 0.932 | 0.959 | 0.957 | own ≥ 0.9 |
| rck, rdat or divider errors under mismatch | rx_timing bench, schematic | 0 | 0 | 0 | 0 | 0 | own 0 |
| crosstalk on a comparator's difference, both neighbours, worst phase and bits, FEXT, shielded (mV) | model bench, model | 0.44 | 0.31 | 0.34 | 0.53 | 0.55 | own ≤ 6 |
| the same with NEXT neighbours (mV) | model bench, model | 0.43 | 0.32 | 0.35 | 0.49 | 0.51 | — |
| timing margin at 1e-12 among FEXT neighbours (UI) | model bench, model | 0.276 | 0.238 | 0.265 | 0.252 | 0.257 | ≥ 0.2 |
| timing margin at 1e-12, the lane alone (UI) | model bench, model | 0.276 | 0.239 | 0.266 | 0.252 | 0.257 | — |
| timing margin at 1e-12 among NEXT neighbours (UI) | model bench, model | 0.276 | 0.238 | 0.265 | 0.252 | 0.257 | own ≥ 0.2 |
| false-winner margin at 1e-12, 8 mV residual and the FEXT crosstalk (ps) | model bench, model | 118.7 | 80.6 | 76.7 | 87.0 | 83.5 | own ≥ 0 |
| timing margin with doubled wire loads, among FEXT neighbours (UI) | model bench, model | 0.243 | 0.186 | 0.236 | 0.225 | 0.231 | stretch ≥ 0.15 |
| calibration of 24 comparators by offset_cal (µs) | model bench, model | 0.168 | 0.168 | 0.183 | 0.188 | 0.218 | ≤ 5 |
| residual comparator offset, worst of 100 (mV) | offset bench, schematic | 1.97 | 3.26 | 1.79 | 2.58 | 1.29 | ≤ 8 |
| raw comparator offset, worst of 100 / sigma (mV) | offset bench, schematic | 26.5 / 9.30 | 34.6 / 10.08 | 28.7 / 9.10 | 33.7 / 9.82 | 27.5 / 9.29 | reported |
| trim range, smaller signed end, worst of 100 (mV) | offset bench, schematic | 53.5 | 53.8 | 46.9 | 63.5 | 48.1 | ≥ 40 |
| residual with the code used at the other end of 0-105 °C (mV) | offset bench, schematic | 6.24 | 4.56 | 5.00 | 6.89 | 10.25 | stretch ≤ 8, missed at ff_cold |

The logic and its layout have no process corner of their own, and their figures from the same run are these. The
flow takes des's q at 15.6 to 100.0 ps after rck1g6's fall, the lane's own extremes with doubled wires (19.5 and
83.35 ps) with 20 % room (flow/toril.sdc, design review R17).

| figure | bench, source | value | limit |
|---|---|---|---|
| failing cases of the logic bench (cocotb on Icarus, and lint) | logic bench | 0 of 42 | 0 |
| routed logic, worst setup slack at the slow corner, 5 % derate (ps) | flow bench, routed netlist | +19.24 | ≥ 0 |
| routed logic, worst hold slack at the fast corner, 5 % derate (ps) | flow bench, routed netlist | +14.73 | ≥ 0 |
| routed logic, detailed router's violations | flow bench, routed layout | 0 | 0 |
| synthesised logic, worst setup slack with ideal clocks (ps) | flow_synth bench, netlist | +23.75 | own ≥ 0 |

The run ended SIGNOFF PASS, with 31 of 31 spec items and 4 of 4 faults passed, in 37 minutes and 185.2 CPU minutes
on 8 cores (spec 1746 s, faults 425 s), on a machine that two other runs of the project shared for part of it. `.ci/run` on
a clean clone of 2f9373a, which adds only by-hand options and documents, gave every figure of the sign-off's table
again, identical, SIGNOFF PASS in 31 minutes and 179.2 CPU minutes on the machine alone. The
faults pass because each planted slip fails its row: the swapped rotation in the receiver, the stale first read in
offset_cal, the swapped DAC sign and ck1g6's period typed in ns in the flow's SDC.

Among its neighbours the lane keeps what it has alone. Run by hand alone on the lone channel with the same supply
network (`make lane-alone`, schematic, on the cells before tdd's last change of doc/notes/291), the eye was 0.1 to
0.4 mV higher (88.5 mV at ss_hot), and every timing figure moved by 0.03 ps or less. With the neighbours held in
reset on the same bundle (`python3 bench/lane.py --corner C --quiet`), the neighbours' switching changes the
victim's comparator differences by 0.15 / 0.15 / 0.28 mV (A−B / B−C / C−A) at the sampling phase at ss_hot and
0.35 / 0.37 / 0.58 mV at ff_cold, where the model's bound is 0.29 / 0.29 / 0.55 mV (signoff/pending:
xtalk_bound_vs_lane). The neighbours sending from the receive die (`make lane-next`, schematic) leave 0 of 381 bits
wrong at tt, ss_hot and ff_hot, eye 88.0 mV at ss_hot. In the dense layout, which the model gives for the datasheet
only, the crosstalk reaches 6.1 to 11.2 mV and the margin with doubled wires 0.139 UI at ss_hot, so the shielded
layout stays the plan of record. The model finds the three-phase code coupling 2.6 to 2.8 times less than the same
three wires as single-ended NRZ lines in the shielded layout (datasheet 16.6). The datasheet, section 16, gives
every corner's figures.

Other figures were run by hand and are not part of the sign-off. The transmitter's digital cells alone (`python3
bench/enc_window.py --corner C`, schematic) send 121 bits of PRBS7 with no error at every corner. The channel model
loses 2.47 to 2.54 dB per line at 6.4 GHz, and each of the bundle's nine lines 2.47 to 2.54 dB (`make channel`,
against the specification's 2.5 dB). With doubled wire loads the receive timing mismatch run (`python3
bench/rx_timing.py --corner C --wscale 2`, 30 copies, schematic) gives rck 19.08-21.54 ps at ss_hot and 18.52-20.41
ps at ss_cold, with no rck, rdat or divider error; at ss_hot that is 0.46 ps inside 22 ps, not the 1 ps aimed at
(signoff/pending: doubled_wires_rck_width_ss_cold). The lane alone with doubled wires (`python3 bench/lane.py --corner
C --wscale 2 --alone`) gets 0 of 381 bits wrong at ss_hot and ss_cold (rck up to 20.77 ps).

The eye at tt is drawn from the waves of the lane alone at tt in `.ci/run` on a clean clone of 31ef32e (`python3
bench/lane.py --corner tt --analyse-only --out build/run/signoff-31ef32e/lane-tt/lane_run --plot
doc/plots/eye_tt.png`, on a copy of that run's folder), before the supplies and the neighbours; it gives that run's
eye height again, 118.835 mV.

![eye at tt](doc/plots/eye_tt.png)

## Set-up on a fresh machine

Two commands run the project from a fresh clone. The first installs the Python packages into .venv and runs the
lane at tt, the second runs the tests and then the whole sign-off.

    make lane    # installs the Python packages into .venv, runs the lane at tt, prints its figures
    make test    # pytest, then signoff run signoff/toril.toml (every bench at every corner, and the planted faults)

Every long bench says on stderr what it is doing (datasheet section 15.5), and its stdout carries only its figures.
`make test` by `.ci/run` in the run above took 37 minutes and 185.2 CPU minutes on 8 cores. Most of it is the five
transistor lanes among their neighbours (17 to 22 CPU minutes each, the blocks' measurement and the model included), the offset, model and receive timing
runs, and the flow, side by side. With fewer cores it takes longer in proportion to the CPU time.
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
