# TORIL datasheet (pre-layout)

## 1. Description

TORIL is one 12.8 Gb/s die-to-die lane on three wires of a 2 mm silicon interposer, with the three-wire,
three-phase self-synchronous code: transmitter from the 16:8 boundary (8 bits at 1.6 GHz) to the wires, receiver
from the wires to the 1:8 outputs (8 bits and their word clock rck1g6). The cells are transistors on the ASAP7
FinFET models, with junction areas on every device (doc/junction.md) and 0.15 fF of wire load on every net; there
is no layout yet. The logic (gearboxes, FIFO, PRBS, calibration, training, registers) is SystemVerilog for eight
lanes (section 10), and the timing margin and calibration time come from a statistical model built on the
transistor blocks at each corner (section 11). Every figure names the command that made it and says whether it
is the schematic's (transistors) or the model's.

## 2. Operating conditions

The specification's corners, as the sign-off configuration runs them, are listed below. Resistors take rfac and
capacitors cfac.

| corner | process | supply | temperature | rfac | cfac |
|---|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | 1.00 | 1.00 |
| ss_hot, ss_cold | slow | 0.665 V | 105 °C, 0 °C | 0.85 | 1.10 |
| ff_hot, ff_cold | fast | 0.735 V | 105 °C, 0 °C | 1.15 | 0.90 |

The bench feeds the lane with three clocks (1.6, 3.2 and 6.4 GHz) through 50 Ω with 12 ps edges, ck3g2i and
ck1g6i starting 125 ps and 185 ps after ck6g4i, and with d0..d7 through 5.4 kΩ (the kit's DFFHQNx1 output
inverter at tt) with 10 ps ramps. Bias currents are 25 µA into bias_tx and 20 µA into bias_rx. The three
comparators carry a seeded mismatch (delvtrand on every device, seeds 1001, 1002 and 1003 for A−B, B−C and C−A)
and the trim codes that offset_cal (the RTL, in Icarus) finds on the model of those comparators at the corner.

## 3. Blocks

The lane is built from the leaf cells below, one a file in spice/.

| cell | function |
|---|---|
| txck | buffers of the three bench clocks, true and complement |
| ser | 8:4 and 4:2 latch-mux stages; de and do change together on the 3.2 GHz grid |
| enc | look-ahead latch pair at 6.4 GHz holding the three-phase state; do is retimed at the ck6g4 fall together with de |
| drv | +2 / −1 / −1 mA current steering into the three wires, common-mode loop |
| bias_tx, bias_rx | mirrors from the bench current; bias_rx makes cbias, dbias and vcal (0.3094 vdd) |
| term | three 50 Ω to a star, series R-C to ground for the common-mode wave |
| cmp | continuous-time comparator with cal switches and a 6-bit + sign current trim |
| wta | static winner-take-all latch with hold |
| tdd | direction terms and rdat latch; the recovered clock rck is a one-shot whose width is set by a capacitor that a mirror of dbias discharges |
| sdly | three inverters: rckd rises at rck's fall, so the first divider's edge follows tdd's timed pulse |
| div | TSPC ÷2 with reset (three in series) |
| des | 1:2, 2:4 and 4:8 latch stages; q changes on rck1g6's falling edge |

## 4. Lane figures at each corner

Each column is one run of the lane bench, PRBS7 through the channel model, 424 bits sent and a 381-bit window
checked after word alignment: `signoff run signoff/toril.toml` (bench lane, the command `python3 bench/lane.py`)
on a clean clone of the commit that balanced des's latches (doc/notes/130), 2026-12-20. The comparators carry the
seeded mismatch and the codes of section 2; the deck has the Newton tolerances and largest step of
doc/notes/076. The model's rows on the same bits are in section 11.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV) | 120.0 | 88.5 | 95.5 | 143.7 | 145.7 | ≥ 75 |
| recovered-clock pulse, min (ps) | 17.60 | 21.90 | 20.88 | 15.77 | 15.07 | ≥ 15 |
| recovered-clock pulse, max (ps) | 17.64 | 21.92 | 20.93 | 15.85 | 15.19 | ≤ 50 (own row ≤ 22) |
| energy (pJ/bit) | 0.225 | 0.181 | 0.186 | 0.268 | 0.271 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| lane power (mW) | 2.88 | 2.31 | 2.38 | 3.43 | 3.47 | — |
| sampling edge after rdat settles, min / max (ps) | 20.65 / 28.18 | 25.00 / 35.26 | 23.82 / 32.95 | 18.97 / 25.53 | 18.01 / 24.16 | own rows ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 26.3 / 44.2 | 37.1 / 63.9 | 34.8 / 58.0 | 21.3 / 36.6 | 19.6 / 32.9 | own row ≤ 250 |
| trim codes A−B, B−C, C−A | −1, 9, −10 | 0, 6, −5 | 1, 10, −6 | −7, 3, −15 | −4, 10, −16 | — |
| residual offsets, the model's (mV) | 0.84, 0.22, 0.31 | 1.51, 0.04, 1.11 | 0.37, 0.00, 0.79 | 0.15, 0.59, 0.45 | 0.36, 0.27, 0.14 | — |
| simulator CPU time of the lane decks (s) | 886 | 825 | 867 | 906 | 994 | — |

