# TORIL

TORIL is a 12.8 Gb/s die-to-die lane for accelerator chiplets on a silicon interposer, designed at transistor level
on the ASAP7 FinFET models at 0.7 V ±5 % and 0 to 105 °C. It sends one bit per symbol on three wires with the
three-wire, three-phase self-synchronous code: the state is one-hot (A, B or C high), a 1 rotates it clockwise and
a 0 counter-clockwise, so every symbol is a transition that carries the clock, and in every transition one wire
rises while another falls so that return currents cancel. The transmitter steers +2/−1/−1 mA into the three wires
of a 2 mm interposer channel; the receiver terminates them in a 50 Ω star, decides with three continuous-time
comparators and a winner-take-all latch, and recovers clock and data from the direction of each rotation. The
design follows the plan of record (architecture.md, in the shared folder) and the master's thesis "Experimental
Evaluation of Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of
Tokyo, 2007). This is a pre-layout design on predictive models.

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
The bracketed blocks are the logic (SystemVerilog in rtl/, eight lanes); the lane bench drives the analog lane's
inputs and reads its outputs directly. The statistical model (toril/model.py) is built on the transistor blocks'
responses measured at each corner.

## Results

Figures of the schematic (transistor cells on the ASAP7 models with junction areas and wire loads, before layout),
unless marked as the model's. The lane, model, offset, logic and flow figures come from one `signoff run
signoff/toril.toml` on a clean clone of the commit 1cc755c (benches lane, model, offset, rx_timing, logic, flow and flow_synth; `make
lane`, `make model`, `make logic`, `make flow` and `python3 bench/offset.py --corner C` run the same benches by
hand); the others name their bench. Limits are the specification's (signoff/toril.limits.toml); the project's own rows are in
signoff/toril.toml. Every corner's figures are in doc/datasheet.md.

| figure | tt | worst of the five corners | limit | command |
|---|---|---|---|---|
| bit errors in the 381-bit window (PRBS7, after word alignment) | 0 of 381 | 0 of 381 | 0 | lane bench |
| eye height at the comparator inputs | 118.8 mV | 88.7 mV (ss_hot) | ≥ 75 mV | lane bench |
| recovered-clock pulse width, min / max | 17.45 / 17.63 ps | 16.75 (ff_cold) / 20.00 ps (ss_hot) | ≥ 15 / ≤ 50 ps (own row ≤ 22) | lane bench |
| the same under mismatch, 30 seeded copies of the receive timing path: min / max; sigma | 17.05 / 18.81 ps; 0.34 ps | 16.40 (ff_cold) / 21.27 ps (ss_hot); 0.37 ps | own rows ≥ 15 / ≤ 22 ps | rx_timing bench |
| rck's peak under mismatch, lowest | 0.912 vdd | 0.896 vdd (ss_cold), missed | own row ≥ 0.9 vdd | rx_timing bench |
| energy per bit (whole lane, bench clocks excluded) | 0.216 pJ/bit | — | ≤ 0.7 at tt (stretch ≤ 0.45) | lane bench |
| sampling edge after rdat settles, min / max | 22.35 / 28.86 ps | 21.03 (ff_cold) / 33.78 ps (ss_hot) | own rows ≥ 17.9 / ≤ 37 ps | lane bench |
| q0..q7 after the falling edge of rck1g6, max | 47.1 ps | 67.5 ps (ss_hot) | own row ≤ 250 ps | lane bench |
| simulator time of the lane deck | 860 CPU s for 424 bits (2.03 s a bit, loaded machine) | 2.20 s a bit (ff_cold) | — | lane bench; doc/notes/073, 076 |
| timing margin at 1e-12, the model's estimate (1 ps rms on each crossing; with the hold race) | 0.272 UI | 0.240 UI (ss_hot) | ≥ 0.2 UI | model bench |
| timing margin with every residual offset at 8 mV, the model's estimate | 0.272 UI | 0.207 UI (ss_hot) | — | model bench |
| timing margin with doubled wire loads, the model's estimate | 0.243 UI | 0.176 UI (ss_hot) | stretch ≥ 0.15 UI | model bench |
| the lane with doubled wire loads (wscale 2), bits wrong of 381 | 0 (earlier cells) | 0 at ss_hot and ss_cold on the cells of 1cc755c (rck up to 21.46 ps); tt, ff not run on them | aim 0 | `python3 bench/lane.py --corner C --wscale 2` (datasheet section 12) |
| calibration of 24 comparators, offset_cal in Icarus on the model's comparators | 0.17 µs | 0.22 µs (ff_cold) | ≤ 5 µs | model bench |
| model against the transistors on the lane's bits: eye height, decision times | 3.8 %, 1.91 ps rms | 6.9 %, 2.55 ps (ff_hot) | ≤ 20 %, ≤ 3 ps | lane bench |
| logic bench (cocotb on Icarus, and lint) | 0 of 42 cases failed | — | 0 | logic bench |
| the logic routed by the OpenROAD flow: worst setup / hold slack, derate in; violations | — | +19.24 ps (slow) / +14.73 ps (fast); 0 | ≥ 0 / ≥ 0 ps; 0 | flow bench |
| the logic synthesised by the flow, worst setup slack with ideal clocks, derate in | — | +23.75 ps (slow) | own row ≥ 0 ps | flow_synth bench |
| transmitter digital cells on PRBS7, errors; smallest de/do window | 0 of 121; 55.4 ps | 0 of 121; 53.3 ps (ff_cold) | ≥ 30 ps | `python3 bench/o5_ser_enc.py --corner C` |
| channel loss at 6.4 GHz, per line | 2.47 to 2.54 dB | — | 2.5 ± 0.1 dB | `make channel` |
| comparator residual offset after calibration, worst of 100 | 1.97 mV | 3.26 mV (ss_hot); 1.29 to 3.26 mV over the corners | ≤ 8 mV | offset bench |
| comparator trim range, smaller signed end, worst of 100 | 53.5 mV | 46.9 mV (ss_cold) | ≥ 40 mV | offset bench |
| trim range over the raw offset's σ (trim_range_sigma) | 5.76 | 5.16 (ss_cold) | — | offset bench |
| residual with the trim used at the other end of 0-105 °C | 6.24 mV | 10.25 mV (ff_cold) | stretch ≤ 8 mV, missed at ff_cold | offset bench |

That run (`.ci/run` on a clean clone of 1cc755c, empty HOME, 46 minutes and 276.5 CPU minutes on 8 cores) ended
SIGNOFF OPEN: 27 of 28 spec items passed, the one open being the project's own row rx_timing_rck_peak (rck peaks
at 0.896 of vdd at ss_cold under mismatch, against 0.9; signoff/pending), and its faults check passed 4 of 4: the
swapped rotation in the receiver, the stale first read in offset_cal, the swapped DAC sign (timing margin -0.16
to -0.69 UI) and ck1g6's period typed in ns in the flow's SDC each fail their row. Only SIGNOFF PASS is signed
off; the project's own aims that stay open are in signoff/pending, among them the CI's 45 minutes and 250 CPU
minutes (datasheet section 14).

The comparator, the winner-take-all latch, the transition detector, the divider and bias_rx were redesigned for
the corners (doc/notes/140-166). Their short benches at the crossed corners were run again (datasheet, section 8);
the lane at tt with the two dies at opposite supply extremes (`make -j2 lane-supplies`, datasheet section 5) was
run on the earlier cells, and the offset bench with the dies at opposite supply extremes on the new comparator.

The receiver's timing blocks now run under mismatch (design review R13, R14; datasheet sections 6.1, 11.2 and
12): the lane deck carries seeded mismatch on every receiver block, and the sign-off's bench rx_timing runs 30
seeded copies of the receive timing path at each corner. The recovered-clock one-shot was redesigned for it (one
8-stack mirror pair from the bias current to its delay, doc/notes/220-224): sigma of the pulse width 0.32-0.37 ps
where it was 2.2-3.5 ps. tdd's hold of the old winner was resized and the model's margin takes its hold race
(doc/notes/230-235), and des's first latches of stages 2 and 3 were rewritten after the lane with doubled wires
lost bits there (doc/notes/240-242).

The eye at tt (`python3 bench/lane.py --corner tt --out build/run/lane-plot-tt --plot doc/plots/eye_tt.png`, the
same figures as the sign-off run's lane at tt):

![eye at tt](doc/plots/eye_tt.png)

## Set-up on a fresh machine

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT` (/opt/pdk), Python 3.11 with venv,
GNU make, and the sign-off command `signoff`, a tool the project needs and does not contain. Only `SIGNOFF PASS`
from `signoff run signoff/toril.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending with its reason.

    make lane    # installs the Python packages into .venv, runs the lane at tt, prints its figures
    make test    # pytest, then signoff run signoff/toril.toml (every bench at every corner, and the planted faults)

`make test` takes 46 to 51 minutes and 276 to 299 CPU minutes on 8 cores (datasheet section 14; 46 minutes and 276.5
CPU minutes on 1cc755c with the mismatch run of the receive timing path), most of it the five
transistor lanes and the flow side by side; with fewer cores it takes longer in proportion to the CPU time.

Other targets: `make model` (the blocks measured and the statistical model at one corner), `make logic` (the
logic bench), `make channel` (the channel model, its loss and plot), `make benches` (the design review's short
benches O2, O4, O5), `make tables` (gm/ID and delay tables), `make lane-supplies` (the lane with the two dies at
opposite supply extremes), `make lane-race` (the lane with one wire 8 ps late, second review case 4), `make
crossings` (the blocks' short benches at the crossed corners). The logic bench needs Icarus Verilog 13 and
Verilator 5 on PATH. CI is `.ci/run`, which installs and calls `make test`.

Flow. `make flow` (bench/flow.py, signoff's bench `flow`) takes the logic (top toril_logic, eight lanes) through
the stock OpenROAD-flow-scripts at `$FLOW_HOME` on the asap7 platform by one script, flow/run.sh: the lane is
hardened once (flow/lane/config.mk, flow/lane/lane.sdc) and placed eight times beside the shared registers
(flow/config.mk, flow/macros.tcl, flow/pdn.tcl, flow/toril.sdc). Its work folders go to the run folder
(build/run/flow by hand). Synthesis maps at the slow library; repair and timing see the slow and fast corners with
a 5 % derate. The bench then times the routed logic as one flat netlist, the lane's routed netlist linked into the
top's with each instance's own parasitics, under flow/toril.sdc at both corners (flow/final_timing.tcl, in sta),
and prints the worst setup and hold slack and the detailed router's violations of both passes. The flow's `make
lvs` is not used. It needs OpenROAD, OpenSTA, Yosys with read_slang and KLayout (for the GDS and the plot), all
part of the ORFS install. Its figures are in the datasheet's section 10.9.

Before the layout, `python3 bench/flow_synth.py` (signoff's bench `flow_synth`) runs the same flow's synthesis of
the whole logic flat (flow/synth/config.mk) and times the netlist against flow/toril.sdc with ideal clocks at both
corners (flow/synth_timing.tcl), in about 2.5 CPU minutes. The project's row flow_synth_setup judges it, and the
flow's planted SDC fault is aimed at it rather than at a second whole flow (doc/notes/210).

## Layout of the project

| folder | what |
|---|---|
| spice/ | the lane's leaf cells, one block a file (transistors only), and tx.sp, rx.sp, lane.sp that wire them |
| model/ | the channel (model/channel.sp, generated by toril/channel.py) and the behavioural stand-ins (model/behavioural/, same ports as the cells, used only to close the loop first; never cells) |
| bench/ | plain ngspice decks of the blocks and the design review's findings, the gm/ID and delay sweeps, the lane bench (bench/lane.py), the blocks' measurement for the model (bench/blocks.py), the model bench (bench/model.py), the logic bench (bench/logic.py, cocotb modules in bench/logic/) |
| rtl/ | the logic: SystemVerilog, one module a file, eight lanes (toril_logic.sv) |
| flow/ | the logic's OpenROAD flow: run.sh, the top's config.mk, toril.sdc, macros.tcl and pdn.tcl, the hardened lane's lane/, the flat timing (final_timing.tcl) |
| toril/ | Python: measurement code, PRBS, the channel model, the statistical model (model.py), the deck runner, the offset_cal runner (rtlcal.py) |
| tests/ | pytest; tests/cases/ (inputs the project wrote), tests/faults/ (planted bugs) |
| signoff/ | toril.toml (the configuration), toril.limits.toml (locked copy), pending (open items) |
| doc/ | datasheet (datasheet.md), design review table (design_review.rst), junction-area rule (junction.md), crossed corners (crossings.md), design-failure notes (notes/), tables, plots |
