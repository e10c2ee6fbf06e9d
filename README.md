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
The bracketed RTL blocks and the statistical model are not built yet (signoff/pending).

## Results

Figures at the typical corner (tt: 0.7 V, 25 °C), transistor cells on the ASAP7 models, before layout. The lane
figures come from one run of `signoff sim signoff/toril.toml lane --corner tt` (the same bench as `make lane`);
the others name their bench. Limits are the specification's (signoff/toril.limits.toml).

| figure | tt | limit | command |
|---|---|---|---|
| bit errors in the 381-bit window (PRBS7, after word alignment) | 0 of 381 | 0 | `signoff sim signoff/toril.toml lane --corner tt` |
| eye height at the comparator inputs | 124.8 mV | ≥ 75 mV | same |
| recovered-clock pulse width, min / max | 19.6 / 21.5 ps | ≥ 15 / ≤ 50 ps (own row ≤ 22 ps) | same |
| energy per bit (whole lane, bench clocks excluded) | 0.210 pJ/bit (2.68 mW) | ≤ 0.7 (stretch ≤ 0.45) | same |
| sampling edge after rdat settles, min / max (design review O1) | 24.7 / 28.3 ps | own rows ≥ 17.9 / ≤ 37 ps | same |
| q0..q7 after the falling edge of rck1g6, min / max | 20.7 / 36.3 ps | own row ≤ 250 ps | same |
| simulator time of the lane deck | 2285 CPU s for 424 bits (5.4 s a bit, about 280 s of it the operating point); 2016 CPU s in the sign-off run | — | same, and `signoff run signoff/toril.toml`; the first whole deck took 2080 CPU s for 448 bits, 4.6 s a bit (doc/notes/072) |
| channel loss at 6.4 GHz, per line | 2.47 to 2.54 dB | 2.5 ± 0.1 dB | `make channel` |
| sum of the three pad currents through an edge (O2) | 362 µA | — | `make o2` |
| rising/falling skew at the comparator outputs (O2) | 13 to 17.5 ps, rising wire first | — | `make o2` |
| de setup / hold at the ck6g4 fall; do at the rise (O5) | 37.3 / 114.9 ps; 115.3 / 37.0 ps | ≥ 30 ps | `make o5` |
| tdd on known cw and ccw sequences (O4) | o4 ok | — | `make o4` |
| comparator delay, trim step, trim range (code 0 held in the lane) | 16.4 ps; 1.08 mV; +63.5 / −74.3 mV | — | `python3 -m toril.spicerun bench/cmp_delay.sp --corner tt`, the same with bench/cmp_trim.sp |
| divider clock-to-q; low time it needs | 14.6 ps; 4.5 ps | — | `python3 -m toril.spicerun bench/div_char.sp --corner tt` |

At the other four corners (`signoff run signoff/toril.toml`, run by `.ci/run` on a clean clone on 2026-12-20;
every corner's figures in doc/datasheet.md; its tt figures are the same as above) ff_hot and ff_cold carry the
PRBS with no error (eye 149 and 152 mV, pulses 16.8 to 19.4 ps, 0.25 pJ/bit); at ss_cold the transmitter's
encoder misses its setup and 73 of 381 bits are wrong (doc/notes/015), and at ss_hot 177, with recovered-clock
pulses of 11.5 to 65 ps. These misses stand in signoff/pending for the corners issue.

The eye at tt, from the `signoff sim` run of the table (`python3 bench/lane.py --analyse-only
--out build/signoff/toril.sim.lane/spec/lane/tt/lane_run --plot doc/plots/eye_tt.png`):

![eye at tt](doc/plots/eye_tt.png)

## Set-up on a fresh machine

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT` (/opt/pdk), Python 3.11 with venv,
GNU make, and the sign-off command `signoff`, a tool the project needs and does not contain. Only `SIGNOFF PASS`
from `signoff run signoff/toril.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending with its reason.

    make lane    # installs the Python packages into .venv, runs the lane at tt, prints its figures
    make test    # pytest, then signoff run signoff/toril.toml (every bench at every corner, and the planted fault)

Other targets: `make channel` (the channel model, its loss and plot), `make benches` (the design review's short
benches O2, O4, O5), `make tables` (gm/ID and delay tables). CI is `.ci/run`, which installs and calls `make test`.

## Layout of the project

| folder | what |
|---|---|
| spice/ | the lane's leaf cells, one block a file (transistors only), and tx.sp, rx.sp, lane.sp that wire them |
| model/ | the channel (model/channel.sp, generated by toril/channel.py) and the behavioural stand-ins (model/behavioural/, same ports as the cells, used only to close the loop first; never cells) |
| bench/ | plain ngspice decks of the blocks and the design review's findings, the gm/ID and delay sweeps, and the lane bench (bench/lane.py) |
| toril/ | Python: measurement code, PRBS, the channel model, the deck runner |
| tests/ | pytest; tests/cases/ (inputs the project wrote), tests/faults/ (planted bugs) |
| signoff/ | toril.toml (the configuration), toril.limits.toml (locked copy), pending (open items) |
| doc/ | datasheet (datasheet.md), review table (review.md), second review (design_review.rst), design-failure notes (notes/), tables, plots |