The recovered-clock pulse holds 15-22 ps with 0.07 ps to spare at ff_cold and 0.08 ps at ss_hot, and the
sampling edge keeps 0.11 ps over its own row at ff_cold (doc/notes/048). The eye at tt is in
doc/plots/eye_tt.png (from the lane before the comparators were mismatched, whose eye height differs by 0.01 mV).

## 5. The two dies on different supplies

The transmitter and the receiver are separate dies. The lane was run at tt with each die at the other's supply
extreme (`make -j2 lane-supplies`, run folders build/run/lane-tt-tx735-rx665 and lane-tt-tx665-rx735).

| figure | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|
| bits wrong of 381 | 0 | 0 |
| eye height (mV) | 125.0 | 114.2 |
| recovered-clock pulse, min / max (ps) | 18.10 / 18.15 | 17.21 / 17.29 |
| sampling edge after rdat settles, min / max (ps) | 21.1 / 28.9 | 20.2 / 27.5 |
| q0..q7 after rck1g6's fall, max (ps) | 48.2 | 40.9 |
| energy, both supplies (pJ/bit) | 0.222 | 0.221 |

The eye follows the transmitter's supply, which sets the common mode of the wires; the receiver's vcal follows
its own supply and is judged by the offset bench against the crossing levels the driver sets.

## 6. Block figures at each corner

The recovered-clock path alone, on comparator-like edges (`python3 -m toril.spicerun bench/tdd_pulse.sp
--corner C`), gives these figures in ps.

| corner | rck width | D | WW hold | rck fall to rckd rise | divider edge after rdat settles | wta + tdd + sdly power (µW) |
|---|---|---|---|---|---|---|
| tt | 17.4-17.5 | 7.5 | 48.8 | 13.3 | 24.3-27.9 | 184 |
| ss_hot | 21.4-21.5 | 8.9 | 63.6 | 18.2 | 27.9-34.8 | 158 |
| ss_cold | 20.2-20.4 | 8.5 | 60.3 | 16.4 | 27.9-32.3 | 153 |
| ff_hot | 16.0-16.1 | 7.3 | 42.0 | 11.8 | 22.6-25.8 | 229 |
| ff_cold | 15.2-15.3 | 7.0 | 40.4 | 10.7 | 21.4-24.2 | 217 |

The deserialiser's 1:2 sampling latches at the ck6g4r pin (`python3 -m toril.spicerun bench/des_latch.sp --corner
C`, bisection to 0.55 ps, worst of rising and falling data at each edge) need the setup and hold below in ps. Their
clock phases c6 and c6b were rebalanced after the junction areas, when the n side of the first latch closed 7 ps
before its p side and the window was 7.3 ps at ss_hot (doc/notes/130). The model's own measurement of the same
window, with rdat moving every UI before the edge, gives 3.0 / 1.0 ps at tt and 2.0 / 1.0 ps at ss_hot (section 11).

| corner | setup | hold | window |
|---|---|---|---|
| tt | 2.3 | 1.2 | 3.4 |
| ss_hot | 2.8 | 0.1 | 2.9 |
| ss_cold | 2.3 | 1.2 | 3.4 |
| ff_hot | 1.7 | 0.1 | 1.8 |
| ff_cold | 1.7 | 0.6 | 2.3 |

The transmitter's digital cells alone (txck, ser, enc on PRBS7, 119 bits; `python3 bench/o5_ser_enc.py --corner
C`) send every bit right at the five corners. Their windows at enc's inputs and the clock-to-symbol delay are
given below in ps.

| corner | de setup / hold at the fall | do setup / hold at the fall | dor setup / hold at the rise | clock to symbol, max | power (mW) |
|---|---|---|---|---|---|
| tt | 90.2 / 60.4 | 93.1 / 57.2 | 106.8 / 47.5 | 17.2 | 0.109 |
| ss_hot | 81.9 / 63.9 | 86.0 / 59.6 | 83.6 / 66.4 | 23.5 | 0.098 |
| ss_cold | 84.5 / 63.6 | 88.0 / 60.0 | 91.4 / 61.1 | 21.8 | 0.090 |
| ff_hot | 93.2 / 58.6 | 96.1 / 55.5 | 115.2 / 39.7 | 14.8 | 0.140 |
| ff_cold | 94.8 / 58.0 | 97.3 / 55.2 | 118.9 / 36.3 | 13.5 | 0.129 |

The clock-to-symbol delay is over the plan's 20 ps budget at ss_hot and ss_cold; it is a latency and costs no
margin. The bench-clock phase window (`python3 bench/tx_phase.py --corner C`, ck3g2i swept over one period in
26 ps steps with ck1g6i 60 ps after it, and ck1g6i at 15 and 105 ps after ck3g2i) passes at every point at tt;
the lane's phases have at least 52 ps to the nearest failing point at tt and ff, and 26 ps at ss.

The comparator alone (`python3 -m toril.spicerun bench/cmp_delay.sp --corner C`, 28 cases of overdrive, common
mode and transition at code 0; doc/notes/083, 091) is slower and spreads more than the plan's 20 ps and 4 ps at
every corner; the lane nevertheless carries PRBS7 with no error at all five (section 4). Its figures are these.

| corner | worst delay (ps) | best delay (ps) | spread (ps) | power (mW) | cases that did not decide |
|---|---|---|---|---|---|
| tt | 25.9 | 17.8 | 8.1 | 0.249 | 0 |
| ss_hot | 35.9 | 20.0 | 15.9 | 0.182 | 0 |
| ss_cold | 33.0 | 17.0 | 16.0 | 0.185 | 0 |
| ff_hot | 24.2 | 9.3 | 14.8 | 0.309 | 2, started on the wrong side of the comparator's own offset (doc/notes/092) |
| ff_cold | 20.2 | 14.3 | 5.9 | 0.327 | 0 |

The driver's DC levels at the receiver (`python3 -m toril.spicerun bench/drv_dc.sp --corner C`) are V_H − V_L =
148.6 mV at tt, 107.4 mV at ss_hot and 114.6 mV at ss_cold, with the source current 1.98, 1.69 and 1.80 mA.

## 7. Comparator offset and trim

The offset bench (`python3 bench/offset.py --corner C`, bench offset of the sign-off) runs 100 comparators with
delvtrand on every device from seeds 1 to 100 (σ = 12 mV·√(2/fins)), each on its own bias_rx. It reads the raw
trip point at both crossing levels, calibrates each comparator through its own cal switches to vcal with the
plan's algorithm (direction from three settled reads, one code a step, stop at the first toggle seen twice,
flag at the end of the range; the code kept is the low side of the toggle in either direction), and measures
the residual at both crossing levels with the code found, the trip points at ±63, the step into the code found,
the search again with the far transmitter's pads at 0 V, and the residual at the other end of 0-105 °C with the
code found. The search and the trip points are transients from the nominal comparator's operating point
(doc/notes/084). The figures of the five runs (schematic) are in mV.

| corner | raw, worst | raw, mean / σ | residual, worst | trim range | LSB, mean | DAC step error, largest | drift, worst | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 45.6 | 0.85 / 15.0 | 4.04 | 58.8 | 1.09 | 0.97 | 14.2 | 676 |
| ss_hot | 54.9 | 0.03 / 16.7 | 6.96 | 82.9 | 1.67 | 1.38 | 12.5 | 658 |
| ss_cold | 49.9 | −1.90 / 15.1 | 5.68 | 65.8 | 1.26 | 0.99 | 16.5 | 711 |
| ff_hot | 55.1 | 6.98 / 15.4 | 2.97 | 60.5 | 1.10 | 0.71 | 13.9 | 680 |
| ff_cold | 44.6 | 2.56 / 14.3 | 2.59 | 44.1 | 0.79 | 0.72 | 18.1 | 752 |

Every run meets the rows residual_offset (≤ 8 mV), trim_range (≥ 40 mV) and offset_samples (100); no comparator
ran to the end of its range. With the far transmitter's pads at 0 V the code found is the same or one code away
on every sample at every corner (design review M4; 0 to 8 samples read differently at the start code or beside
the toggle and were searched again). The residual with the code found at the other end of 0-105 °C is 12.5 to
18.1 mV, over the stretch row residual_offset_drift's 8 mV (design review M3; signoff/pending). At ff_hot the
comparator has a systematic offset of +7.0 mV that the trim takes up.

## 8. Crossed corners

Each block's short bench was also run once at four crossings beyond the locked corners: slow and cold at
0.735 V, fast and hot at 0.665 V, and the slow and fast devices against the opposite passive spread (`python3
bench/crossings.py`, every figure in doc/crossings.md). Every block works at all four. txck's duty-cycle error
stays within ±1.61 ps; the transmitter's digital cells send all 119 bits right with at least 38.4 ps in every
window (ff_cold_rc); the deserialiser's latch needs at most 5.55 ps of setup; the divider and deserialiser
carry PRBS7 with no error, q settling at most 70.4 ps after rck1g6 falls (ss_hot_rc); the recovered-clock pulse
is 16.3 to 20.2 ps. The comparator misses the plan's delay and spread there as at every locked corner (worst
35.2 / 15.6 ps at ss_hot_rc; section 6; signoff/pending: cmp_delay_budget). txck's bench needed `.options
rshunt=1e10` for its operating point at 0 °C, which moves no figure at the other corners by more than 0.0003 ps
(doc/notes/090).

## 9. Channel

Three coupled lines beside a ground line, 2 mm, RLGC ladder with skin and dielectric branches and 120 fF of pad at
each end, lose 2.47 to 2.54 dB at 6.4 GHz per line (`make channel`; doc/plots/channel_loss.png).

## 10. Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, for eight lanes. It runs on the local
800 MHz clock clk, on the transmitter's 1.6 GHz ck1g6 (clk is ck1g6 halved at its source) and on each lane's
recovered rck1g6, whose words are taken every second cycle, so no clock is made inside the logic. Every
crossing between these domains goes through two flops, a toggle and two flops, or the FIFO; the comparator
outputs enter offset_cal through two flops.

| module | clock | function |
|---|---|---|
| tx_gear | ck1g6 | 16-bit word into two bytes d[7:0] for ser, word[7:0] first, d[0] first on the wire |
| rx_gear | rck1g6 | q[7:0] into 16-bit words; bit-slip alignment on the marker, lock after 4 markers at one offset, lost after 32 words without one |
| afifo | rck1g6 into clk | 8 words of {marker, word}, Gray write pointer through two flops, flushed and re-centred to 4 words at each entry to ALIGN, sticky over- and underflow flags |
| prbs_gen, prbs_chk | clk | PRBS7 and PRBS15, 16 bits a word, the polynomials of toril/prbs.py; the checker seeds itself, locks after 4 good words and loses lock after 4 bad ones |
| offset_cal | clk | the three comparators of a lane at once: wait 8 cycles after cal, direction from three settled reads, one code every 4 cycles, stop at a toggle seen twice, keep the low side, flag at ±63, time-out at 80 steps |
| train_seq | clk | RESET, CAL, TX_PATTERN, ALIGN, CHECK, LINK_UP and FAIL, with a time-out and a cause code in every state (section 10.7) |
| lane_logic | all | one lane: the pattern multiplexer, the blocks above, the marker check and the sideband |
| regs, toril_logic | clk | the register block (sections 10.4 to 10.8) and the eight-lane top |

### 10.1 Framing and training

The marker is 16'hE549, whose 16 rotations all differ from it in at least 8 bits. During training every word
is the marker. With the link up one word in 32 is the marker and the others carry user data (or PRBS in test
mode). The receiver keeps lock while a marker comes at its offset at least once every 32 words, so a bit
inserted or deleted (a wrong winner or a missed transition, design review M2) is found on user data within
about 32 words; the lane then returns to ALIGN, counts the slip, and its far transmitter sends the training
pattern again while the sideband reports ALIGN. A single wrong bit in a marker also counts as a slip. Each lane
exchanges two sideband bits with its far end, {rx_ready, tx_on}.

During CAL the wta is held, cal is asserted and rx_rst holds div and des. rx_rst falls once the far transmitter
reports that it sends; the recovered side of the logic leaves its own reset after four rck1g6 edges have been
seen (design review M1). The FIFO is flushed at each entry to ALIGN and starts to read once it holds 4 words.

### 10.2 Logic bench

The bench (`python3 bench/logic.py`, the sign-off's bench logic) runs every cocotb module of bench/logic/ on
Icarus Verilog 13 and lints every module of rtl/ with `verilator --lint-only -Wall`. The analog lane is a
Python model of the serial path (bench/logic/lane_model.py: latency, a recovered clock of any phase that stops
while the wta is held, inserted, deleted and flipped bits); the comparators are models with a raw offset, a trim
of 1 mV a code and a settle time (bench/logic/comparator.py). Its cases, each self-checking, are listed below
with their results from one run (41 cases, 0 failures, 109 s).

| case | result |
|---|---|
| eight lanes from reset to LINK_UP | all eight up after 301 cycles; every code within one of the ideal |
| a comparator offset of 90 mV, beyond the trim range | the lane stops in FAIL with cause CAL_RANGE read back over the bus, code −63; the other lanes train |
| the stale first read (design review M5): each comparator's last data decision opposes its offset | all 24 codes equal toril.offset.calibrate()'s, within one code of the ideal |
| a bit inserted and a bit deleted in LINK_UP (design review M2, second review case 2) | slip found after 21 words, relock within 188 words (bound 400), slip counter +1 on those lanes only |
| 10,000 words of user data in LINK_UP | 10,172 words a lane on eight lanes, in order, no slip |
| FIFO fill after ALIGN at 16 start phases of rck1g6 (design review M1) | 4 words at every phase, no flag |
| every state's time-out, each forced | the cause codes of section 10.8 |
| four slips within the window | FAIL with SLIP_LIMIT |
| PRBS7 and PRBS15 in test mode | no error over 1000 cycles; one flipped bit counts one error and no slip |
| registers, two ends linked, restart of one end | pass |
| reset test: every output of toril_logic after reset | no x or z on any of the 81 outputs |
| data path: PRBS against toril/prbs.py, checker counts, byte order, alignment at all 16 offsets, 10,000 data words, slips, FIFO at every phase and its flags | 12 cases, all pass |
| lint of every module | 10 modules clean |

A planted slip in offset_cal (tests/faults/cal_first_read.patch: the direction from the first read after cal)
fails the cases of the stale first read and of the eight lanes' training. The training trace of one run is in
doc/plots/training_trace.png.

### 10.3 Calibration time

The calibration of the 24 comparators of eight lanes is offset_cal itself in Icarus (toril/rtlcal.py with
bench/logic/cal_tb.sv) on the model's comparators at the corner (section 11): their raw offsets from the model's
mismatch run, their trim from the DAC transfer measured at the corner. The longest possible search, run to the
end of the range, holds cal for 265 cycles (331 ns).

### 10.4 Register bus

The registers sit in the clk domain (800 MHz) of toril_logic on a plain bus of an 8-bit address, 32-bit write
data, a write enable and 32-bit read data. A write takes effect at the rising edge of clk where `we` is high. Read
data is registered, so `rdata` holds the register at `addr` one clk cycle after the address is applied. Every
register resets to the value below on `rst_n`. Bits not listed read 0 and ignore writes.

### 10.5 Address map

The lane registers repeat at eight consecutive addresses, lane n at the base address plus n.

| address | name | access | content |
|---|---|---|---|
| 0x00 | ID | RO | 0x544F5231 |
| 0x01 | CONTROL | RW | lane enables, test mode, PRBS length, flag handling |
| 0x02 | RESTART | WO | restart of lanes, one bit a lane |
| 0x03 | TRIM_FORCE | RW | trim override enables, one bit a comparator |
| 0x04 | SUMMARY | RO | link up, FAIL and calibration done, one bit a lane each |
| 0x10 + n | STATUS | RO | sequencer state and cause, locks, FIFO of lane n |
| 0x20 + n | TRIM | RO | trim codes on the comparators' trim lines |
| 0x28 + n | CAL | RO | codes and flags found by the last calibration |
| 0x30 + n | TRIM_VALUE | RW | codes applied where TRIM_FORCE is set |
| 0x38 + n | CAL_CYCLES | RO | clk cycles of the last calibration |
| 0x40 + n | ERRORS | RO | PRBS bit errors (test mode) |
| 0x48 + n | SLIPS | RO, write clears | slips in LINK_UP |

### 10.6 Register fields

Trim codes are 7-bit fields {sgn, t5..t0} as the comparator's trim lines take them: sgn = 1 for a negative code,
t5..t0 the magnitude (-63..+63). Comparator k of a lane (k = 0, 1, 2) takes the bits below.

| register | bits | field | reset |
|---|---|---|---|
| CONTROL | 7:0 | enable, one bit a lane; a lane with enable low waits in RESET | 0xFF |
| CONTROL | 8 | test: PRBS in place of user data; CHECK waits for PRBS lock, and its loss is a slip | 0 |
| CONTROL | 9 | prbs15: PRBS15 in test mode (PRBS7 when 0) | 0 |
| CONTROL | 10 | flag_ignore: a flagged comparator does not stop the lane in CAL | 0 |
| RESTART | 7:0 | a 1 sends the lane to RESET and clears its cause (one-cycle pulse) | 0 |
| TRIM_FORCE | 3n + k | TRIM_VALUE replaces the calibration code of comparator k of lane n | 0 |
| SUMMARY | 7:0 | lane in LINK_UP | 0 |
| SUMMARY | 15:8 | lane in FAIL | 0 |
| SUMMARY | 23:16 | calibration done | 0 |
| STATUS | 2:0 | state (section 10.7) | 0 |
| STATUS | 7:4 | cause of the last FAIL (section 10.8) | 0 |
| STATUS | 8 | calibration done | 0 |
| STATUS | 9 | rx_gear locked (synchronised) | 0 |
| STATUS | 10 | marker slot found | 0 |
| STATUS | 11 | PRBS checker locked | 0 |
| STATUS | 15:12 | rx_gear bit offset | 0 |
| STATUS | 19:16 | FIFO fill, words | 0 |
| STATUS | 20 | FIFO overflow (sticky until the next ALIGN) | 0 |
| STATUS | 21 | FIFO underflow (sticky until the next ALIGN) | 0 |
| STATUS | 23:22 | far end's sideband {rx_ready, tx_on} | 0 |
| TRIM, CAL, TRIM_VALUE | 8k+6 : 8k | code of comparator k | 0 |
| CAL | 26:24 | flag: the range end or the step limit came first | 0 |
| CAL | 29:27 | step limit (80 steps) reached | 0 |
| CAL_CYCLES | 9:0 | cycles with cal high (1.25 ns each) | 0 |
| ERRORS | 15:0 | wrong bits while the PRBS checker was locked, saturating, cleared by rst_n | 0 |
| SLIPS | 15:0 | slips counted, saturating; any write clears it | 0 |

### 10.7 Sequencer states

The sequencer of each lane starts in RESET after `rst_n` and after a restart.

| code | state | outputs | leaves when |
|---|---|---|---|
| 0 | RESET | hold, tx_rst, rx_rst | 16 cycles passed, enabled and ck1g6 seen running |
| 1 | CAL | hold, tx_rst, rx_rst, cal | offset_cal is done (FAIL if a comparator is flagged) |
| 2 | TX_PATTERN | TX on, rx_rst until the far TX reports on | four rck1g6 activity edges seen |
| 3 | ALIGN | realign and FIFO flush for 12 cycles | lock and FIFO words held for 40 cycles |
| 4 | CHECK | sideband asks the far TX for data | 64 good words in a row |
| 5 | LINK_UP | user data or PRBS | a slip (back to ALIGN, or TX_PATTERN if rck1g6 stopped) |
| 6 | FAIL | hold, tx_rst, rx_rst | a restart |

### 10.8 Cause codes

The time-out of each state is counted in clk cycles from its entry. LINK_UP has no time-out; the fourth slip
within a window of 65536 cycles ends it instead. FAIL waits for a restart.

| code | cause | state | limit |
|---|---|---|---|
| 0 | none | | |
| 1 | RESET_TXCLK: ck1g6 not seen running | RESET | 256 |
| 2 | CAL_TIMEOUT: offset_cal not done | CAL | 512 |
| 3 | CAL_RANGE: a comparator held at +63 or -63 | CAL | |
| 4 | CAL_STEPS: a search ran out of its 80 steps | CAL | |
| 5 | TXP_PEER: the far TX never reported on | TX_PATTERN | 4096 |
| 6 | TXP_RCLK: rck1g6 never ran | TX_PATTERN | 4096 |
| 7 | ALIGN_LOCK: rx_gear not locked | ALIGN | 1024 |
| 8 | ALIGN_FILL: locked, but the FIFO gave no word | ALIGN | 1024 |
| 9 | CHECK_MARKER: the marker slot not found | CHECK | 1024 |
| 10 | CHECK_PRBS: the PRBS checker not locked (test mode) | CHECK | 1024 |
| 11 | SLIP_LIMIT: four slips within 65536 cycles | LINK_UP | |

Code 4 cannot occur with the search starting at code 0, because the range end comes after 63 steps.

## 11. Statistical model

The timing margin and the calibration time are the model's, not measured rates; every figure of this section is
an estimate from the model (toril/model.py), built at each corner on the transistor blocks' responses that its
bench measures at that corner (bench/blocks.py, through the sign-off's header and netlist; nothing is shared
between benches or runs). The transmitter is current-mode on all three wires, so the channel, the pads, the
driver's output capacitance, the 50 Ω star and the comparators' inputs form one fixed linear network: the pad
voltages are the sum of the driver's measured current edges (their shape, delay and levels at the corner)
through the 3×3 transimpedance of the scikit-rf channel (toril/channel.py) so terminated. The state walk of the
code is enumerated over the ISI span (6 UI, a de Bruijn walk of every 7-bit history) on all three wire
assignments. A comparator switches where its input difference crosses its trip point, one delay later; the
delay comes from the comparator's transistor responses at the corner (its start state, kind of transition and
input slope); a transition is decided by the later of its two deciding comparators.

The margin assumes 1 ps rms of random jitter on each crossing and takes the bit error rate of 1e-12 at Q =
7.03, on top of the deterministic spread: ISI over every history, the comparators' pattern-dependent delay, the
transmitter's peak-to-peak symbol jitter and duty-cycle error as measured on the transmitter deck, and the
trimmed offsets of the model's own mismatch run (240 comparators, seeds 1 to 240, delvtrand on every device
mapped to the trip point through its measured sensitivity, then calibrated by offset_cal in Icarus on the DAC
transfer measured at the corner), applied as the largest residual in every sign pattern on the three
comparators. The model's residuals (about 1 mV) carry no DAC mismatch and no common-mode difference between
vcal and the crossings; section 7 gives the transistor bench's. The three sides are:

- hold: the sampling edge after rdat settles, within one crossing (the channel's jitter cancels), less the des
  latch's setup;
- setup: the next rdat change after the sampling edge at the shortest decision interval at 1e-12, less the
  latch's hold;
- divider: the rck low time at the shortest interval less the divider's least low time.

timing_margin is the smallest of the three. The false-winner race of the second review's case 4 is printed
beside it: with every rising edge 8 ps late and the residuals in every sign pattern, the time by which the
comparator of the two low wires switches after the decision (the figure is a bound where it never switches).

The model's figures at the five corners come from the same sign-off run as section 4 (`signoff run
signoff/toril.toml`, bench model, the command `python3 bench/model.py`; by hand `make model CORNER=C`). They are
estimates of the model, in ps unless marked.

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, every history (mV) | 117.6 | 89.2 | 96.2 | 136.6 | 140.3 | — |
| hold side | 18.22 | 23.77 | 22.19 | 16.70 | 15.67 | — |
| setup side | 25.29 | 14.02 | 18.06 | 29.23 | 31.59 | — |
| divider term | 28.35 | 16.59 | 20.87 | 32.11 | 35.04 | — |
| timing margin (UI) | 0.233 | 0.179 | 0.231 | 0.214 | 0.2006 | ≥ 0.2 |
| shortest decision interval at 1e-12 | 60.05 | 58.45 | 59.72 | 59.82 | 60.28 | — |
| race term, residuals of the run (bound) / at 8 mV | 95.9 / 114.4 | 104.1 / 89.0 | 100.9 / 84.9 | 94.7 / 93.6 | 90.8 / 89.6 | — |
| raw offset σ, the model's mismatch run (mV) | 14.2 | 15.9 | 14.4 | 14.6 | 13.6 | — |
| largest residual offset, the model's (mV) | 1.12 | 1.82 | 1.32 | 1.61 | 0.81 | — |
| calibration of 24 comparators, µs (cycles) | 0.208 (166) | 0.163 (130) | 0.198 (158) | 0.233 (186) | 0.273 (218) | ≤ 5 µs |

The margin misses 0.2 UI at ss_hot on its setup side (signoff/pending, with the three attempts of doc/notes/130 to
132): there the spread of rck's delay over the six transition kinds (9.9 ps) and of the sampling edge over its
two edge kinds (3.9 ps) take 13.8 ps of the interval, while ff_cold's hold side keeps 0.05 ps, so no common move
of the sampling edge meets both. The race term is positive everywhere: with every rising wire 8 ps late, the
comparator of the two low wires switches 84.9 ps or more after the decision, or never.

The model was compared with the transistor lane on the lane's own symbols in the same run (bench lane): the
model's pad voltages and decision times (the later deciding comparator's output at half supply) against the
transistors', each transition's window placed by the model. The statistical eye and the bathtub at tt are in
doc/plots/model_eye_tt.png and doc/plots/bathtub_tt.png.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, model / transistors (mV) | 117.6 / 120.0 | 89.2 / 88.5 | 96.2 / 95.5 | 136.6 / 143.7 | 140.3 / 145.7 | — |
| eye height error (%) | 3.7 | 3.0 | 1.7 | 6.4 | 4.9 | ≤ 20 |
| decision times, rms error / mean (ps), 395-396 transitions | 1.77 / +1.63 | 1.61 / +1.22 | 1.63 / +1.29 | 2.17 / +2.05 | 2.08 / +1.96 | ≤ 3 rms |

The comparator's delay comes from the three comparators on one bias_rx, loaded by the real wta, tdd and sdly and
driven by the model's own pad waves over a 32-bit walk (doc/notes/104); from linear input ramps alone the model
was 5 ps early (doc/notes/110). The model's decisions are still 1.2 to 2.0 ps late on average: the lane's
comparators carry their own mismatch and trim, which the nominal comparator's walk cannot show.

A planted slip in the comparator (tests/faults/dac_sign_swap.patch: the trim DAC's sign steering swapped) runs
every comparator of the model's mismatch run to the end of its range. In the sign-off run the model's timing
margin then fell to −0.266 UI at ff_hot and −0.025 UI at ff_cold, and at tt, ss_hot and ss_cold the model found
the eye closed. The sign-off cannot judge this fault until timing_margin holds at ss_hot (signoff/pending).

### 11.1 The false winner on transistors

The second review's case 4 was run once on transistors (`make lane-race`: the lane at tt with a lossless 50 Ω
line of 8 ps between wire A's far end and its pad, so A rises and falls 8 ps late and in B → A and C → A all three
wires are low for a while; the seeded mismatch and codes of section 2). 0 of 381 bits were wrong, the eye was
117.8 mV and the recovered-clock pulse 17.28 to 17.80 ps. The model's race term at tt is 95.9 ps with the run's
residuals and 114.4 ps at the 8 mV limit (above).

## 12. Margins with doubled wire loads

The sign-off runs the model once more at every corner with the wire loads doubled (wscale = 2, the stretch row
timing_margin_doubled_wires, at least 0.15 UI). The margins it gives, the model's estimates, are in UI below; the
lane itself has not been run with doubled wire loads yet.

| corner | wscale 1 | wscale 2 | side that sets it at wscale 2 |
|---|---|---|---|
| tt | 0.233 | 0.216 | hold (16.85 ps) |
| ss_hot | 0.179 | — | the blocks' transmitter deck sends a symbol 68 ps after the one before: no figure |
| ss_cold | 0.231 | 0.118 | setup (9.20 ps) |
| ff_hot | 0.214 | 0.189 | hold (14.77 ps) |
| ff_cold | 0.2006 | 0.183 | hold (14.32 ps) |

With doubled wires the transmitter loses its symbol timing at ss_hot, and the setup side at ss_cold loses 8.9 ps;
both are open (signoff/pending: timing_margin_doubled_wires_stretch).

## 13. Departures from the original design

The original is the 2007 three-wire self-synchronous interface of the thesis "Experimental Evaluation of
Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of Tokyo).
Full-swing CMOS wires became a current-mode low-swing link (+2/−1/−1 mA, a 50 Ω star and three continuous-time
comparators). The encoder's winner-take-all feedback became a look-ahead latch pair at half rate. The receiver's
delay element became a capacitor-timed one-shot on a bench-derived current, which sets both the recovered-clock
pulse and the sampling edge. The rate is 12.8 Gb/s instead of 5.4 Gb/s. Slip detection and realignment, the
PRBS and the FIFO are added in the logic (section 10).

## 14. Simulation cost

The offset bench takes 658 to 752 CPU s a corner for 100 comparators (section 7); before its transient search
it took 23.6 CPU s a comparator (doc/notes/084).

The lane deck solves with KLU from a two-step operating point and takes 1.95 to 2.34 CPU s a simulated bit on a
loaded machine (section 4; 2.09 s at tt, where the deck before it took 3.32 s, doc/notes/073 and 076); the first
deck took 5.3 s. The 2 s a bit aimed at is reached at ss_hot only (signoff/pending: lane_deck_time).

The model's measurement of the blocks (bench/blocks.py) takes 300 to 405 CPU s a corner on the loaded machine of
the sign-off run and 209 to 280 s on a quiet one; the model itself 11 to 13 s, offset_cal in Icarus included
(doc/notes/106). The lane bench runs the same measurement and model before its deck. The logic bench takes about
110 s.
