# TORIL datasheet (pre-layout)

## 1. Description

TORIL is one 12.8 Gb/s die-to-die lane on three wires of a 2 mm silicon interposer, with the three-wire,
three-phase self-synchronous code. The transmitter runs from the 16:8 boundary (8 bits at 1.6 GHz) to the wires,
and the receiver from the wires to the 1:8 outputs (8 bits and their word clock rck1g6). The cells are transistors
on the ASAP7 FinFET models, with junction areas on every device (doc/junction.md) and 0.15 fF of wire load on every
net. There is no layout yet. The logic (gearboxes, FIFO, PRBS, calibration, training and registers) is
SystemVerilog for eight lanes (section 10). The timing margin and the calibration time come from a statistical
model built on the transistor blocks at each corner (section 11). Every figure names the command that made it and
says whether it is the schematic's (transistors) or the model's.

Unless a section says otherwise, its figures come from the release sign-off, `signoff run signoff/toril.toml
--release` with an empty HOME on a clean clone of a41e470 (tdd's start pulse at 0.4 fF, doc/notes/225), which ended
SIGNOFF PASS on a machine that other runs shared. That run is called "the sign-off run" below, and each of its
figures names the bench that printed it (`python3 bench/BENCH.py --corner C` by hand). `.ci/run` on a clean clone of
31ef32e, the same cells with their comments restyled, gave every figure of its spec/values.csv again, identical.
Figures of older runs are marked as such, with the commit or the cells they were made on. The running times of
sections 10 and 14 are those of the sign-off of 1cc755c (`.ci/run` on a clean clone) on an idle machine.

## 2. Operating conditions

The specification's corners, as the sign-off configuration runs them, are listed below. Resistors take rfac and
capacitors cfac.

| corner | process | supply | temperature | rfac | cfac |
|---|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | 1.00 | 1.00 |
| ss_hot, ss_cold | slow | 0.665 V | 105 °C, 0 °C | 0.85 | 1.10 |
| ff_hot, ff_cold | fast | 0.735 V | 105 °C, 0 °C | 1.15 | 0.90 |

The bench feeds the lane with three clocks (1.6, 3.2 and 6.4 GHz) through 50 Ω with 12 ps edges, with ck3g2i and
ck1g6i starting 125 ps and 185 ps after ck6g4i. It drives d0..d7 through 5.4 kΩ (the kit's DFFHQNx1 output inverter
at tt) with 10 ps ramps. The bias currents are 25 µA into bias_tx and 20 µA into bias_rx. The three comparators
carry a seeded mismatch (delvtrand on every device, seeds 1001, 1002 and 1003 for A−B, B−C and C−A) and the trim
codes that offset_cal (the RTL, in Icarus) finds on the model of those comparators at the corner.

## 3. Blocks

The lane is built from the leaf cells below, one a file in spice/. tx.sp, rx.sp and lane.sp hold no devices and
only wire these cells together (section 3.14).

| cell | function |
|---|---|
| txck | buffers of the three bench clocks, true and complement |
| ser | 8:4 and 4:2 latch-mux stages, whose outputs de and do change together on the 3.2 GHz grid |
| enc | bit flop, look-ahead state flop and output mux at 6.4 GHz holding the three-phase state, with de and do both taken at the ck6g4 fall |
| drv | +2 / −1 / −1 mA current steering into the three wires, with a common-mode loop |
| bias_tx | nbias and pbias for drv from the bench current |
| bias_rx | cbias in an 8-cell replica of the comparator's trim base cell (1.25 µA a cell), dbias as the gate of an 8-stack input diode of 16 fins carrying the bench's 20 µA, taken through 20 kΩ (doc/notes/220), and vcal (0.3094 vdd) |
| term | three 50 Ω to a star, with a series R-C to ground for the common-mode wave |
| cmp | continuous-time comparator with a 40-fin PMOS slvt pair in weak inversion on a tail of 112 trim base cells, cal switches, and a 6-bit and sign current trim whose LSB follows only the pair's gm/ID (doc/notes/140-143) |
| wta | static winner-take-all latch with hold, break before make, no reset stack's mid node on the rising winner, and the set timed alike whichever comparator decides last (doc/notes/160, 165) |
| tdd | direction terms, the rdat latch and the recovered clock rck, a one-shot set by start pulses on 18-fin set devices and timed by an rvt gate of 20 fins that a steered 160 µA mirror (an 8-stack of 128 fins on dbias) discharges, reset by 24 fins, with the keeper's pull-up released by rst (doc/notes/220-225, 291) |
| sdly | three inverters, so that rckd rises at rck's fall and the first divider's edge follows tdd's timed pulse |
| div | TSPC ÷2 with reset (three in series), whose q pull-up is rvt to balance its rise and fall at ff_cold (doc/notes/161) |
| des | 1:2, 2:4 and 4:8 latch stages, with q changing on rck1g6's falling edge |

The subsections below give each cell's operation and ports, and the figures of its own benches where they are not
in section 6. A level called CMOS in the port tables is a full-swing logic level (0 or the vdd of the cell's die).
Loads are the gate fins on the pin, counted from the netlists. Every figure is the schematic's (transistors, with
junction areas and wire loads) and was made by the command named beside it, by hand and outside the sign-off.
Figures that predate a later change of the cell say so.

### 3.1 txck

txck has one buffer a clock (txck_buf), all three alike so that their delays track, because the lane bench places the
source phases from them (section 3.2). Each buffer has an input inverter of 2 fins that sharpens the 12 ps ramp (2
fins see 50 Ω × about 0.2 fF, or 0.01 ps, so no edge is lost). The true branch continues through three more inverters
to ck, four inversions in all. The complement branch has an always-on transmission gate, which stands in for the true
branch's second inverter, and then two inverters to ckb. Weak cross-coupled inverters at the third and fourth stages
pull the two branches onto one crossing time. ASAP7 n and p devices of equal fins have equal delays
(doc/tables/delay_tt.md, lvt 2 fins, tphl 4.54 ps and tplh 4.75 ps), so equal n and p fins keep the duty cycle, and an
even number of inversions from the pad cancels the rest. txck's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | transmitter supply and ground | |
| ck6g4i, ck3g2i, ck1g6i | input | bench clocks of 6.4, 3.2 and 1.6 GHz, each from a bench pulse source through 50 Ω with 12 ps edges | CMOS, 4 gate fins each |
| ck6g4, ck6g4b | output | 6.4 GHz clock and complement for enc | CMOS, 63 gate fins a phase |
| ck3g2, ck3g2b | output | 3.2 GHz clock and complement for ser | CMOS, 20 gate fins a phase |
| ck1g6, ck1g6b | output | 1.6 GHz clock and complement for ser | CMOS, 36 gate fins a phase |

The clock buffers on their real loads at tt (`python3 -m toril.spicerun bench/txck_char.sp --corner tt`,
schematic) give the figures below in ps.

| figure | 6.4 GHz | 3.2 GHz | 1.6 GHz |
|---|---|---|---|
| source 50 % to output 50 % | 30.6 to 31.0 | 29.0 to 29.5 | 30.4 |

At the same run the high time less T/2 is +0.40 ps on ck6g4 and −0.69 ps on ck6g4b, and the skew within each
pair is 0.86 ps or less. With 4 fins in the p device of ckb's output inverter the complement's high time was
1.54 ps short (dcd_ck6g4b), and 5 fins give −0.48 ps (doc/notes/010). The duty-cycle error at the four crossed
corners is in section 8.

### 3.2 ser

ser serialises a word in two stages. In the 8:4 stage (ck1g6) e0 carries d0 while ck1g6 is low and d4 while it is
high, e1 carries d6 of the word before and then d2, o0 carries d1 and then d5, and o1 carries d7 and then d3. The
latches of d0 and d1 close at the ck1g6 fall, and those of d2 to d5 and the pre-latches of d6 and d7 at the rise,
so one word is taken within half a ck1g6 period. d6 and d7 then pass a second latch that holds them through the
next low phase. In the 4:2 stage (ck3g2) de is e0q while ck3g2 is high and e1q while it is low, and do alike from
o0q and o1q. Each mux input comes from a latch that is transparent while its input is not selected and holds while
it is, so de and do change one mux delay after each ck3g2 edge. The e0 and o0 latches close at the ck3g2 rise, and
the e1 and o1 latches at the fall. de and do thus change together once every 156.25 ps, in the pairs (d0, d1),
(d2, d3), (d4, d5) and (d6, d7). ser's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | transmitter supply and ground | |
| d0..d7 | input | the 8-bit word from the logic's 16:8 stage, d0 the first bit on the wires and d7 the last | CMOS, 2 gate fins each |
| ck1g6, ck1g6b | input | 1.6 GHz clock and complement from txck | CMOS, 36 gate fins a phase |
| ck3g2, ck3g2b | input | 3.2 GHz clock and complement from txck | CMOS, 20 gate fins a phase |
| de | output | d0, d2, d4 and d6, sent at the ck6g4 falls | CMOS, into enc's bit flop |
| do | output | d1, d3, d5 and d7, sent at the ck6g4 rises | CMOS, into enc's bit flop |

ser has no 6.4 GHz clock, so its timing is a contract with the lane bench. The bench's sources (toril/txbench.py)
place the edges below, where every time is the start of a ramp at the source and ck6g4i is the reference. The
clocks have 12 ps ramps through 50 Ω. The lane bench drives the data with 10 ps ramps through 5.4 kΩ (section 2),
and the transmitter's own benches with 15 ps ramps through 2 kΩ (section 15.3).

| source | edge |
|---|---|
| ck6g4i | rises at 200 + k × 156.25 ps |
| ck3g2i | rises at 200 + 125 + m × 312.5 ps (ph3 = 125 ps) |
| ck1g6i | rises at 200 + 185 + n × 625 ps (ph1 = ph3 + 60 ps) |
| d0..d7 | change 100 ps after each ck1g6i ramp start, so word w starts at 485 + w × 625 ps |

enc takes both bits at the ck6g4 fall, so ph3 places their change about 60 ps after a fall at enc's inputs and
leaves about 90 ps before the next one. The ck1g6 edges sit 78 ps after the ck3g2 rises less the 8:4 mux delay,
so e0 to o1 change midway between the ck3g2 edges that close the 4:2 latches, which gives ph1 = ph3 + 60 ps. The
data launched at +100 ps leave the 8:4 latches about 240 ps before and 71 ps after the ck1g6 edges that take a
word. The cell stated this contract before enc's bit flop of doc/notes/167, which now takes both de and do at the
fall.

The transmitter's digital cells on PRBS7 (`python3 bench/enc_window.py --corner C`, schematic) give the windows
at enc's inputs in section 6. The same run at tt gives the 4:2 latch inputs 76.4 ps before and 75.1 ps after
their closing edges, and the data 242.3 ps before and 70.2 ps after the edges that take a word. With doubled wire
loads (`--wscale 2`) at ss_hot the 4:2 latch inputs have 61.1 ps and 83.8 ps. The phase window of section 6 was
also run at the other corners on the cells before enc's bit flop and the 2-fin 4:2 stage (doc/notes/167), and was
not run again there. On those cells every point passed at tt. ss_hot and ss_cold failed at ph3 = 177 ps and at
ph1 − ph3 = 105 ps, and ff_hot and ff_cold failed at ph3 = 203 ps (47 ps a period earlier).

The latch and muxes alone, from ideal clocks (`python3 -m toril.spicerun bench/ser_char.sp --corner C`,
schematic), give the figures below in ps. They are of the 1-fin cells, before ser_lat2 and the 2-fin ser_mux.

| figure | tt | ss_hot |
|---|---|---|
| ser_lat, d to q | 23.7 | |
| ser_lat, en to q | 20.3 | |
| ser_lat, setup need | 26.3 | 39.2 |
| ser_lat, hold need | −18.5 | |
| ser_mux, select to y (mux_sq) | 18.8 | |
| ser_muxo, select to de, rise / fall (muxo_sq_r, muxo_sq_f) | 18.3 / 16.5 | |

The run at ss_hot exits 1, because enc's lvt case of the time needed is over 40 ps.

### 3.3 enc

enc forms the last 2:1 of the serialiser and the three-phase state. The state S is one-hot (A, B or C).
rot(S, 1) steps it clockwise (A → B → C → A) and rot(S, 0) counter-clockwise, so the two steps of a pair are one
clockwise step when de = do = 0, one counter-clockwise step when de = do = 1, and none when they differ.

The bit flop takes de and do at each ck6g4 fall (its master is transparent while ck6g4 is high) and holds them a
whole period from just after it (its slave is transparent while ck6g4 is low) as de1 and do1. ser changes them
about 60 ps after a fall (70 ps at ss_hot with doubled wires), which is too late for any logic behind them to close
at the next fall. The flop costs one period of latency and gives every path behind it a whole period
(doc/notes/167).

The state flop is latch L (transparent while ck6g4 is high) and latch B (transparent while low). At each fall L
takes T = rot(rot(S_B, de1), do1), the state two symbols on, from the state that B holds and both bits of the
pair, and B passes it on as S_B. The loop through B, the decode, the mux on do1, the mux on de1 and L has a whole
period, where the earlier latch pair closed one symbol's loop each half period (doc/notes/018). Latch A
(transparent while ck6g4 is high) holds the symbol between, S_A = rot(S_B, de1), outside the loop. The output mux
passes S_A while ck6g4 is low and S_B while it is high, so a symbol leaves one mux delay after each ck6g4 edge, and
both latch outputs are settled and held when they are passed.

The next-state blocks work on the one-hot decodes oA, oB and oC (S equal to A, B or C), which rst forces to 0.
Both blocks give next_a as a NOR of the other two, so a state that is not one-hot, and rst, both give A within
one symbol. rst sets latches A and B to A at once (at their q gates) and holds the decodes until a latch delay
after the fall that follows its release, as the bits are. Released 56 ps before a fall at tt straight into the
decodes, it once left latch L between two states and one symbol with two wires high (doc/notes/167). enc's ports
are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | transmitter supply and ground | |
| de, do | input | the two bits of a pair from ser | CMOS, into a 2-fin transmission gate each |
| ck6g4, ck6g4b | input | 6.4 GHz clock and complement from txck | CMOS, 63 gate fins a phase |
| rst | input | tx_rst, which sets the state to A | CMOS, 34 gate fins |
| sa, sb, sc | output | one-hot state (12.8 GBd) to drv | CMOS, 4-fin output inverter into 24 to 29 gate fins of drv's decode |

The windows at the bit flop, the state loop's slack and the clock-to-symbol delay at every corner are in section 6
(`python3 bench/enc_window.py --corner C [--wscale 2]`, schematic, 0 of 121 bits wrong in each run). At ss_hot with
doubled wires the same run also gives S_A 48.1 ps before latch A closes. The output mux (enc_omux) was recorded with
15.5 to 17.2 ps from the ck6g4 edge at enc to the symbol edge at tt (clk_to_out_ps of the same command), and the cells
of section 6 give 19.6 ps at most. The run that gave the earlier figure is not recorded. The reset and the states that
are not one-hot are checked by `python3 -m toril.spicerun bench/enc_rst.sp --corner C` (section 15.3), and the setup
and hold needs of enc_next's AOI22 into its latch by bench/ser_char.sp (enc_setup_need, enc_hold_need).

### 3.4 drv

drv steers a 2 mA source into the high wire, sink 1 (1 mA) onto the wire after it and sink 2 (1 mA) onto the wire
before it. Each tail always delivers its current to some wire, so the three pad currents sum to zero whatever the
skew, and no wire is ever tied to a rail. A common-mode loop compares the pads' average with vref = 0.32 vdd and
integrates onto the loop part of both sinks (0.25 mA of each 1 mA). drv's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | transmitter supply and ground | |
| sa, sb, sc | input | one-hot state from enc (12.8 GBd), where two may overlap or none be high during a switch | CMOS, 29 gate fins on sa, 24 on sb and sc |
| nbias | input | gate voltage of the sinks' fixed part, from bias_tx | about 0.36 V at tt |
| pbias | input | gate voltage of the 2 mA source and of the loop's tail, from bias_tx | about 0.32 V at tt |
| pa, pb, pc | output | transmitter pads, +2 mA into the high wire and −1 mA out of each low wire | line levels, below |

The loop sets the star at rs = vref + about 5 mV (the OTA's systematic offset), 0.229 V at tt. At the receiver
V_L = rs − 50 mV and V_H = rs + 100 mV. The low transmitter pad sits at rs − 50 mV × rfac − 1 mA × 20 Ω (the
channel's DC resistance), 0.16 V at tt and at ss_hot (0.665 V). The high pad sits at rs + 100 mV × rfac + 2 mA ×
20 Ω, about 0.37 V, which leaves about 0.33 V over the source and its switch. The DC levels and source current at
three corners (bench/drv_dc.sp) are in section 6.

The driver with the channel, term and three comparators on ideal one-hot states (`python3 -m toril.spicerun
bench/drv_channel.sp --corner C`, written by `python3 bench/drv_channel.py`, schematic, design review O2) gives the
figures below. The printed figures are defined in section 15.3.

| corner | v_diff_min (mV) | pad current sum (µA) | rising wire seen first by (ps) | transitions counted / missed | drv delay (ps) | transmitter power (µW) |
|---|---|---|---|---|---|---|
| ss_hot | 91.7 | 358 | 16.5 to 24.8 | 20 / 26 | 55.8 to 57.5 | 1319 |
| ss_cold | 98.2 | 723 | 13.8 to 24.5 | 20 / 26 | 50.6 to 52.1 | 1375 |

### 3.5 bias_tx

bias_tx makes drv's two bias voltages from the bench current. A master NMOS diode of 4 fins sets nbias, and a
7:4 mirror of it feeds 44 µA into a PMOS diode of 4 slvt fins that sets pbias, which drv's 2 mA source copies 54
times. bias_tx's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | transmitter supply and ground | |
| iin | input | the bench draws 25 µA from the measured supply into iin (an ideal current source from vdd to iin) | diode gate voltage |
| nbias | output | gate voltage of drv's NMOS mirrors, the fixed part of the two 1 mA sinks | about 0.36 V at tt |
| pbias | output | gate voltage of drv's PMOS mirrors, the 2 mA source and the loop's tail | about 0.32 V at tt (v_pbias_mv 316 in bench/drv_dc.sp) |

bias_tx draws 25 µA from the bench and 44 µA in its PMOS diode branch, 69 µA or 48 µW at tt.

### 3.6 bias_rx

bias_rx makes the receiver's three bias levels from the bench current. Its input diode is an 8-stack of nmos_lvt
16 fins carrying the bench's 20 µA, the reference of every mirror on iin and dbias. cbias is the gate line of a
replica of 8 trim base cells fed by a 10 µA sink (the same 8-stack at 8 fins), so each base cell carries 1.25 µA
and each comparator's tail of 112 cells 140 µA. dbias is the input diode's gate through 20 kΩ with no DC current.
Every mirror on dbias in tdd is the same 8-stack with fins in proportion to its current, so one mirror pair lies
between iin and each of them (doc/notes/220). vcal comes from a resistor divider of vdd, a ratio that rfac does not
move. bias_rx's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| iin | input | the bench draws 20 µA from vdd into iin (a current source from vdd to iin) | gate of the input diode |
| cbias | output | PMOS gate line of the three comparators' tails and trim DAC units, 1.25 µA a base cell | analog |
| dbias | output | the input diode's gate through 20 kΩ, the bias of tdd's delay element and hold mirrors | analog |
| vcal | output | calibration level for the comparators | 0.3094 vdd, 0.2165 V at tt |

vcal lies midway between the two crossing levels of the far driver. Half transitions cross at V_L = rs − 50 mV and
full ones at (V_H + V_L) / 2 = rs + 25 mV, with rs = 0.32 vdd + 5 mV and the swings times rfac, so vcal = rs −
12.5 mV = 0.3094 vdd. Calibrating at rs left 8.09 mV at V_L at ss_hot (doc/notes/039).

The cell's own bench (`python3 -m toril.spicerun bench/bias_rx.sp --corner C`, schematic, printed figures in
section 15.3) gives the figures below.

| figure | value |
|---|---|
| vcal at tt | 0.2165 V |
| one base cell replica on cbias, over the five corners | 1.250 to 1.302 µA (1.235 to 1.318 µA with the earlier 2-stack sink) |
| copy of tdd's D mirror on dbias (an 8-stack of 128 fins, drain at vdd/2), over the five corners (dbias_ua) | 158.9 to 160.0 µA |
| a copy of the input diode, current within 95 % | from 0.17 to 0.19 V of drain up |

The input diode's devices each carry 12 mV × √(2/16) = 4.2 mV of threshold sigma, about 1.5 mV for the stack. A DC
Monte Carlo of 100 seeds at tt, ss_cold and ff_hot gives 1.87 to 1.97 % sigma of current between the diode and a
5× copy, where a 2-stack of 4 fins gave 5.5 to 6.0 % and a 4-stack of 8 fins 3.3 to 3.5 % (doc/notes/220). Before
the 20 kΩ, dbias came through three mirror pairs, with about 20 % sigma on D's current and 2.2 to 3.5 ps sigma on
rck's width (doc/notes/220).

### 3.7 term

term ends the three wires in 50 Ω each to a star, with a series Rt-Ct from the star to ground as the common-mode
termination (design review O2). Differential modes see 50 Ω a wire. The common-mode wave (all three wires
together) sees 50/3 Ω + Rt to the AC ground of Ct. Rt = 4 Ω matches the bundle's common-mode impedance, which the
channel's L and C matrices (model/channel.sp) give as Z_cm = √(L_cm / C_cm) = 20.4 Ω, and 20.4 − 50/3 = 3.7 Ω. Ct =
10 pF is an AC short for the edges' common-mode content (16 Ω at 1 GHz, 1.6 Ω at 10 GHz) and sets the slow
common-mode wander from the charge that the driver leaves in the bundle at each edge. term's ports are listed
below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| ra, rb, rc | inout | receiver pads and comparator inputs | line levels, V_L to V_H |
| rs | output | the star, which the comparators' common level follows (no DC path to vss) | 0.229 V at tt, set by drv's loop |

The common-mode wander at rs with Rt = 4 Ω (`python3 -m toril.spicerun bench/term_cm.sp --corner tt`, schematic)
is given below for four values of Ct. Rt from 0 to 17 Ω moves it by less than 1.2 mV (doc/notes/021).

| Ct (pF) | 2 | 5 | 10 | 20 |
|---|---|---|---|---|
| wander at rs (mV) | 7.2 | 5.5 | 3.9 | 2.7 |

### 3.8 cmp

cmp is a continuous-time comparator. A PMOS slvt pair of 40 fins a side in weak inversion sits on a tail of 112
trim base cells, so the inputs can sit at 0.15 to 0.30 V. Both load currents are mirrored onto a node that swings
rail to rail, and an output inverter drives the wta. Cal switches tie both internal inputs to vcal. The trim DAC
switches unit sources from the bias line onto a node steered to either side of the pair, so the trip moves to inp
− inn = +code LSB, and the LSB follows only the pair's gm/ID (doc/notes/141). cmp's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| inp, inn | input | the two pads it compares (ra and rb for cab, rb and rc for cbc, rc and ra for cca) | 0.15 / 0.30 V (common mode 0.1 to 0.35 V) |
| cal | input | 0 passes the pads, 1 ties both internal inputs to vcal | CMOS |
| vcal | input | calibration level from bias_rx | 0.3094 vdd |
| trim0..trim5 | input | trim magnitude N | CMOS, DC from the logic |
| sgn | input | trim sign, code = +N at sgn = 0 and −N at sgn = 1 | CMOS, DC from the logic |
| bias | input | cbias, the PMOS gate line of bias_rx (1.25 µA a base cell), which sets the tail and every DAC unit | analog |
| out | output | vdd when inp > inn plus the trim | CMOS, into the wta's 23 slvt gate fins |

The comparator's delay over the 28 cases of bench/cmp_delay.sp, its trim and its headroom are in section 6, and
the offset and trim of 100 mismatched comparators in the sign-off run are in section 7. The cell's earlier offset
figures are those of doc/notes/280.

### 3.9 wta

The wta's outputs wa, wb and wc are the state nodes, each held by a weak keeper. The set conditions sA = cab·!cca,
sB = cbc·!cab and sC = cca·!cbc exclude each other by logic. Each sets its output through a PMOS 2-stack and resets
the other two through NMOS 2-stacks. The reset stacks see each comparator at least one gate before the set stack
does, so the old winner falls before the new one rises, and a short gap with no winner is the only intermediate
state. hold turns every stack off, so the keepers hold the outputs during calibration and reset. The wta's ports
are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| cab, cbc, cca | input | A above B, B above C and C above A, from cmp. The comparator of the two low wires sits near 0 V of input and may be at either level or chatter. | CMOS, 23 slvt gate fins each |
| hold | input | rx_hold, where 1 freezes the state (calibration, reset) | CMOS, 30 gate fins |
| wa, wb, wc | output | the winner, one-hot, with wX = 1 while sX. The codes 000 and 111 set nothing and hold the last winner. | CMOS, about 0.8 fF each with tdd's 4-fin input buffer |

On comparator edges of 10 ps with the two deciding ones 5 ps apart at ss_hot (`python3 -m toril.spicerun
bench/tdd_pulse.sp --corner ss_hot`, schematic), the wta set its winner 19.0 to 20.9 ps after the later deciding
comparator, against a budget of 10 ps that is left open (doc/notes/040). The gap with no winner averaged 5.2 ps,
there were never two winners, and rdat had no error. That run is older than tdd's one-shot of doc/notes/220-224.

The delay from the later deciding comparator to rck's rise over the 14 transitions of the blocks bench's rx_back
deck (rx.rck_delay_min and rx.rck_delay_max of `python3 bench/blocks.py --corner C --parts rx`, also measured in
every run of `python3 bench/model.py --corner C`, schematic) is given below in ps, with the figures before the
wta of doc/notes/165 beside it.

| corner | rck delay | before doc/notes/165 |
|---|---|---|
| tt | 41.42 to 43.51 | 40.81 to 44.20 |
| ss_hot | 55.92 to 58.86 | 56.23 to 61.79 |
| ss_cold | 50.49 to 53.25 | not recorded |
| ff_hot | 36.40 to 38.11 | 35.98 to 38.69 |
| ff_cold | 33.15 to 34.66 | 33.08 to 35.33 |

### 3.10 tdd

Each new winner makes one direction term true, cw for A → B, B → C and C → A (a 1) and ccw for the others (a 0). The
terms are cw = wb·WWa + wc·WWb + wa·WWc and ccw = wa·WWb + wb·WWc + wc·WWa, where WWx is wx held for a while after it
falls (design review O4, `python3 bench/tdd_cw_ccw_check.py`). Each winner's hold node is charged by a 4-fin pull-up and, once
the winner loses, discharged into 1.0 fF by a 40 µA mirror (doc/notes/232-235). cw sets and ccw resets the rdat latch,
and ccw passes two inverters first so that a set and a reset reach rdat at the same time. The same term sets the rck
latch through a short start pulse on an 18-fin set device. The start pulse is the winner NANDed with itself delayed
through an inverter into 0.4 fF, whose pull-down is a 2-stack of 2 fins so that mismatch moves the pulse's end
little. The pulse must end after rck is near the rail and before the reset rises (doc/notes/162, 164, 225, 291).
rck starts the delay element D, in which a 160 µA mirror (an 8-stack of 128 fins on dbias), steered by rck,
discharges m, an rvt gate of 20 fins. The end of D resets rck through an inverter of 24 slvt fins (pmos) and a
24-fin reset device, so rck is a one-shot of D plus the reset inverter and rck's fall. The keeper's pull-up is
released by rst before the reset device pulls (doc/notes/220-224). tdd's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | 0.7 V ±5 % |
| wa, wb, wc | input | one-hot winner from the wta, with a short gap and no winner between winners, never two | CMOS, 4 gate fins each |
| bias | input | dbias, the gate of bias_rx's input diode (an 8-stack of nmos_lvt 16 fins carrying 20 µA). Every mirror here is the same 8-stack with fins in proportion to current (hold 32 fins and 40 µA, D 128 fins and 160 µA). | analog |
| cw, ccw | output | clockwise (a 1) and counter-clockwise (a 0) direction pulses | CMOS |
| rck | output | recovered clock, a one-shot of 16 to 21 ps on every transition (up to 21.5 ps at ss_hot with doubled wires) | CMOS, to sdly |
| rdat | output | recovered data, an SR latch set by cw and reset by ccw | CMOS, to des's first latches |

The figures of the recovered-clock path on the current tdd come from the mismatch run of section 6.1, which is the
sign-off's bench rx_timing. The cell's own bench bench/tdd_pulse.sp was run at every corner on the one-shot in
doc/notes/224 (section 2 of that note). Those runs were made before tdd's hold of doc/notes/232-234, the start pulse
of doc/notes/225 and the reset of doc/notes/291, so they are not repeated here. The bench's earlier figures in
sections 3.11 and 6 are older than the one-shot.

### 3.11 sdly

sdly is three inverters from rck to the first divider's clock. rck falls D (plus one gate) after it rises, rckd
rises three gates later, and the first divider toggles on that edge, so tdd's timed D places the sampling edge
(doc/notes/047). rdat settles one term gate, one NAND3 and the SR latch after the new winner, so both ends of the
window are set by the same kind of logic and the capacitor-timed D sits between them. rckd is low for rck's pulse
width (15 to 22 ps) and high for the rest of the UI, so the divider's low-time need (about 6.5 ps at tt,
doc/notes/050) and its high-pulse need are met with margin at the shortest UI. sdly's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| rck | input | recovered clock from tdd | CMOS, 4 gate fins |
| bias | input | not used since the one-shot tdd, and kept so that rx.sp's wiring stands | (dbias) |
| rckd | output | rck delayed and inverted, rising on rck's falling edge, into the first divider's ck | CMOS, 15 gate fins |

The recovered-clock bench (`python3 -m toril.spicerun bench/tdd_pulse.sp --corner C`, schematic) gave the figures
below in ps with the wta and div of doc/notes/160, 161 and 165 and tdd's capacitor at 2.10 fF (doc/notes/164,
166). That run is older than the one-shot of doc/notes/220-224 (the figures on the one-shot are in doc/notes/224
and the mismatch run of section 6.1), and the project's own rows ask for 17.9 to 37 ps.

| corner | rck fall to rckd rise | divider q edge after rdat settles (same transition) |
|---|---|---|
| tt | 13.0 | 26.4 to 30.3 |
| ss_hot | 16.8 | 29.2 to 35.2 |
| ss_cold | 15.6 | 29.8 to 34.8 |
| ff_hot | 11.5 | 23.3 to 26.9 |
| ff_cold | 10.5 | 23.9 to 26.8 |

### 3.12 div

div is a Yuan-Svensson TSPC divide-by-two with the state s fed back as D, in three stages. Stage a is a p-stage
with a = not s while ck is low, and during ck high a can only fall. Stage b is precharged while ck is low and is
not a during ck high, so it can only fall. Stage s is not b during ck high and holds dynamically during ck low, and
the reset defines it when the clock stops. Each low phase does one pull-up only (a rises or b recharges), so the
low-time need is one PMOS charging a small node, and each high phase does one or two stages. The sizes come from
doc/tables/delay_tt.md and gmid_tt.md, where an lvt fin gives about 24 µA at 0.7 V and about 44 aF of gate. div's
ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| ck | input | clock, on whose rising edge q toggles | CMOS, 15 gate fins (slvt, 4 + 3 p and 4 + 4 n) |
| rst | input | 1 holds a = 1 and s = 1 statically (clock running or stopped), so q = 0 and qb = 1. 0 lets q toggle on every rising edge of ck. | CMOS, 2 gate fins |
| q | output | the divided clock, into the next divider's ck (15 fins) and des's clock input (4 to 8 fins) | CMOS |
| qb | output | not q, for a local load only (unused in rx.sp) | CMOS |

The divider alone, with q loaded by the next divider's ck and des's clock input (`python3 -m toril.spicerun
bench/div_char.sp --corner C`, schematic), gives the figures below in ps and µW. They are of the lvt q pull-up,
before doc/notes/161. The sweep was run at ss_hot and ss_cold only. The rows at tt, ff_hot and ff_cold come from
the nominal and lane cases alone (bench/crossings.py's cut of this deck, with `--corner C`). The lane cases are
rckd low for 15 and 22 ps at a UI of 56 and 78.125 ps, and the column gives those that passed with the low time
measured at the pin.

| corner | clock to q, rise / fall | narrowest high pulse | least low time, 20 ps high | least low time, 35 ps high | lane cases | power |
|---|---|---|---|---|---|---|
| tt | 16.8 / 18.5 | | | | 4 of 4 (14.3 to 22.3) | 18.2 |
| ss_hot | 22.1 / 24.7 | 17.0 | 13.8 | 8.1 | 4 of 4 (13.4 to 21.9) | 16.0 |
| ss_cold | 19.9 / 22.5 | 14.7 | 9.3 | 8.0 | 4 of 4 (13.8 to 22.0) | 15.4 |
| ff_hot | 15.4 / 16.4 | | | | 4 of 4 (14.4 to 22.4) | |
| ff_cold | 13.9 / 14.9 | | | | 4 of 4 (14.4 to 22.5) | |

The divider draws 16 to 18 µW at 12.8 GHz. In the first-cut cell a reset released 7.5 ps before a ck rise lost
that edge, and one released 30 ps before did not (doc/notes/055).

With the rvt pull-up, the blocks bench's rx_back deck (`python3 bench/model.py --corner C`, schematic) gives rckd
rise to q rise and fall of 14.7 to 16.1 ps and 14.5 to 15.1 ps at ff_cold, and 24.5 to 26.2 ps and 23.9 to 24.5 ps
at ss_hot. The first divider's low-time need there (rx.div_low_need) is 7.25 ps at tt, 10.23 ps at ss_hot, 4.92
ps at ff_cold and 6.07 ps at ff_hot.

In the mismatch run of section 6.1 with doubled wire loads (schematic) the first divider toggles once on every rckd
rise, 25.4 ps (q falling) or 28.2 ps (q rising) after it at ss_hot. Its toggle then follows rck's rise by up to 70.0
ps (the pulse, sdly and the clock to q), which is longer than the shortest interval between two rck rises of the data
(51.5 ps in the model at ss_hot with doubled wires), so the toggle of one pulse can come after the next pulse has
started. This is normal operation. The sampling edge's place after rdat is held by the project's own rows (section 4),
and the receive timing bench counts the divider on rckd (section 6.1, doc/notes/290). The divider's low-time need,
10.23 ps at ss_hot, lies far under the 19-22 ps that rckd is low, so the cell is unchanged.

### 3.13 des

Every stage of des is a 1:2 demultiplexer of static C2MOS latches on its clock c, with local buffers c and cb. The
old path is a latch open on c low (closing at the rise), then one open on c high, then one open on c low. The new
path is a latch open on c high (closing at the fall), then one open on c low. Both outputs therefore change at the
falling edge of c and hold for one period of c, and the next stage's clock edges come one divider delay after the
rising edges of c, half a period from these changes. Stage 1 (ck6g4r) takes rdat into sa (old) and sb (new).
Stage 2 (ck3g2r) takes sa into saa and sab and sb into sba and sbb, in the bit order saa, sba, sab, sbb (oldest
first). Stage 3 (ck1g6r) splits each stream X into X_old and X_new. q0..q3 are saa, sba, sab and sbb of the
earlier half word, and q4..q7 the same of the later half word.

Stage 1 has 78 ps a phase and uses lvt devices (the lvt 2-fin inverter of doc/tables/delay_tt.md takes about
4.5 ps at FO2). Stages 2 and 3 have 156 and 312 ps and use 1-fin rvt devices for leakage and clock load. The
exception is the first latch of each path of stages 2 and 3 (des_latw and des_latm, an lvt write with the
feedback's q devices at x), whose bit comes only 72 to 109 ps before it closes (doc/notes/240-242). des's ports are
listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver supply and ground | |
| rdat | input | recovered data from tdd | CMOS, 10 lvt gate fins (two latch inputs) |
| ck6g4r | input | the first divider's q, each edge of which samples one bit of rdat | CMOS, 7 gate fins |
| ck3g2r | input | the second divider's q | CMOS, 4 gate fins |
| ck1g6r | input | the third divider's q | CMOS, 8 gate fins |
| rst | input | rx_rst, where 1 holds q0..q7 at 0 through the output NOR gates. The latches are static, and the dividers' reset stops the clocks. | CMOS, 24 gate fins |
| q0..q7 | output | the received word, q0 the oldest bit and q7 the newest, changing after the falling edge of ck1g6r (and so of rck1g6) and holding for a whole period, so the logic captures them on the rising edge | CMOS |
| rck1g6 | output | ck1g6r through two inverters (1 then 4 fins), the logic's word clock | CMOS |

The setup and hold of the 1:2 sampling latches at every corner are in section 6. The same bench
(`python3 -m toril.spicerun bench/des_latch.sp --corner C`, schematic, on des after doc/notes/130 and before
doc/notes/242, whose stage 1 is unchanged) places the ck6g4r edges that it uses as below, in ps from the start of
the run.

| corner | ck6g4r rise | ck6g4r fall |
|---|---|---|
| tt | 98.0 | 177.6 |
| ss_hot | 107.2 | 187.0 |
| ss_cold | 103.5 | 183.7 |
| ff_hot | 95.2 | 174.3 |
| ff_cold | 92.7 | 171.9 |

At ss_hot the setup by case is 0.6 ps (rising edge, new = 1), 1.7 ps (rising, new = 0), 2.8 ps (falling, 1) and
1.7 ps (falling, 0), and the hold −1.0, 0.1, −1.0 and −2.1 ps in the same order. Before doc/notes/130 it needed
6.6 ps of setup and 0.6 ps of hold at ss_hot. The des before doc/notes/130 and the KLU and Sparse solvers on this
deck are compared in doc/notes/270. The blocks bench's window on a 0.5 ps grid (`python3 bench/blocks.py --corner
C --parts rx`, schematic) gave a setup and hold of 3.0 and 1.0 ps at tt, 2.0 and 1.0 ps at ss_hot, and 3.0 and
0.5 ps at ff_cold and ff_hot on the same des. The model measures that window again in every run (section 11).

The three dividers and des on an ideal recovered clock and a PRBS7 at 12.8 Gb/s (`python3 bench/rx_back_check.py
--corner C`, schematic, the deck of section 15.3) give the figures below in ps and mW. q is every q transition
after the falling edge of rck1g6, and the power is the three dividers and des. ff_cold was not run with this deck.

| corner | bit errors | rckd low | rck fall to rckd rise | q after rck1g6 falls | power |
|---|---|---|---|---|---|
| tt | 0 of 184 | 18.4 | 12.6 | 32.9 to 50.5 | 0.080 |
| ss_hot | 0 of 184 | 18.4 | 16.2 | 47.2 to 73.2 | 0.070 |
| ss_cold | 0 of 184 | 18.4 | 14.9 | 43.6 to 66.4 | 0.068 |
| ff_hot | 0 of 184 | 18.3 | 11.2 | 26.7 to 41.6 | 0.099 |

The q delays and the power at tt are those of des before doc/notes/130 (the cell recorded 0.069 mW at ss_hot).
An earlier lane (`python3 bench/lane.py --corner C`, schematic) got no bit wrong at tt, ss_hot, ff_hot and
ff_cold, with q0..q7 26.3 to 44.2 ps after rck1g6's fall at tt and 37.1 to 63.9 ps at ss_hot. ss_cold was not run
then (doc/notes/133). The sign-off run's lane is in section 4.

With the first latches of stages 2 and 3 written in lvt (doc/notes/242) and seeded mismatch on every transistor
(bench/lane.py RX_MISMATCH), the lane at ss_hot with doubled wire loads got 0 of 381 bits wrong (4 before), with
stage 2's stored nodes 187 mV or more from vdd/2 and q0..q7 45.2 to 83.3 ps after rck1g6's fall. The latches under
the lane's seeds alone (`python3 bench/des_keep.py --corner C --set wscale=2`, schematic) keep 158 mV or more at
ss_hot (39 mV before) and 197.7 mV at ss_cold. tt, ff and wscale 1 were not run with this cell.

### 3.14 tx, rx and lane

tx.sp, rx.sp and lane.sp hold no devices, and every block is a leaf cell of its own file. In rx.sp every divider's
q is the clock of the next divider and of des, and qb is unused. rckd drives the first divider's ck, whose q is
ck6g4r. ck6g4r clocks the second divider and des, whose q is ck3g2r. ck3g2r clocks the third divider and des, and
its q ck1g6r clocks des. rx_rst goes to the three dividers' and des's rst. Each rising rckd edge makes one edge of
ck6g4r (rise or fall), and each edge samples one bit of rdat. tx's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | transmitter die's supply and ground | |
| d0..d7 | input | the 8-bit word from the logic's 16:8 stage, d0 leaving first | CMOS |
| ck1g6i, ck3g2i, ck6g4i | input | bench clocks | CMOS |
| rst | input | tx_rst, which sets enc to state A | CMOS |
| iin | input | bench bias current, drawn from the supply into bias_tx | |
| pa, pb, pc | output | transmitter pads | line levels |

rx's ports are listed below.

| port | direction | function | level |
|---|---|---|---|
| vdd, vss | supply | receiver die's supply and ground | |
| ra, rb, rc | input | pads (the comparator inputs) | line levels |
| hold | input | rx_hold, to the wta | CMOS |
| rst | input | rx_rst, to the dividers and des | CMOS |
| cal | input | offset calibration | CMOS |
| iin | input | bench bias current into bias_rx | |
| tab0..tab5, sab, tbc0..tbc5, sbc, tca0..tca5, sca | input | the three comparators' trim codes | CMOS |
| q0..q7 | output | the received word (q0 the oldest bit), changing on the falling edge of rck1g6 | CMOS |
| rck1g6 | output | word clock | CMOS |

lane's ports are listed below. The channel between the dies is a bench fixture from model/channel.sp (subckt
chan), so a deck that instantiates lane includes that file.

| port | direction | function | level |
|---|---|---|---|
| vdd_tx | supply | supply of the transmitter's die | |
| vdd_rx | supply | supply of the receiver's die | |
| vss | supply | one ground for both dies | |
| d0..d7, ck1g6i, ck3g2i, ck6g4i, tx_rst, iin_tx | input | tx's inputs | |
| rx_hold, rx_rst, cal, iin_rx | input | rx's hold, rst, cal and iin | |
| tab0..tab5, sab, tbc0..tbc5, sbc, tca0..tca5, sca | input | the three comparators' trim codes, from the logic's registers | CMOS |
| q0..q7, rck1g6 | output | rx's outputs | CMOS |

## 4. Lane figures at each corner

The lane bench sends PRBS7 through the channel model, 424 bits, and checks a 381-bit window after word alignment. The
comparators carry the seeded mismatch and codes of section 2, and every other receiver block carries a seeded mismatch
of its own (section 6.1). The deck has the Newton tolerances and largest step of doc/notes/076. The table gives the
lane bench of the release sign-off of a41e470 (`python3 bench/lane.py --corner C`, schematic) at each corner. The
model's rows on the same bits are in section 11, and the lane with doubled wire loads is in section 12. Those runs
had ideal supplies and no neighbours. The sign-off's lane bench now runs each die's supply through the network of
section 16.2 and puts the lane between two neighbours (section 16.4), where its figures at each corner are given
beside the lane alone on the same network.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV) | 118.8 | 88.7 | 95.1 | 142.3 | 144.2 | ≥ 75 |
| recovered-clock pulse, min (ps) | 17.48 | 19.81 | 18.80 | 17.13 | 16.72 | ≥ 15 |
| recovered-clock pulse, max (ps) | 17.65 | 20.21 | 19.07 | 17.27 | 16.89 | ≤ 50 (own row ≤ 22) |
| energy (pJ/bit) | 0.216 | 0.185 | 0.186 | 0.253 | 0.248 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| lane power (mW) | 2.77 | 2.36 | 2.38 | 3.24 | 3.17 | — |
| sampling edge after rdat settles, min / max (ps) | 22.29 / 28.81 | 25.28 / 34.06 | 23.96 / 31.68 | 21.66 / 27.63 | 20.88 / 26.47 | own rows ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 25.7 / 47.1 | 36.2 / 67.5 | 33.8 / 61.7 | 21.3 / 39.0 | 19.5 / 35.3 | own row ≤ 250 |
| trim codes A−B, B−C, C−A | −4, 4, −19 | −1, 5, −11 | 0, 7, −14 | −8, 0, −22 | −6, 3, −26 | — |
| residual offsets, the model's, worse of the two crossings (mV) | 0.40, 0.43, 0.38 | 2.14, 0.30, 0.95 | 1.30, 0.33, 0.29 | 1.42, 1.80, 0.61 | 0.60, 0.29, 0.30 | — |
| simulator CPU time of the lane decks, shared machine (s) | 932 | 897 | 927 | 968 | 1024 | — |

The recovered-clock pulse keeps 1.72 ps or more inside 15-22 ps at every corner, and the mismatch run of section 6.1
is the narrower test. The sampling edge keeps 2.98 ps over its own row's 17.9 ps at ff_cold and 2.94 ps under its 37
ps at ss_hot. D's mirror in tdd draws 160 µA all the time, which raised the energy at tt by 0.007 pJ/bit over the
earlier one-shot (doc/notes/280).

On the cells of doc/notes/291 (tdd's start delay, set and reset devices) the lane bench was run again by hand at tt,
ss_hot and ff_cold (`python3 bench/lane.py --corner C`, schematic), with the figures below. The other two corners
were not run on these cells. The rows that the cell change can move are listed, and the eye, codes and residual
offsets are those of the table above.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 |
| recovered-clock pulse, min / max (ps) | 17.28 / 17.51 | 18.82 / 19.63 | 16.71 / 16.94 | 15 to 50 (own ≤ 22) |
| sampling edge after rdat settles, min / max (ps) | 22.97 / 28.82 | 25.54 / 33.37 | 21.71 / 26.71 | own ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 25.8 / 47.0 | 36.2 / 67.5 | 19.5 / 35.2 | own ≤ 250 |
| energy (pJ/bit) | 0.217 | 0.186 | 0.249 | ≤ 0.7 at tt |
| model's timing margin on the lane's blocks (UI) | 0.276 | 0.239 | 0.257 | ≥ 0.2 (model) |
| simulator CPU time of the lane deck, shared machine (s) | 538 | 482 | 573 | — |

The sign-off's own lane bench, the middle lane of three among FEXT neighbours on the supply network of section
16.2, on the cells of doc/notes/291, in `.ci/run` on a clean clone of 7bff180 (`signoff run signoff/toril.toml`,
bench lane, schematic; section 14.2) gave the figures below at every corner; section 16.4 sets the lane alone beside
them.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV) | 118.2 | 88.1 | 94.6 | 141.5 | 143.7 | ≥ 75 |
| recovered-clock pulse, min / max (ps) | 17.28 / 17.50 | 18.79 / 19.61 | 18.29 / 18.75 | 16.86 / 17.04 | 16.69 / 16.93 | 15 to 50 (own ≤ 22) |
| energy, the victim's own branches (pJ/bit) | 0.216 | 0.185 | 0.186 | 0.253 | 0.247 | ≤ 0.7 at tt |
| lane power (mW) | 2.77 | 2.37 | 2.38 | 3.24 | 3.17 | — |
| sampling edge after rdat settles, min / max (ps) | 22.96 / 28.91 | 25.57 / 33.44 | 24.53 / 31.48 | 22.28 / 27.65 | 21.73 / 26.82 | own ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 25.9 / 47.2 | 36.3 / 67.7 | 33.9 / 61.9 | 21.3 / 39.2 | 19.5 / 35.4 | own ≤ 250 |
| trim codes A−B, B−C, C−A | −4, 4, −19 | −1, 5, −11 | 0, 7, −14 | −8, 0, −22 | −6, 3, −26 | — |
| simulator CPU time of the lane deck with neighbours (s) | 975 | 888 | 957 | 993 | 1212 | — |

The eye at tt below is drawn from the waves of the lane at tt in `.ci/run` on a clean clone of 31ef32e, whose figures
are those of the release sign-off of a41e470, read again from a copy of that run's folder (`python3 bench/lane.py
--corner tt --analyse-only --out build/run/signoff-31ef32e/lane-tt/lane_run --plot doc/plots/eye_tt.png`). It gives
the run's eye height again, 118.835 mV.

![eye at tt, schematic](plots/eye_tt.png)

## 5. The two dies on different supplies

The transmitter and the receiver are separate dies. The lane was run at tt with each die at the other's supply
extreme (`make -j2 lane-supplies`, run folders build/run/lane-tt-tx735-rx665 and lane-tt-tx665-rx735, schematic).
That run is older than the sign-off run. It was made on the cells before the comparator's new input stage and the
receive back end of doc/notes/140-166, and its figures are these.

| figure | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|
| bits wrong of 381 | 0 | 0 |
| eye height (mV) | 125.0 | 114.2 |
| recovered-clock pulse, min / max (ps) | 18.10 / 18.15 | 17.21 / 17.29 |
| sampling edge after rdat settles, min / max (ps) | 21.1 / 28.9 | 20.2 / 27.5 |
| q0..q7 after rck1g6's fall, max (ps) | 48.2 | 40.9 |
| energy, both supplies (pJ/bit) | 0.222 | 0.221 |

The eye follows the transmitter's supply, which sets the common mode of the wires. The receiver's vcal follows its
own supply, so with the dies at opposite extremes vcal lies about 59.5 mV from one crossing instead of 37.5 mV
(design review K3). The offset bench was run by hand at tt with the two dies on separate supplies (`python3
bench/offset.py --corner tt --vdd-tx 0.735 --vdd-rx 0.665`, and with 0.665 / 0.735, 100 samples, seeds 1 to 100,
schematic, doc/notes/151), with the bench at equal supplies run first beside them. These runs are older than the
sign-off run and took their trip points from transient ramps, before the operating points of doc/notes/200. The
table gives their figures.

| figure | 0.70 V both | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|---|
| full / half crossing less vcal (mV) | +37.5 / −37.5 | +59.5 / −15.5 | +15.4 / −59.6 |
| residual offset, worst of 100 (mV) | 1.89 | 1.98 | 2.01 |
| trim range, smaller end (mV) | 53.56 | 50.84 | 55.97 |
| trim range over raw σ | 5.76 | 5.48 | 5.99 |
| comparators flagged | 0 | 0 | 0 |
| residual at 105 °C with the code found (mV) | 6.27 | 7.19 | 7.00 |

The residual keeps the specification's 8 mV at both extremes with 6.0 mV to spare. The trim range follows the
receiver's supply and keeps the row trim_range's 40 mV.

## 6. Block figures at each corner

Each block also has a short bench of its own. These benches are run by hand and are not part of the sign-off, so
each paragraph below names the cells its run was made on.

The recovered-clock path alone, on comparator-like edges and with dbias from the bench's own 10 µA into a 2-fin diode
(`python3 -m toril.spicerun bench/tdd_pulse.sp --corner C`, schematic), gives the figures below in ps. They are older
figures, from the run of doc/notes/164 with tdd's timing capacitor at 2.0 fF, before the 2.10 fF of doc/notes/166 and
the one-shot of doc/notes/220-224. A later run at every corner, with the capacitor at 2.10 fF, is in section 3.11, and
the runs on the one-shot are in doc/notes/224. D is rck's rise to the capacitor node at half supply. The bench on the
cells of ac6c144 with tdd's hold of doc/notes/232 and 234 is in doc/notes/233.

| corner | rck width | D | WW hold | rdat after rck's rise | rck fall to rckd rise | divider edge after rdat settles |
|---|---|---|---|---|---|---|
| tt | 18.14-18.38 | 12.63 | 48.8 | 19.3-23.1 | 12.9 | 26.1-30.0 |
| ss_hot | 20.09-20.17 | 13.22 | 63.6 | 26.1-31.6 | 16.7 | 28.7-34.9 |
| ss_cold | 20.96-21.20 | 13.28 | 60.2 | 24.2-29.0 | 15.6 | 29.4-34.4 |
| ff_hot | 15.73-15.81 | 12.56 | 41.9 | 16.8-20.0 | 11.5 | 23.0-26.6 |
| ff_cold | 16.48-16.77 | 12.45 | 40.4 | 15.3-18.2 | 10.5 | 23.6-26.5 |

The deserialiser's 1:2 sampling latches at the ck6g4r pin (`python3 -m toril.spicerun bench/des_latch.sp --corner
C`, bisection to 0.55 ps, worst of rising and falling data at each edge, schematic) need the setup and hold below
in ps. These are older figures, made before the divider's q pull-up became rvt (doc/notes/161), which changes the
edges of ck6g4r. The latches' clock phases c6 and c6b were rebalanced after the junction areas, when the n side of
the first latch closed 7 ps before its p side (doc/notes/130). The model measures the window again at every corner
on the current cells (section 11).

| corner | setup | hold | window |
|---|---|---|---|
| tt | 2.3 | 1.2 | 3.4 |
| ss_hot | 2.8 | 0.1 | 2.9 |
| ss_cold | 2.3 | 1.2 | 3.4 |
| ff_hot | 1.7 | 0.1 | 1.8 |
| ff_cold | 1.7 | 0.6 | 2.3 |

The transmitter's digital cells alone (txck, ser and enc on PRBS7, 121 bits, `python3 bench/enc_window.py --corner
C`, and `--wscale 2` for doubled wire loads, schematic) send every bit right in every run below. The runs were made
on the cells of doc/notes/167 (enc's bits flopped at the ck6g4 fall and its state loop a look-ahead flop with a
whole period, ser's 4:2 stage at 2 fins). The table gives, in ps, the windows at enc's bit flop, the state loop's
slack (the worse of latch L's inputs before the fall and latch B's before the rise), the output mux's select
against the latch outputs and the clock-to-symbol delay.

| corner, wscale | de setup / hold at the fall | do setup / hold at the fall | state loop | mux select setup / hold | clock to symbol, max | power (mW) |
|---|---|---|---|---|---|---|
| tt, 1 | 94.8 / 55.4 | 95.0 / 55.4 | 87.4 | 51.4 / 12.8 | 19.6 | 0.138 |
| ss_hot, 1 | 87.8 / 57.7 | 88.0 / 57.7 | 56.4 | 41.8 / 17.8 | 27.0 | 0.124 |
| ss_cold, 1 | 89.6 / 58.2 | 89.8 / 58.2 | 70.3 | 45.5 / 16.8 | 24.9 | 0.114 |
| ff_hot, 1 | 97.8 / 53.6 | 98.0 / 53.6 | 94.1 | 54.0 / 10.2 | 16.6 | 0.180 |
| ff_cold, 1 | 98.8 / 53.4 | 99.0 / 53.3 | 100.4 | 56.3 / 9.6 | 15.2 | 0.165 |
| tt, 2 | 90.8 / 57.1 | 91.0 / 57.1 | 79.2 | 49.1 / 14.9 | 23.0 | 0.161 |
| ss_hot, 2 | 80.8 / 60.1 | 81.2 / 60.1 | 41.8 | 34.1 / 20.9 | 32.4 | 0.147 |
| ss_cold, 2 | 83.7 / 60.7 | 84.0 / 60.7 | 54.2 | 42.2 / 20.0 | 29.8 | 0.136 |
| ff_hot, 2 | 95.0 / 54.6 | 95.2 / 54.6 | 88.2 | 52.5 / 11.9 | 19.1 | 0.205 |
| ff_cold, 2 | 96.3 / 54.5 | 96.5 / 54.4 | 95.2 | 55.0 / 10.9 | 17.5 | 0.188 |

The bit flop adds one 6.4 GHz period of latency (787 ps from the word to its first symbol at tt). The
clock-to-symbol delay is over its 20 ps budget ("TORIL lane architecture", Receive decoding and timing) at ss_hot
and ss_cold. It is a latency and costs no margin.
The earlier enc lost 27 of 119 bits at ss_hot and 2 of 119 at ss_cold at wscale 2 (doc/notes/167).

The bench-clock phase window (`python3 bench/tx_phase.py --corner C`) sweeps ck3g2i over one period in 26 ps steps
with ck1g6i 60 ps after it, and ck1g6i 45 ps either side of its nominal 60 ps after ck3g2i. On the cells of
doc/notes/167 it passes at every point at tt (`python3 bench/tx_phase.py --corner tt --jobs 4`), with ck3g2i from
72.9 to 203.1 ps, which is 52.1 and 78.1 ps either side of the nominal 125 ps. On the earlier cells the lane's
phases had at least 52 ps to the nearest failing point at tt and ff and 26 ps at ss. ss and ff were not run again
on the current cells.

The comparator alone (`python3 -m toril.spicerun bench/cmp_delay.sp --corner C`, schematic) runs 28 cases of
overdrive, common mode and transition at code 0. Each case is counted from the comparator's own trip, which four
servo comparators in the same deck find at its common mode (doc/notes/143). The table gives the figures recorded
for the cell (section 3.8). Every case decides at every corner.

| corner | worst delay (ps) | best delay (ps) | spread (ps) | power (mW) | cases that did not decide |
|---|---|---|---|---|---|
| tt | 27.5 | 19.8 | 7.7 | 0.169 | 0 |
| ss_hot | 34.5 | 22.2 | 12.3 | 0.161 | 0 |
| ss_cold | 31.5 | 21.5 | 10.0 | 0.150 | 0 |
| ff_hot | 26.9 | 18.8 | 8.1 | 0.196 | 0 |
| ff_cold | 24.3 | 18.1 | 6.2 | 0.181 | 0 |

The delay and its spread are over the 20 ps and 4 ps of "TORIL lane architecture" (Transistor blocks) at every
corner, and the spread is over 8 ps at
ss_hot, ss_cold and ff_hot (signoff/pending: cmp_delay_budget). A cut with 60 % more current spread 11.2 ps at
ss_hot but left the trim range 39.2 mV at ss_cold, and was not kept (doc/notes/145). The model takes the
comparator's measured delays on its own pad waves, so the spread is inside the margin of section 11, and the lane
carries PRBS7 with no error at all five corners (section 4).

The trim at tt (`python3 -m toril.spicerun bench/cmp_trim.sp --corner tt`, schematic) has an LSB of 1.03 mV, a DNL
of 0.31 LSB and an INL of 2.6 LSB, with 0.207 mW of static power at code 0 and 0.297 mW at code 63. With both
inputs at 0.30 V, the tail keeps 0.161 V of Vsd at ss_hot, 0.169 V at tt and 0.118 V at ss_cold (a DC operating
point by hand, doc/notes/140).

The driver's DC levels at the receiver (`python3 -m toril.spicerun bench/drv_dc.sp --corner C`, schematic) give
V_H − V_L = 148.6 mV at tt, 107.4 mV at ss_hot and 114.6 mV at ss_cold, with a source current of 1.98, 1.69 and
1.80 mA.

### 6.1 The receive timing path under mismatch

The recovered-clock one-shot is built for mismatch (design review R13, doc/notes/220-224). bias_rx's input diode
is an 8-stack of 16 fins whose gate is dbias, and every mirror on dbias in tdd is the same 8-stack, so a single
mirror pair lies between the bench current and D. D's mirror is 128 fins (160 µA), steered between the timing node
m and vdd by rck, and the hold mirrors are 32 fins (40 µA). m's capacitance is an rvt gate of 20 fins and the gates
on it. The keeper's pull-up, released by rst, takes rck to the rail. tdd's hold of the old winner is 4-fin
pull-ups into 1.0 fF (doc/notes/232-235). The start pulse's delay is pulled down by a 2-stack of 2 fins, and the
reset is 24 fins, so the start pulse ends before the reset rises at ss with doubled wires (doc/notes/291).

The sign-off's bench rx_timing (`python3 bench/rx_timing.py --corner C`) puts 30 copies of bias_rx, wta, tdd, sdly and
the first divider in one deck. Each copy carries the specification's mismatch on every transistor (delvtrand, 12 mV
times sqrt(2/fins), seeds 5000 and up, a seed a cell and copy). Each copy's wta is driven by three stand-ins of
cmp's output stage of its own, the cell's 4-fin lvt output inverter with its out net's wire load, whose gates take
30 ps full-swing ramps for cmp's decision node (doc/notes/292). The edges are comparator-like (14 transitions, each
of the six kinds with either deciding comparator late), and each transition's decision is the later of its two
comparator outputs through vdd/2 in that copy. Its rows ask for every pulse 15-22 ps wide, rck at 90 % of vdd, and
no rck, rdat or divider error, the divider counted on its own clock, one toggle between each pulse's rckd rise and
the next (doc/notes/290). The table gives the figures of the cells of doc/notes/291 (schematic, in ps unless marked,
`--wscale 2` where marked): the narrowest and widest pulse over every pulse of every copy, the mean and sigma over
the copies' means, the mean ± 4 sigma, the sampling edge after rdat, the latency from rck's rise to the divider's
toggle, and the bench's CPU time on a machine that other runs shared.

| corner | min | max | mean | sigma | mean − 4σ | mean + 4σ | rck peak / vdd | old winner's hold, min | term overlap, min | sampling edge after rdat | q after rck, max | errors (rck / rdat / div / hold) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.77 | 18.15 | 17.61 | 0.29 | 16.46 | 18.76 | 0.942 | 38.7 | 30.3 | 23.1-30.5 | 49.7 | 0 / 0 / 0 / 0 | 200 |
| ss_hot | 18.32 | 20.30 | 19.44 | 0.29 | 18.27 | 20.62 | 0.920 | 54.3 | 43.0 | 24.5-35.0 | 62.5 | 0 / 0 / 0 / 0 | 180 |
| ss_cold | 17.81 | 19.34 | 18.74 | 0.30 | 17.53 | 19.94 | 0.932 | 50.0 | 40.1 | 23.5-33.4 | 57.6 | 0 / 0 / 0 / 0 | 187 |
| ff_hot | 16.34 | 17.51 | 17.07 | 0.27 | 16.00 | 18.15 | 0.959 | 32.4 | 24.9 | 22.9-28.7 | 45.7 | 0 / 0 / 0 / 0 | 204 |
| ff_cold | 16.13 | 17.63 | 17.06 | 0.31 | 15.82 | 18.30 | 0.957 | 29.6 | 22.8 | 22.4-28.0 | 43.3 | 0 / 0 / 0 / 0 | 199 |
| ss_hot, wscale 2 | 19.08 | 21.54 | 20.39 | 0.31 | 19.14 | 21.63 | 0.911 | 64.3 | 50.6 | 20.7-35.4 | 70.0 | 0 / 0 / 0 / 0 | 172 |
| ss_cold, wscale 2 | 18.52 | 20.41 | 19.67 | 0.31 | 18.42 | 20.92 | 0.951 | 59.3 | 47.1 | 19.5-33.2 | 64.8 | 0 / 0 / 0 / 0 | 180 |

Every pulse lies 1 ps inside 15-22 ps at every corner at wscale 1 and at ss_cold with doubled wires. At ss_hot with
doubled wires the widest pulse is 21.54 ps, inside the project's 22 ps by 0.46 ps but not by the 1 ps aimed at
(signoff/pending: doubled_wires_rck_width_ss_cold). The widest pulses there are the first after the idle start, 0.72
ps wider on average than the others, which reach 21.11 ps (doc/notes/291). rck peaks at 0.920 of vdd or more at wscale
1 and 0.911 at ss_hot with doubled wires, so the sign-off's row rx_timing_rck_peak is met.

The cells before (those of the release sign-off of a41e470, 1-fin start delay, 14-fin set devices, 16-fin reset) gave
16.38-21.40 ps at wscale 1 with the widest at ss_hot and peaks of 0.934 of vdd or more, on ideal sources with 10 ps
ramps and the divider counted between rck rises. With doubled wires they gave 20.48-23.02 ps at ss_hot and 8
divider errors, each a toggle counted in the next pulse's window (doc/notes/290), and on the drive of doc/notes/292
20.41-23.00 ps at ss_hot and 19.45-21.65 ps at ss_cold with no error. The one-shot before R13 gave 11.69-29.71 ps
over the corners with a sigma of 2.20-3.47 ps (doc/notes/224).

The lane deck carries seeded mismatch on every receiver block too (bench/lane.py RX_MISMATCH: bias_rx, wta, tdd,
sdly, the three dividers and des, des's 35 latches each a copy of its own, seeds 1011-1018), beside the three
comparators'. Its figures are those of section 4.

## 7. Comparator offset and trim

The offset bench (`python3 bench/offset.py --corner C`, bench offset of the sign-off) runs 100 comparators with
delvtrand on every device from seeds 1 to 100 (σ = 12 mV·√(2/fins)), each on its own bias_rx. It reads the raw
trip point at both crossing levels and calibrates each comparator through its own cal switches to vcal with the
algorithm of offset_cal. That algorithm takes its direction from three settled reads, steps one code at a time,
stops at the first toggle seen twice, keeps the low side of the toggle in either direction, and flags a comparator
at the end of the range. The bench then measures the residual at both crossing levels with the code found, the
trip points at ±63, the step into the code found, the reads with the far transmitter's pads at 0 V (the search
again at 0 V where one differs), and the residual at the other end of 0-105 °C with the code found.

Every trip point is a servo operating point started from the nominal comparator's nodes at the same code. The
search (one code a slot) and the reads at 0 V are transients with cal asserted (doc/notes/084, 200). A comparator
whose raw offset lies beyond the range keeps its end code, is flagged and is measured there, and its residual counts
in the worst (doc/notes/150). The table gives the sign-off run's figures (schematic), in mV unless marked. CPU s is
sim_cpu_s, the ngspice runs' CPU time, on a machine that other runs shared.

| corner | raw, worst | raw, mean / σ | residual, worst | trim range | trim_range_sigma (range / raw σ) | LSB, mean | DAC step error, largest | drift, worst | flagged | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26.5 | 3.00 / 9.30 | 1.97 | 53.5 | 5.76 | 1.03 | 0.74 | 6.24 | 0 | 180 |
| ss_hot | 34.6 | 0.98 / 10.08 | 3.26 | 53.8 | 5.34 | 1.11 | 0.98 | 4.56 | 0 | 157 |
| ss_cold | 28.7 | 0.30 / 9.10 | 1.79 | 46.9 | 5.16 | 0.92 | 0.69 | 5.00 | 0 | 168 |
| ff_hot | 33.7 | 7.78 / 9.82 | 2.58 | 63.5 | 6.47 | 1.21 | 0.67 | 6.89 | 0 | 182 |
| ff_cold | 27.5 | 4.59 / 9.29 | 1.29 | 48.1 | 5.18 | 0.93 | 0.48 | 10.25 | 0 | 187 |

Every run meets the rows residual_offset (≤ 8 mV, with at least 4.74 mV to spare at ss_hot, the worst), trim_range
(≥ 40 mV) and offset_samples (100), and no comparator was flagged (cal_flagged 0). The smaller end of the range
covers 5.2 to 6.5 σ of the raw offset, and the largest code found is 28 to 35. With the far transmitter's pads at
0 V the code found is the same or one code away on every sample at every corner (design review M4). Between 0 and
13 samples a corner read differently at the start code or beside the toggle and were searched again. At ff_hot the
comparator has a systematic offset of +7.8 mV that the trim takes up.

The residual with the code found used at the other end of 0-105 °C (drift) is 4.56 to 10.25 mV. It keeps the
stretch row residual_offset_drift's 8 mV at four corners and misses it at ff_cold (design review K1,
signoff/pending: residual_offset_drift_stretch). The same bench with its trip points from transient ramps, in the
sign-off of 813870c, is compared sample by sample in doc/notes/200.

## 8. Crossed corners

Each block's short bench was also run once at four crossings beyond the locked corners: slow and cold at 0.735 V,
fast and hot at 0.665 V, and the slow and fast devices against the opposite passive spread (`python3
bench/crossings.py`, schematic, every figure in doc/crossings.md). txck's duty-cycle error stays within ±1.61 ps,
and the transmitter's digital cells send all 119 bits right with at least 38.4 ps in every window (ff_cold_rc).
txck's bench needs `.options rshunt=1e10` for its operating point at 0 °C, which moves no figure at the other
corners by more than 0.0003 ps (doc/notes/090).

The short benches of the cells changed for the corners were run again at the four crossings on the cells of
813870c (`python3 bench/crossings.py --blocks cmp_delay,bias_rx,tdd_pulse,div_char_lane --jobs 3 --out
build/run/crossings-changed.md`, schematic). That run is older than the one-shot of doc/notes/220-224 and was not
made again on it. The table below gives their figures, which are also the rows
of these four blocks in doc/crossings.md. bias_rx, the recovered-clock path and the divider pass at every crossing.
The comparator decides every case at every crossing and stays over the budget's 20 ps of delay and 4 ps of spread
there, as at the locked corners (signoff/pending: cmp_delay_budget). des was not run again at the crossings (its
cell did not change, but its divider did, doc/notes/161).

| crossing | comparator worst / spread (ps), power (mW) | rck width (ps) | sampling edge after rdat (ps) | divider lane cases failed | dbias error (mV) |
|---|---|---|---|---|---|
| ss_cold_hv | 28.73 / 7.97, 0.176 | 20.64-20.93 | 29.03-33.15 | 0 | −0.76 |
| ff_hot_lv | 27.84 / 8.61, 0.169 | 16.12-16.19 | 23.62-27.88 | 0 | +1.12 |
| ss_hot_rc | 33.92 / 12.02, 0.161 | 18.65-18.68 | 27.50-33.47 | 0 | −2.61 |
| ff_cold_rc | 24.59 / 6.30, 0.181 | 18.55-18.89 | 25.49-28.50 | 0 | +1.22 |

## 9. Channel

The channel is three coupled lines beside a ground line, 2 mm long, modelled as an RLGC ladder with skin and
dielectric branches and 120 fF of pad at each end. `make channel` (`python3 -m toril.channel --report`) writes the
ladder (model/channel.sp), prints its loss and draws the plot below. The scikit-rf model loses 2.47 to 2.54 dB per
line at 6.4 GHz (A 2.490, B 2.543, C 2.473 dB), against the specification's 2.5 dB, and the SPICE ladder fitted to
it loses 2.51 to 2.58 dB.

![channel loss, channel model](plots/channel_loss.png)

One model (toril/channel.py) gives both the scikit-rf 6-port (near A, B, C and far A, B, C at 50 Ω) and the
generated SPICE ladder model/channel.sp, so the statistical model and the transistor lane see the same wires. The
cross-section is one routing layer of the interposer's back end, with the lines buried in oxide over a ground plane
that shields the silicon, as sketched below. The lines are T thick, with their bottom H above the plane.

```
        <-W_G-> <-S-> <-W-> <-S-> <-W-> <-S-> <-W->
        [  G  ]       [ A ]       [ B ]       [ C ]
    ------------------------------------------------------------ ground plane
```

C and L come from a 2-D method-of-moments electrostatic solve, with uniform charge on panels around each
conductor's perimeter and its image in the ground plane (not a closed form). The lines sit in one dielectric (oxide
above and below), so the wave is TEM, with C = eps_r·C0 and L = mu0·eps0·C0^-1, 4×4 over [G A B C] with the plane
as reference. The solve was checked once by hand. A lone thin strip with W/H = 1 gives 125.6 Ω in air against
Hammerstad's 126.5 Ω, and doubling the panels moves C by 0.014 %. G is tied to the plane at both ends and stitched
along the run, so V_G = 0 and G only carries return current. The 3×3 reduction is therefore C3 = C[ABC, ABC] (the
sub-block) and L3 = L_ss − L_sg L_gg^-1 L_gs (the Schur complement, equal to mu0·eps0·C0_ss^-1). The plane and G are
ideal returns, and the plane's skin loss is folded into each line's R_s.

The series impedance is Z(f) = R_dc + (1+j)·R_s·√f + j·omega·L. The skin surface impedance is (1+j)·R_s·√f, whose
real part is the R = R_dc + R_s·√f of "TORIL lane architecture" (Channel) and whose imaginary part is the internal
inductance that the RL rungs carry anyway. The sum overstates R where the skin depth is not small against T (0.84 µm
at 6.4 GHz against T = 1 µm), so the stated R is on the lossy side, and the geometry is tuned with R as the
architecture states it. The shunt admittance is Y(f) = G + j·omega·C with G = omega·C·tan(delta). The 6-port is the
multiconductor telegrapher solution, Z·Y = T diag(gamma^2) T^-1, Y11 = Z^-1 T diag(gamma coth(gamma l)) T^-1 and Y12
= −Z^-1 T diag(gamma csch(gamma l)) T^-1, then S from Y at 50 Ω (skrf.network.y2s). The ladder has N_SECTIONS
pi-sections. Each has series R_dc, L (K for the mutual terms) and N_SKIN R‖L rungs fitted to (1+j)·R_s·√f over 0.5
to 30 GHz, and shunt line-to-ground and line-to-line capacitors, each with N_DIEL series R-C branches fitted to
omega·C·tan(delta) over 0.5 to 30 GHz. Pads of 120 fF·cfac sit at each end (subckt chan only). The module's
commands are these.

| command | does |
|---|---|
| `python3 -m toril.channel --report` | writes model/channel.sp, the bundle's ladders (section 16.1) and doc/plots/channel_loss.png, runs ngspice and prints the figures |
| `python3 -m toril.channel --write` | writes model/channel.sp and the bundle's ladders only |
| `python3 -m toril.channel --tune` | solves the signal width W for 2.5 dB at 6.4 GHz, the mean of A, B and C |

## 10. Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, for eight lanes. It runs on the local
800 MHz clock clk, on the transmitter's 1.6 GHz ck1g6 (clk is ck1g6 halved at its source) and on each lane's
recovered rck1g6, whose words are taken every second cycle, so no clock is made inside the logic. Every
crossing between these domains goes through two flops, a toggle and two flops, or the FIFO, and the comparator
outputs enter offset_cal through two flops. The modules are listed below.

| module | clock | function |
|---|---|---|
| tx_gear | ck1g6 | 16-bit word into two bytes d[7:0] for ser, word[7:0] first, d[0] first on the wire |
| rx_gear | rck1g6 | q[7:0] into 16-bit words; bit-slip alignment on the marker (the sixteen compares registered), lock after 4 markers at one offset, lost after 32 words without one |
| afifo | rck1g6 into clk | 8 words of {marker, word}, Gray write pointer through two flops, flushed and re-centred to 4 words at each entry to ALIGN, sticky over- and underflow flags |
| prbs_gen, prbs_chk | clk | PRBS7 and PRBS15, 16 bits a word, the polynomials of toril/prbs.py; the checker seeds itself, locks after 4 good words and loses lock after 4 bad ones; its error count runs two cycles behind the word |
| offset_cal | clk | the three comparators of a lane at once: wait 8 cycles after cal, direction from three settled reads, one code every 4 cycles, stop at a toggle seen twice, keep the low side, flag at ±63, time-out at 80 steps |
| train_seq | clk | RESET, CAL, TX_PATTERN, ALIGN, CHECK, LINK_UP and FAIL, with a time-out and a cause code in every state (section 10.7) |
| lane_regs | clk | one lane's registers (sections 10.5, 10.6): its trim value, its slip counter and the read word of the addressed group |
| lane_logic | all | one lane: the pattern multiplexer, the blocks above, the marker check and the sideband |
| regs, toril_logic | clk | the bus port, registered, the shared registers and the choice of a lane's read word (sections 10.4 to 10.8); the eight-lane top |

### 10.1 Framing and training

The marker is 16'hE549, whose 16 rotations all differ from it in at least 8 bits. During training every word
is the marker. With the link up one word in 32 is the marker and the others carry user data (or PRBS in test
mode). The receiver keeps lock while a marker comes at its offset at least once every 32 words, so a bit
inserted or deleted (a wrong winner or a missed transition, design review M2) is found on user data within
about 32 words. The lane then returns to ALIGN and counts the slip, and its far transmitter sends the training
pattern again while the sideband reports ALIGN. A single wrong bit in a marker also counts as a slip. Each lane
exchanges two sideband bits with its far end, {rx_ready, tx_on}.

During CAL the wta is held, cal is asserted and rx_rst holds div and des. rx_rst falls once the far transmitter
reports that it sends, and the recovered side of the logic leaves its own reset after four rck1g6 edges have
been seen (design review M1). The FIFO is flushed at each entry to ALIGN and starts to read once it holds 4 words.

### 10.2 Logic bench

The bench (`python3 bench/logic.py`, the sign-off's bench logic) runs every cocotb module of bench/logic/ on
Icarus Verilog 13 and lints every module of rtl/ with `verilator --lint-only -Wall`. The analog lane is a
Python model of the serial path (bench/logic/lane_model.py), with its latency, a recovered clock of any phase that
stops while the wta is held, and inserted, deleted and flipped bits. The comparators are models with a raw offset, a
trim of 1 mV a code and a settle time (bench/logic/comparator.py). Its cases, each self-checking, are listed below
with their results in the logic bench of the sign-off run (42 cases, 0 failures, 177 s).

| case | result |
|---|---|
| eight lanes from reset to LINK_UP | all eight up after 301 cycles; every code within one of the ideal |
| a comparator offset of 90 mV, beyond the trim range | the lane stops in FAIL with cause CAL_RANGE read back over the bus, code −63; the other lanes train |
| the stale first read (design review M5): each comparator's last data decision opposes its offset | all 24 codes equal toril.offset.calibrate()'s, within one code of the ideal |
| a bit inserted and a bit deleted in LINK_UP (design review M2, second review case 2) | slip found after 22 words, relock within 188 words (bound 400), slip counter +1 on those lanes only |
| 10,000 words of user data in LINK_UP | 10,172 words a lane on eight lanes, in order, no slip |
| FIFO fill after ALIGN at 16 start phases of rck1g6 (design review M1) | 4 words at every phase, no flag |
| every state's time-out, each forced | the cause codes of section 10.8 |
| four slips within the window | FAIL with SLIP_LIMIT |
| PRBS7 and PRBS15 in test mode | no error over 1000 cycles; one flipped bit counts one error and no slip |
| registers, two ends linked, restart of one end | pass |
| reset test: every output of toril_logic after reset | no x or z on any of the 81 outputs |
| data path: PRBS against toril/prbs.py, checker counts, byte order, alignment at all 16 offsets, 10,000 data words, slips, FIFO at every phase and its flags | 12 cases, all pass |
| lint of every module | 11 modules clean |

A planted slip in offset_cal (tests/faults/cal_first_read.patch, the direction taken from the first read after cal)
fails the cases of the stale first read and of the eight lanes' training. The training trace below is the one that the
logic bench of the sign-off run drew (bench/logic.py, its run folder's training_trace.png, copied to doc/plots/ as
`python3 bench/logic.py --plot` does). It shows the eight lanes' states from reset to LINK_UP and the 24 comparators'
codes during CAL.

![training trace of eight lanes, logic bench](plots/training_trace.png)

### 10.3 Calibration time

The calibration of the 24 comparators of eight lanes is offset_cal itself in Icarus (toril/rtlcal.py with
bench/logic/cal_tb.sv) on the model's comparators at the corner (section 11). Their raw offsets come from the
model's mismatch run, and their trim from the DAC transfer measured at the corner. The longest possible search, run to
the end of the range, holds cal for 265 cycles (331 ns). The times at each corner are in section 11.

### 10.4 Register bus

The registers sit in the clk domain (800 MHz) of toril_logic on a plain bus of an 8-bit address, 32-bit write
data, a write enable and 32-bit read data. The bus is registered at the port, so a write takes effect one clk
cycle after the edge where `we` is high, and `rdata` holds the register at `addr` two clk cycles after the
address is applied. Every register resets to the value below on `rst_n`. Bits not listed read 0 and ignore
writes.

### 10.5 Address map

The shared registers sit at the addresses below, and the lane registers repeat at eight consecutive addresses,
lane n at the base address plus n.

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

Trim codes are 7-bit fields {sgn, t5..t0} as the comparator's trim lines take them, with sgn = 1 for a negative code
and t5..t0 the magnitude (-63..+63). Comparator k of a lane (k = 0, 1, 2) takes the bits given in the table, which
lists every field with its reset value.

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

The sequencer of each lane starts in RESET after `rst_n` and after a restart. Its states, their outputs and the
condition that ends each are these.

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

The time-out of each state is counted in clk cycles from its entry. LINK_UP has no time-out, and the fourth slip
within a window of 65536 cycles ends it instead. FAIL waits for a restart. The causes and their limits are these.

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

### 10.9 Layout of the logic

The logic goes through the stock OpenROAD-flow-scripts on the asap7 platform by one script in two passes
(flow/run.sh, run by `make flow` or bench/flow.py). The first hardens lane_logic, with its registers, once in a
fixed 34.56 µm square (flow/lane/config.mk) against its own port budgets (flow/lane/lane.sdc). Its analog lane and
user data pins sit on the edge toward the die's edge and its register pins on the other (flow/lane/pins.tcl). The
second places eight of it in two rows of four on a 165.24 by 96.12 µm die, the upper row mirrored, with regs in
the 13 µm channel between them (flow/macros.tcl), under a sparse top grid (flow/pdn.tcl) and routed up to M6
(flow/config.mk). Synthesis maps at the slow library (CORNER = WC), and repair and timing see the slow and fast
libraries with a 5 % derate on cell and net delays.

The SDC (flow/toril.sdc) declares clk (1250 ps) and ck1g6 (625 ps) as one related pair and each lane's rck1g6
(625 ps) as its own asynchronous group. The q inputs are timed on rck1g6's fall from 15.6 to 100.0 ps: the lane's
earliest q (19.5 ps, ff_cold, section 4) and its latest with doubled wire loads (83.35 ps, ss_hot, section 12), each
moved out by 20 % of itself (doc/notes/300; 19.6 to 63.9 ps, an earlier lane's, before). The d outputs to ser have a stated 60 ps setup and 20 ps hold budget, and the comparator outputs, the sideband and the
reset are asynchronous. The register bus's budgets count from the clock pin of regs' flop of addr[0], and every
other port's from the mean clock arrival over the registers, read again after the tree (flow/post_cts.tcl).

The bench times the routed logic as one flat netlist. The lane's routed netlist is linked into the top's, each
instance with the lane's extracted parasitics and the top with its own, and the committed SDC is read on the whole
(flow/final_timing.tcl, in sta). Three RTL changes came with the flow: prbs_chk's error count runs two clk cycles
behind the word, rx_gear registers its sixteen marker compares (doc/notes/170), and each lane holds its own
registers while regs registers the bus at its port (doc/notes/171, 181). The logic bench passes on all of them.

The table gives the flow bench of the sign-off run (`python3 bench/flow.py`, one slot of signoff's 8, beside the
five lanes).

| figure | value | row |
|---|---|---|
| cells / flops after synthesis at the slow library (eight lanes and the top) | 31,292 / 5,150 (lane 3,797 / 630, top 916 / 110 beside its eight lanes) | — |
| cells after routing, their area | 38,697 cells, 4,888 µm² | — |
| die | 165.24 × 96.12 µm (15,883 µm²) | — |
| worst setup slack, slow / fast corner, derate in | +19.24 / +166.06 ps | flow_setup ≥ 0 |
| worst hold slack, slow / fast corner, derate in | +43.23 / +14.73 ps | flow_hold ≥ 0 |
| detailed router's violations after each iteration, lane | 719, 46, 24, 4, 1, 1, 0 | flow_drc = 0 |
| detailed router's violations after each iteration, top | 423, 50, 43, 0 | flow_drc = 0 |
| wall time of the lane's steps and the top's (the flow's step logs) | 10.8 and 14.2 min (the flow 26.1 min) | — |
| CPU time of the lane's steps and the top's | 26.8 and 42.3 min (the bench 71.0 CPU min in 27.1 min) | — |

With the q delays of doc/notes/300 (15.6 to 100.0 ps) the flow bench by hand (`NUM_CORES=3 python3 bench/flow.py
--cores 3`, 17.9 minutes of wall and 33.7 CPU minutes) gives the same cells, router iterations, slow-corner setup
slack and hold slacks, and +153.23 ps of setup at the fast corner, where q's own path is now the worst; q keeps
+89.50 ps of setup at the slow corner.

The worst setup path lies inside rx_gear on lane 7's rck1g6 at the slow corner. The same path keeps 60.91 ps in
lanes 0 to 6, which differ from lane 7 only in the top's wiring. The worst hold path is the sideband's synchroniser
flop pair in lane 0 at the fast corner. No pin breaks the library's slew or capacitance limits (report_check_types
in flow/final_timing.tcl). The two detailed routes took 6.5 minutes of wall on the lane and 11.0 on the top, and
39.0 of the flow's 69.1 CPU minutes went to the top's.

Two settings of the flow are not ORFS's defaults. The top is placed without the routability loop
(GPL_ROUTABILITY_DRIVEN = 0 in flow/config.mk), because its congestion estimate counted the lanes' blocked layers as
overflow on 44 % of its tiles, never reached its target in four rounds and went back to its first placement. That
loop took 169 of the 203 CPU s of the top's global placement. OpenMP's idle threads sleep at once instead of
spinning (OMP_WAIT_POLICY = PASSIVE in both configurations), which gives the same placed lane and the same router
iterations at a lower CPU cost. The settings tried to make the router cheaper and their costs by step are in
doc/notes/205-209 and doc/notes/280. The whole logic as one block took 144 minutes by hand, 130 of them in the
detailed router (doc/notes/171).

Before placement the flow's synthesis bench (`python3 bench/flow_synth.py`, signoff's bench flow_synth) synthesises
the whole logic flat with the flow's own synthesis (flow/synth/config.mk). It times the netlist against
flow/toril.sdc with ideal clocks and the derate (flow/synth_timing.tcl), with recovery left out because the reset
nets are buffered only at placement. In the sign-off run it gives +23.75 ps at the slow corner and +190.91 ps at the
fast one, for 30,456 cells and 5,133 flops, in 1.8 CPU minutes (own row flow_synth_setup, at least 0 ps). With
the q delays of doc/notes/300 it gives +23.75 and +187.25 ps by hand (1.2 CPU minutes), the fast corner's worst
path now q's own; q's worst setup slack is +167.38 ps at the slow corner. The
flow's planted SDC fault, ck1g6's period typed in ns (tests/faults/flow_ck1g6_ns.patch), is aimed at this bench
(doc/notes/210) and gives −298.45 ps there.

The routed layout below is drawn from the GDS of the sign-off run's flow bench, read again from a copy of its run
folder (`python3 bench/flow.py --no-run --out build/run/signoff-1cc755c/flow-tt --plot doc/plots/flow_layout.png`,
which also gives the timing figures above again), and reduced to 64 colours afterwards.

![routed logic, flow bench](plots/flow_layout.png)

## 11. Statistical model

The timing margin and the calibration time are the model's estimates, not measured rates. The model
(toril/model.py) is built at each corner on the transistor blocks' responses that its bench measures at that
corner (bench/blocks.py, through the sign-off's header and netlist), and nothing is shared between benches or runs.
The transmitter is current-mode on all three wires, so the channel, the pads, the driver's output capacitance, the
50 Ω star and the comparators' inputs form one fixed linear network. The pad voltages are therefore the sum of the
driver's measured current edges (their shape, delay and levels at the corner) through the 3×3 transimpedance of
the scikit-rf channel (toril/channel.py) so terminated. The state walk of the code is enumerated over the ISI span
(6 UI, a de Bruijn walk of every 7-bit history) on all three wire assignments. A comparator switches one delay
after its input difference crosses its trip point, with the delay taken from the comparator's transistor responses
at the corner (its start state, kind of transition and input slope). A transition is decided by the later of its
two deciding comparators.

The model follows "TORIL lane architecture" (sections Model, and Receive decoding and timing) and works in SI units
throughout (s, V, A, F, Ω). Its network is the channel's 6-port (toril/channel.py, pads included and scaled by cfac
as in SPICE, section 9), the driver's output capacitance at each transmitter pad (a current source, so no resistor
there), the star termination and two comparator inputs at each receiver pad. Z(f) is the 3×3 transimpedance from
the transmitter's pad currents to the receiver's pad voltages. The network has no DC path for the common mode,
which the driver's loop sets, so the model drives it with the currents' differential part P i, where P = I − 11ᵀ/3
(every state carries the same sum, i_high + 2 i_low), and adds the DC level of rs. Comparator j (0 cab, 1 cbc,
2 cca) sees d_j = v_j − v_(j+1) and switches where d_j crosses its trip point, one delay later, with the delay taken
from the blocks' comparator cases by kind, output direction and slope. A transition from p to q is decided by the
later of the comparators of {p, q} (full swing) and of {q, o} (leaving the state of two low wires, half). The
comparator of {o, p} (away) ends at 0 and switches only where its trip is crossed, which is the false-winner race.
The blocks that the model takes, and the decks that measure them, are listed in section 15.2.8.

The margin assumes 1 ps rms of random jitter on each crossing and takes the bit error rate of 1e-12 at Q = 7.03,
on top of the deterministic spread. That spread holds the ISI over every history, the comparators'
pattern-dependent delay, the transmitter's peak-to-peak symbol jitter and duty-cycle error as measured on the
transmitter deck, and the trimmed offsets of the model's own mismatch run, applied as the largest residual in
every sign pattern on the three comparators. The mismatch run has 240 comparators (seeds 1 to 240, delvtrand on
every device). Each comparator's trip is modelled at vcal, at the full and at the half crossing, each level with
its own measured sensitivity to every device and the DAC transfer scaled to that level. The trim's devices count
only at the codes that switch them on, so the trim's unit mismatch is in the run. offset_cal (in Icarus)
calibrates on the trips at vcal, and the residual is the worse of the two crossings at the code found
(doc/notes/155, design review R7). The margin is the smallest of four sides:

- hold, the sampling edge after rdat settles within one crossing (the channel's jitter cancels), less the des
  latch's setup
- setup, the next rdat change after the sampling edge at the shortest decision interval at 1e-12, less the
  latch's hold
- divider, the rck low time at the shortest interval less the divider's least low time
- hold race (design review R14), the shortest interval less the shortest win at which tdd's hold still works
  (win_need, section 11.2)

Two further figures are printed beside the margin and are not its row. The first is the margin with every trip at
8 mV, the residual's limit, in every sign pattern (timing_margin_r_limit_ui). The second is the false-winner race
of the second review's case 4: with every rising edge 8 ps late and the residuals in every sign pattern, the time by
which the comparator of the two low wires switches after the decision. Where that comparator never switches, the
figure is a bound.

The table gives the model bench of the sign-off run at the five corners (`python3 bench/model.py --corner C`, by
hand `make model CORNER=C`). Every figure is the model's estimate on the transistor blocks, in ps unless marked.

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, every history (mV) | 116.5 | 88.4 | 95.4 | 135.2 | 139.1 | — |
| hold side | 21.22 | 23.23 | 22.05 | 19.57 | 19.71 | — |
| setup side | 24.90 | 18.59 | 21.12 | 27.87 | 29.42 | — |
| divider side | 31.22 | 22.99 | 26.74 | 32.64 | 35.09 | — |
| hold race | 36.06 | 24.85 | 27.81 | 39.92 | 41.93 | — |
| timing margin, the lane alone (UI) | 0.272 | 0.238 | 0.270 | 0.251 | 0.252 | — |
| side that sets it | hold | setup | setup | hold | hold | — |
| timing margin, every trip at 8 mV (UI) | 0.272 | 0.204 | 0.232 | 0.251 | 0.252 | — |
| shortest decision interval at 1e-12 | 58.36 | 56.38 | 57.85 | 57.87 | 58.67 | — |
| race term, residuals of the run / at 8 mV | 96.0 (bound) / 116.8 | 149.4 / 84.8 | 96.7 (bound) / 80.7 | 98.0 (bound) / 97.1 | 94.5 (bound) / 93.5 | — |
| raw offset σ at the full crossing, the model's mismatch run (mV) | 9.38 | 10.32 | 9.21 | 9.91 | 9.34 | — |
| largest residual offset, the model's (mV) | 1.85 | 2.82 | 1.68 | 2.52 | 1.37 | — |
| calibration of 24 comparators, µs (cycles) | 0.168 (134) | 0.168 (134) | 0.183 (146) | 0.188 (150) | 0.218 (174) | ≤ 5 µs |

The specification's timing row is now taken among lanes. The model bench's timing_margin_ui, which the rows
timing_margin and timing_margin_doubled_wires read, is the margin with two FEXT neighbours in the shielded layout
(section 16.3), and the lane alone's margin is printed as timing_margin_alone_ui. The table above gives the lane
alone. With FEXT neighbours the model bench runs of section 16.3 (`python3 bench/model.py --corner C` on the
bundle's network) give 0.272, 0.237, 0.269, 0.251 and 0.252 UI at tt, ss_hot, ss_cold, ff_hot and ff_cold, at most
0.001 UI below the lane alone, and 0.173 UI at ss_hot with doubled wire loads (`--wscale 2`, stretch row 0.15 UI).

The lane alone's timing margin holds 0.2 UI at all five corners. The least is 0.238 UI at ss_hot, where the setup side sets it,
as at ss_cold, and the hold side sets it at tt, ff_hot and ff_cold. With every trip at 8 mV the margin is 0.204 UI at
ss_hot. The model's largest residual lies within 14 % of the offset bench's of section 7 (1.97, 3.26, 1.79, 2.58
and 1.29 mV), ss_hot the farthest (2.82 against 3.26 mV). The race term is positive everywhere. With every rising
wire 8 ps late, the comparator of the two low wires switches 80.7 ps or more after the decision at 8 mV, and with
the run's residuals it switches at ss_hot only (149.4 ps) and never at the other corners. The model's figures of
earlier runs, before and after des's window and the divider's need were found by bisection (doc/notes/195-197), are
kept in doc/notes/280.

The statistical eye and the bathtub at tt below were drawn from the blocks that the model bench measured at tt in
`.ci/run` on a clean clone of 31ef32e, read again from a copy of its blocks.json (`python3 bench/model.py --corner tt
--blocks build/run/signoff-31ef32e/model-tt/model_run/blocks.json --out build/run/signoff-31ef32e/model-tt/replot
--plots`). That command gives every figure of the run at tt again, bit for bit (timing margin 0.271572 UI, eye 116.514
mV), as it did on the run of 1cc755c.

![statistical eye at tt, model](plots/model_eye_tt.png)

![bathtub at tt, model](plots/bathtub_tt.png)

The model was compared with the transistor lane on the lane's own symbols in the same run (bench lane). The model's
pad voltages and decision times (the later deciding comparator's output at half supply) are set against the
The deciding comparators are counted as in toril/agreement.py. cab is high when A is above B, cbc when B is above
C and cca when C is above A (spice/rx.sp). In a transition from the high wire h to the high wire n, with m the third
wire, two comparators decide. One is the comparator of the pair (h, n), which swings fully, and the other that of
(n, m), which leaves the state of two low wires. Each ends high when n is its first wire. The decision time is the
later of their output crossings into their new levels, and a deciding comparator already at its new level (where
the state of two low wires left it) adds no time. The comparator of the two low wires is not used.

transistors', with each transition's window placed by the model. The agreement figures are these.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, model / transistors (mV) | 116.5 / 118.8 | 88.4 / 88.7 | 95.4 / 95.1 | 135.2 / 142.3 | 139.1 / 144.2 | — |
| eye height error (%) | 3.8 | 3.5 | 2.2 | 6.8 | 5.1 | ≤ 20 |
| decision times, rms error / mean (ps) | 1.91 / +1.82 | 1.32 / +1.20 | 1.40 / +1.29 | 2.55 / +2.39 | 2.36 / +2.23 | ≤ 3 rms |

The comparator's delay comes from the three comparators on one bias_rx, loaded by the real wta, tdd and sdly and
driven by the model's own pad waves over a 32-bit walk (doc/notes/104). From linear input ramps alone the model was
5 ps early (doc/notes/110). The model's decisions are still 1.2 to 2.4 ps late on average, because the lane's
comparators carry their own mismatch and trim, which the nominal comparator's walk cannot show. The walk's operating
point is solved first under the default tolerances with KLU, then with Sparse, then with rshunt 1e8
(doc/notes/163, 193).

A planted slip in the comparator (tests/faults/dac_sign_swap.patch, the trim DAC's sign steering swapped) is the
sign-off's fault item dac_sign_swap, judged on the row timing_margin at the five corners. offset_cal then runs all
240 comparators of the model's mismatch run to the end of the range (cal_flagged 240). A transition that never
decides carries no bit at any sampling position, so the model takes the shortest decision interval as zero there
and prints eye_closed = 1 (toril/model.py, shortest_decision_or_closed). In the sign-off run's faults check the
patched copy gave a timing margin of −0.607 UI at tt, −0.690 at ss_hot, −0.665 at ss_cold, −0.553 at ff_hot and
−0.161 UI at ff_cold, with the eye closed at every corner but ff_cold, so the row fails and the fault is caught.
With the row taken among FEXT neighbours, the model bench on a patched copy by hand gave −0.607 UI at tt (eye
closed) and −0.164 UI at ff_cold (`python3 bench/model.py --corner C` in a copy with the patch applied; the other
corners were not run by hand).
How the model handled a closed eye before is in doc/notes/280.

### 11.1 The false winner on transistors

The second review's case 4 was run once on transistors (`make lane-race`, schematic). It is the lane at tt with a
lossless 50 Ω line of 8 ps between wire A's far end and its pad, so A rises and falls 8 ps late and all three wires
are low for a while in B → A and C → A, with the seeded mismatch and codes of section 2. That run is older than
the sign-off run, made on the cells before the receiver's redesign of doc/notes/140-166. It got 0 of 381 bits
wrong, with an eye of 117.8 mV and a recovered-clock pulse of 17.28 to 17.80 ps. The model's race term at tt in the
sign-off run is 96.0 ps (a bound) with the run's residuals and 116.8 ps at 8 mV (section 11).

### 11.2 The old winner's hold race

tdd's direction terms take the new winner with the old winner's hold copy WWx (cw = wb.WWa + wc.WWb + wa.WWc, ccw the
reverse). A winner must hold its hold node fX long enough to make WWx rise. WWx must stay up until rdat's latch has
taken the term, and then fall before the wire after next reaches its own term, where WWx would fire the other
direction. The blocks bench reads both from tdd's nets on the receive deck's one-UI transitions (hold_needs in
bench/blocks_rx_back.py, with fX, wXn, wXi and wwX saved with the deck and no run of its own). Each is read as the
shortest decision interval of a win at which the hold still works:

- charge, the interval less the time at which the new winner's hold node reaches 0.9 vdd before its pull-up turns
  off (wYn rising), where a node that never gets there needs the interval and 2 UI more
- stale, the interval less the time at which the old winner's hold copy has fallen before the winner after next's
  buffered input (wZi) rises.

win_need is the larger of the two over the deck's transitions, and the model's hold race is its shortest decision
interval at 1e-12 less win_need. The table gives the model bench of the sign-off run at every corner, with normal
and doubled wire loads (model on transistor blocks, in ps unless marked).

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| win need, wscale 1 | 22.30 | 31.53 | 30.04 | 17.95 | 16.75 |
| shortest decision interval at 1e-12, wscale 1 | 58.36 | 56.38 | 57.85 | 57.87 | 58.67 |
| hold race, wscale 1 (UI) | 0.462 | 0.318 | 0.356 | 0.511 | 0.537 |
| win need, wscale 2 | 25.80 | 37.33 | 35.45 | 20.42 | 19.00 |
| shortest decision interval at 1e-12, wscale 2 | 55.59 | 51.52 | 54.18 | 55.74 | 56.55 |
| hold race, wscale 2 (UI) | 0.381 | 0.182 | 0.240 | 0.452 | 0.481 |

The hold race sets the margin only at ss_cold with doubled wires, where it is 18.74 ps against the divider side's
18.77 ps and the hold side's 18.88 ps (0.240 UI, section 12). At ss_hot with doubled wires it is 0.182 UI against the
divider side's 0.174 UI. With the hold of ac6c144, before doc/notes/232-235, the one-UI winner's node at ss_hot with
doubled wires reached 0.9 vdd 63.0 ps after its winner rose, and the margin with this term was −0.123 UI there and
0.024 UI at ss_hot with normal wires (doc/notes/233).

The receive timing mismatch run of the sign-off (section 6.1) reads the same needs on each of its 30 copies. Its
worst win need is 26.57 ps at tt, 37.45 at ss_hot, 36.00 at ss_cold, 20.86 at ff_hot and 19.66 ps at ff_cold, so
the worst copy still wins 18.9 ps inside the model's shortest interval at ss_hot. With doubled wire loads the same
run at ss_hot by hand (`python3 bench/rx_timing.py --corner ss_hot --wscale 2`, 30 seeded copies, schematic, on the
cells with tdd's hold at 0.8 fF) gave a worst win need of 46.02 ps, the old winner's hold 64.52-77.86 ps and no
rdat error. That is 5.5 ps under the model's shortest interval in the worst of the 30 copies (65.72 ps with the old
cell, whose hold ran 69.97-87.72 ps). With bias_rx left without mismatch it gave 42.53 ps and no rdat error, where
0.5 fF had 4 errors (doc/notes/234).

## 12. Margins with doubled wire loads

On ASAP7 no analog block is drawn, so the layout step of the lane is taken as its wire loads doubled (wscale = 2,
every local net 0.3 fF times cfac). The sign-off runs the model at wscale 2 at every corner for the stretch row
timing_margin_doubled_wires. `make doubled` runs the lane, the offset bench and the model at wscale 2 at all five
corners by hand (not in CI). The model's margin at each corner in the sign-off run is given below in UI, with the
side that sets it at wscale 2 (model on transistor blocks, 1 ps rms on each crossing).

| corner | wscale 1 | wscale 2 | side that sets it at wscale 2 |
|---|---|---|---|
| tt | 0.272 | 0.244 | hold (19.06 ps) |
| ss_hot | 0.238 | 0.174 | divider (13.59 ps) |
| ss_cold | 0.270 | 0.240 | hold race (18.74 ps) |
| ff_hot | 0.251 | 0.226 | hold (17.67 ps) |
| ff_cold | 0.252 | 0.229 | hold (17.85 ps) |

Doubled wires cost the model's margin 0.024 to 0.064 UI, most at ss_hot, where it keeps the stretch row's 0.15 UI
by 0.024 UI. With every trip at 8 mV the margin at wscale 2 is 0.138 UI at ss_hot, 0.198 UI at ss_cold and the
margin itself at the other three corners. The eye height of the model falls by 0.7 to 1.1 mV.

The lane at wscale 2 was run by hand on the cells of doc/notes/291 at ss_hot and ss_cold (`python3 bench/lane.py
--corner C --wscale 2`, schematic, PRBS7, 424 bits, 381 checked), beside the lane at wscale 1 at ss_hot on the same
cells (`python3 bench/lane.py --corner ss_hot`). The lane at wscale 2 runs its own calibration on the model at wscale
2 and found the codes of wscale 1 (−1, 5, −11 at ss_hot, 0, 7, −14 at ss_cold). The model's margins in the table are
those of the lane runs on the same blocks.

| figure | ss_hot, wscale 1 | ss_hot, wscale 2 | ss_cold, wscale 2 | limit |
|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 |
| eye height (mV) | 88.7 | 85.8 | 93.0 | ≥ 75 |
| recovered-clock pulse, min / max (ps) | 18.82 / 19.63 | 19.32 / 20.77 | 19.01 / 19.80 | 15 to 50 (own ≤ 22) |
| sampling edge after rdat settles, min / max (ps) | 25.54 / 33.37 | 23.05 / 33.33 | 21.96 / 30.63 | own ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 36.2 / 67.5 | 45.2 / 83.4 | 42.4 / 76.1 | own ≤ 250 |
| energy (pJ/bit) | 0.186 | 0.193 | 0.193 | ≤ 0.7 at tt |
| model's timing margin (UI), the side that sets it | 0.239, setup | 0.187, hold race (14.58 ps; divider 14.60 ps) | 0.236, hold (18.40 ps) | ≥ 0.2 (stretch ≥ 0.15 at wscale 2) |

The model alone on these cells (`python3 bench/model.py --corner ss_hot` and `--wscale 2`, model on transistor
blocks) gives the same margins, 0.239 and 0.187 UI, against 0.238 and 0.174 UI in the sign-off run of the table
above, whose divider side moved from 13.59 to 14.60 ps with the shorter pulse. The mismatch run with doubled wires
gives 19.08-21.54 ps at ss_hot and 18.52-20.41 ps at ss_cold with no rck, rdat or divider error (section 6.1,
signoff/pending: doubled_wires_rck_width_ss_cold). tt, ff_hot and ff_cold were not run at wscale 2 on these cells.

Before, the lane at wscale 2 was run by hand on the cells of 1cc755c at ss_hot and ss_cold, with the figures below
beside the lane at wscale 1 of the sign-off of 1cc755c on the same cells.

| figure | ss_hot, wscale 1 | ss_hot, wscale 2 | ss_cold, wscale 1 | ss_cold, wscale 2 | limit |
|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 |
| eye height (mV) | 88.7 | 85.8 | 95.1 | 93.0 | ≥ 75 |
| recovered-clock pulse, min / max (ps) | 19.58 / 20.00 | 20.34 / 21.46 | 18.61 / 18.90 | 19.82 / 20.23 | 15 to 50 (own ≤ 22) |
| sampling edge after rdat settles, min / max (ps) | 25.04 / 33.78 | 22.50 / 34.04 | 23.87 / 31.55 | 21.75 / 31.39 | own ≥ 17.9 / ≤ 37 |

The lane at wscale 2 at every corner is older. It was run by `make doubled` on the cells before the one-shot of
doc/notes/220-224 (schematic), and its figures are these.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 (6 before doc/notes/242) | 0 | 0 | 0 |
| eye height (mV) | 116.5 | 85.8 | 93.0 | 139.9 | 142.1 |
| recovered-clock pulse, min / max (ps) | 19.16 / 19.26 | 21.13 / 21.85 | 22.75 / 22.96 | 15.79 / 15.93 | 16.86 / 17.07 |
| sampling edge after rdat, min / max (ps) | 23.71 / 30.25 | 25.63 / 36.13 | 27.30 / 35.09 | 20.30 / 26.26 | 21.06 / 26.58 |
| q0..q7 after rck1g6's fall, min / max (ps) | 32.8 / 53.2 | 46.7 / 79.2 | 44.2 / 71.5 | 25.9 / 43.0 | 23.9 / 38.6 |
| energy (pJ/bit) | 0.216 | 0.185 | 0.186 | 0.252 | 0.247 |

At ss_hot that lane first got 6 of 381 bits wrong (179 before the transmitter of doc/notes/167). With every receiver
block of the lane deck seeded, its waves show tdd and rdat right at every transition and the wrong bits in des's
second stage (doc/notes/230). With seeded mismatch on every transistor of des it got 4 of 381 wrong, because des's
first latches of stage 2 lost bits written late, cut short by c3b's early edge (doc/notes/240). With des of
doc/notes/242 it gets 0 of 381, with q0..q7 45.2-83.3 ps after rck1g6's fall. The column's other figures are those
of the run before mismatch reached des's latches. The pulse at ss_cold, 22.96 ps, was over the project's own 22 ps
(rclk_width_divider) though far inside the specification's 50 ps (signoff/pending: doubled_wires_lane_ss_hot,
doubled_wires_rck_width_ss_cold). That lane ran its own calibration on the model at wscale 2 and found the same
codes as at wscale 1 at every corner. The offset bench at wscale 2 in the same `make doubled` gave a worst residual
of 3.16 mV (ss_hot) and a trim range of 47.1 mV (ss_cold), the figures of wscale 1 in the runs of that time, because
the comparator's own nodes are large.

## 13. Departures from the original design

The original design is the three-wire self-synchronous interface of the 2007 master's thesis "Experimental
Evaluation of Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of
Tokyo). TORIL keeps its code and departs from it in the parts below.

| part | original | TORIL |
|---|---|---|
| wires | full-swing CMOS | a current-mode low-swing link (+2/−1/−1 mA, a 50 Ω star and three continuous-time comparators) |
| encoder | winner-take-all feedback | a flopped look-ahead: the two bits of each 6.4 GHz period are flopped at its falling edge, a state flop computes the state two symbols on with a whole period for its loop, and the symbol between is formed outside the loop (doc/notes/167) |
| receiver's delay element | a delay element | a capacitor-timed one-shot on a bench-derived current, which sets both the recovered-clock pulse and the sampling edge |
| rate | 5.4 Gb/s | 12.8 Gb/s |
| logic | none of these parts | slip detection and realignment, PRBS and an asynchronous FIFO (section 10) |

## 14. Simulation cost

The sign-off run (`.ci/run` on a clean clone of 1cc755c, empty HOME, 8 cores) took 46 minutes of wall and 276.5 CPU
minutes (271.2 user and 5.2 system, the shell's `times`). Its spec check took 2025 s, its faults 662 s and pytest
28 s, and it ended SIGNOFF OPEN on the row rx_timing_rck_peak (section 6.1). The 45 minutes and 250 CPU minutes
aimed at were missed then (met since by the runs of section 14.2). The tables below were made from that run's folder
by `python3 bench/cost_table.py build/signoff/toril`, with wall from the times signoff wrote each run's command line
and last output and CPU from each bench's own bench_cpu_s (toril/cost.py). The first sums each bench and fault over
its runs.

| phase | bench | runs | CPU (min) | longest run (min) | span (min) |
|---|---|---|---|---|---|
| spec | logic | 1 | 2.9 | 3.0 | 3.0 |
| spec | flow | 1 | 71.0 | 27.1 | 27.1 |
| spec | offset | 5 | 14.0 | 4.2 | 11.1 |
| spec | lane | 5 | 93.4 | 26.5 | 26.5 |
| spec | model | 10 | 37.9 | 6.5 | 19.6 |
| spec | rx_timing | 5 | 29.2 | 6.4 | 8.3 |
| spec | flow_synth | 1 | 1.8 | 1.8 | 1.8 |
| faults, clean run | command | 1 | 0.4 | 0.4 | 0.4 |
| fault flow_ck1g6_ns | flow_synth | 1 | 2.2 | 2.1 | 2.1 |
| fault cal_first_read | logic | 1 | 2.4 | 2.4 | 2.4 |
| fault dac_sign_swap | model | 5 | 18.9 | 4.6 | 10.9 |
| fault swap_cw_ccw | command | 1 | 0.3 | 0.3 | 0.3 |
| spec check | | 28 | 250.2 | | 33.7 |
| faults | | 9 | 24.2 | | 10.9 |
| all | | 37 | 274.5 | | 44.8 |

The second gives each run in the order signoff started it, in minutes from the first start.

| phase | bench | corner | start (min) | wall (min) | CPU (min) |
|---|---|---|---|---|---|
| spec | logic | tt | 0.0 | 3.0 | 2.9 |
| spec | flow | tt | 0.0 | 27.1 | 71.0 |
| spec | offset | tt | 0.0 | 3.4 | 3.3 |
| spec | lane | ss_hot | 0.0 | 24.3 | 17.6 |
| spec | lane | ff_hot | 0.0 | 25.5 | 19.0 |
| spec | lane | ff_cold | 0.0 | 26.5 | 20.0 |
| spec | lane | tt | 0.0 | 25.2 | 18.5 |
| spec | lane | ss_cold | 0.0 | 24.8 | 18.2 |
| spec | offset | ss_hot | 3.0 | 3.5 | 2.5 |
| spec | offset | ss_cold | 3.4 | 4.2 | 2.6 |
| spec | offset | ff_hot | 6.5 | 3.7 | 2.7 |
| spec | offset | ff_cold | 7.7 | 3.4 | 2.8 |
| spec | model | tt | 10.2 | 3.6 | 3.6 |
| spec | model | ss_hot | 11.1 | 3.7 | 3.4 |
| spec | model | ss_cold | 13.8 | 6.4 | 3.8 |
| spec | model | ff_hot | 14.8 | 6.5 | 3.7 |
| spec | model | ff_cold | 20.2 | 5.1 | 3.9 |
| spec | model | tt_wscale_2 | 21.3 | 4.5 | 3.7 |
| spec | model | ss_hot_wscale_2 | 24.3 | 3.7 | 3.6 |
| spec | model | ss_cold_wscale_2 | 24.8 | 3.9 | 3.9 |
| spec | model | ff_hot_wscale_2 | 25.2 | 3.8 | 3.7 |
| spec | model | ff_cold_wscale_2 | 25.3 | 4.5 | 4.5 |
| spec | rx_timing | tt | 25.5 | 6.4 | 6.4 |
| spec | rx_timing | ss_hot | 25.8 | 5.5 | 5.4 |
| spec | rx_timing | ss_cold | 26.6 | 5.6 | 5.6 |
| spec | rx_timing | ff_hot | 27.1 | 6.0 | 6.0 |
| spec | rx_timing | ff_cold | 28.0 | 5.8 | 5.8 |
| spec | flow_synth | tt | 28.7 | 1.8 | 1.8 |
| faults, clean run | command | - | 33.8 | 0.4 | 0.4 |
| fault flow_ck1g6_ns | flow_synth | tt | 33.9 | 2.1 | 2.2 |
| fault cal_first_read | logic | tt | 33.9 | 2.4 | 2.4 |
| fault dac_sign_swap | model | tt | 33.9 | 4.6 | 4.6 |
| fault dac_sign_swap | model | ss_hot | 33.9 | 4.1 | 4.1 |
| fault swap_cw_ccw | command | - | 34.3 | 0.3 | 0.3 |
| fault dac_sign_swap | model | ss_cold | 38.0 | 3.3 | 3.3 |
| fault dac_sign_swap | model | ff_hot | 38.5 | 3.4 | 3.4 |
| fault dac_sign_swap | model | ff_cold | 41.3 | 3.5 | 3.5 |

signoff starts the runs in the order of the locked rows. The logic bench, the flow, the first offset run and the five
lanes took the eight slots at once, so the flow, the longest chain, ran beside the lanes from the start. The lanes
ended 24 to 27 minutes in and the flow 27 minutes in. The five rx_timing runs and the synthesis bench, started as
those ended, ran to the check's end at 33.7 minutes. The spec check spent 250.2 CPU minutes in 33.7 minutes, 7.4 of
the 8 cores on average, so another order of the same runs could gain little. The faults' length is set by the DAC
fault's five model runs, two at a time on the quarter of the cores that signoff gives each fault (10.9 minutes).

The blocks' measurement (bench/blocks.py) ran 15 times in the spec check, in the ten model runs and in the five
lanes. It took 153.4 to 225.0 CPU s of ngspice a run (187.6 s on average), so the 150 s a corner aimed at is missed
(signoff/pending: blocks_measurement_cpu). The table gives each deck's CPU s over those 15 runs and its mean share
of the run's total.

| deck | least | most | share |
|---|---|---|---|
| cmp_trip_nominal | 1.0 | 6.6 | 1 % |
| cmp_trip, cmp_trip_pos, cmp_trip_neg (each) | 2.5 | 4.7 | 2 % |
| cmp_transfer | 4.7 | 8.7 | 3 % |
| cmp_start | 1.8 | 6.6 | 2 % |
| cmp_cases_8mV, _4mV, _2mV (each) | 1.8 | 5.2 | 1 to 2 % |
| drv_ac | 0.9 | 3.7 | 1 % |
| drv | 34.9 | 83.5 | 27 % |
| cmp_walk_op | 2.0 | 8.5 | 3 % |
| cmp_walk | 18.2 | 26.6 | 12 % |
| rx_back | 28.1 | 40.1 | 19 % |
| div_low | 2.8 | 6.8 | 2 % |
| des_op | 0.9 | 2.2 | 1 % |
| des_win | 28.9 | 45.3 | 19 % |

The comparator's decks build each code's operating point from its own nodeset, leave the trim decoder out of the
sensitivity runs and stop the away cases once settled (doc/notes/190 to 194). des's window and the divider's need
are found by bisection, and drv_ac solves one operating point (doc/notes/195 to 197). What is left is drv (40 bits
of PRBS7 through the real transmitter), rx_back (14 transitions at a 1 ps step) and the walk, because a shorter
PRBS run or a longer step moved the figures that the model reads (doc/notes/196, 197). A sensitivity by AC or .tf
does not pay in ngspice, because each analysis solves its own operating point, and .sens stops on the OSDI devices
(doc/notes/191). The same deck's CPU time moves by up to 1.8 times with the machine's load (doc/notes/197).

The model itself (model_cpu_s, the Python model on the measured blocks) took 32.4 to 57.0 CPU s a run. The offset
bench took 150.1 to 200.6 CPU s a corner for 100 comparators, its trip points being servo operating points from a
nodeset of each code and its search transient aiming at a toggle placed by two of them (doc/notes/200 to 204,
section 7). The rx_timing bench took 326.5 to 382.4 CPU s a corner for 30 copies.

The lane decks took 806.7 to 934.4 CPU s for 424 bits (1.90 to 2.20 s a bit, sim_cpu_s), so the 2 s a bit aimed at
is reached at ss_hot and ss_cold and missed at tt, ff_hot and ff_cold (signoff/pending: lane_deck_time).

The flow bench took 71.0 CPU min and 27.1 min of wall in the run (flow's own count 69.1 CPU min in its steps, the
top's detailed router 39.0 of them), beside the lanes. The 40 CPU min and 12 minutes aimed at are missed
(signoff/pending: flow_cpu). Its planted fault, ck1g6's period in ns, is caught by the flow's synthesis bench
(row flow_synth_setup, −298.45 ps, 2.2 CPU min), not by a second whole flow (doc/notes/210). The flow bench gives
−346.92 ps with the same fault (about 90 CPU min and 46 minutes at NUM_CORES 2 by hand, an older run). The logic
bench took 2.9 CPU min. The cost tables of the earlier whole CI on d0a0b5f (51 minutes, 298.8 CPU minutes, without
the rx_timing bench) are kept in doc/notes/280.

Two later whole runs gave the same figures as each other, bit for bit in spec/values.csv, and took longer. The
release sign-off of a41e470 (`signoff run signoff/toril.toml --release`, clean clone, empty HOME, on a machine that
other runs shared) took 53.3 minutes and 288.6 CPU minutes, its spec check 42.0 minutes and 264.0 CPU minutes and
its faults 11.2 minutes and 24.6 CPU minutes. `.ci/run` on a clean clone of 31ef32e (the same cells with their
comments restyled, and the benches reporting their progress on stderr, section 15.5) took 59 minutes and 357.1 CPU
minutes (350.4 user and 6.7 system), its spec check 2627 s and 323.5 CPU minutes and its faults 860 s and 31.2 CPU
minutes. In that run the lane decks took 1074.1 to 1271.7 CPU s (2.53 to 3.00 s a bit), the blocks' measurement
188.2 to 254.3 CPU s a run, the offset bench 214.7 to 275.1 CPU s a corner and the rx_timing bench 389.8 to 441.8.
Every bench took 18 to 46 % more CPU than in the run of 1cc755c, the flow's OpenROAD steps as much as the
transistor benches (93.2 CPU minutes in the steps against 69.1), though they run no ngspice and no code of the
project. The flow bench's own Python took 129 CPU s beside its steps, against 119 s in the run of 1cc755c. So the
machine ran slower in that run, and the progress reports cost no CPU that can be told from it. The tables above
stay those of the run of 1cc755c, whose machine ran nothing else.

### 14.1 The lane among its neighbours

The lane deck with two FEXT neighbours (section 16.4) and the lane alone, both on the supply network of section 16.2,
were timed side by side in one run: `make -j2 lane-cost CORNER=tt` started both benches together (schematic, 424 bits
each, one ngspice thread each, on a machine that other runs shared). The deck with neighbours took 958.4 CPU s of
ngspice (sim_cpu_s: the two pre-runs and the transient) and the lane alone 490.0 s, 1.96 times as much (2.26 against
1.16 CPU s a simulated bit). The rest of each bench (the blocks, the model, the calibration and, with neighbours, the
model's search for the worst aggressor bits) took 124.6 and 123.6 CPU s, so the search costs about a second. The runs
at the other corners were not started together, and their ratios (section 16.4) are given for reference only. The
bundle's ladder alone costs 14.1 CPU s for 20 ns against the lone ladder's 2.1 s (section 16.1, `make channel-cost`),
about 20 s more over the lane's 34 ns, so the two transmitters make most of the 468 s that the deck grew by.

The sign-off's lane bench runs at five corners, so with neighbours it adds about 0.96 times its five lane decks'
CPU. This was not measured as a whole CI; these are estimates from the ratio. On the decks of the release sign-off
of a41e470 (897 to 1024 CPU s a corner, 4748 s in all, section 4) that is about 76 CPU minutes, and each lane
bench, on one core, runs about 15 minutes longer, past the flow's 27 to 35 minutes, so the spec check would
lengthen by about as much. On the later machine of the CI run of 339ecd5 (143 CPU minutes, 24.6 minutes, lane
decks 459 to 552 CPU s) it is about 40 CPU minutes, to about 183, with each lane bench about 8 minutes longer. The
45 minutes on 8 cores and about 200 CPU minutes can therefore hold on the later machine and cannot on the earlier
one; the whole CI was then run with the neighbours (section 14.2). The architecture's cap on the deck with two neighbours
is set from this measurement at 2.2 times the lane alone, measured side by side in one run (1.96 measured, and
about 10 % room).

### 14.2 The sign-off with the lane among its neighbours

`.ci/run` on a clean clone of 7bff180 (empty HOME, 8 cores; two other runs of the project shared the machine for
part of it) ran the sign-off with the lane bench as the middle lane of three (section 16.4), the model's rows with
neighbours (section 16.3) and the receive timing run of design review R16: SIGNOFF PASS, spec 31 of 31 in 1746 s,
faults 4 of 4 in 425 s, 37 minutes of wall and 185.2 CPU minutes (181.1 user and 4.1 system, the shell's `times`).
The table is `python3 bench/cost_table.py build/signoff/toril` on that run's folder. The five lanes are now the
long pole (23.4 to 29.1 minutes of wall each, 16.7 to 22.3 CPU minutes, started together at the run's start); the
flow took 13.7 minutes beside them. Against the CI run of 339ecd5 on a machine of the same speed (24.6 minutes,
143 CPU minutes, lane decks 459-552 CPU s) the lane decks took 888-1212 CPU s, about twice, as section 14.1's
side-by-side ratio of 1.96 says. `.ci/run` on a clean clone of 2f9373a, the machine otherwise idle, gave the same
spec/values.csv in 31 minutes and 179.2 CPU minutes (spec 1470 s, faults 337 s), within the 45 minutes on 8 cores
and 200 CPU minutes aimed at. On the slower machine of the release run of 60be074 (330.3 CPU minutes where the CI
run of 339ecd5 took 143 on the same tree, 2.3 times) it would take about 410 CPU minutes, an estimate from the
ratio, not a run.

| phase | bench | runs | CPU (min) | longest run (min) | span (min) |
|---|---|---|---|---|---|
| spec | flow | 1 | 30.4 | 13.7 | 13.7 |
| spec | logic | 1 | 1.1 | 1.1 | 1.1 |
| spec | offset | 5 | 7.4 | 2.3 | 5.7 |
| spec | lane | 5 | 93.8 | 29.1 | 29.1 |
| spec | model | 10 | 19.1 | 4.5 | 13.9 |
| spec | rx_timing | 5 | 16.3 | 4.4 | 9.1 |
| spec | flow_synth | 1 | 1.0 | 1.1 | 1.1 |
| faults, clean run | command | 1 | 0.2 | 0.2 | 0.2 |
| fault cal_first_read | logic | 1 | 1.3 | 1.3 | 1.3 |
| fault flow_ck1g6_ns | flow_synth | 1 | 1.2 | 1.2 | 1.2 |
| fault dac_sign_swap | model | 5 | 11.4 | 3.0 | 7.0 |
| fault swap_cw_ccw | command | 1 | 0.2 | 0.2 | 0.2 |
| spec check | | 28 | 169.0 | | 29.1 |
| faults | | 9 | 14.3 | | 7.0 |
| all | | 37 | 183.3 | | 36.2 |

## 15. Benches

The benches are plain ngspice decks and Python scripts in bench/. The sign-off runs the command benches of
signoff/toril.toml, and the others are run by hand at one corner. Every script prints its figures as `name =
number` lines on stdout, and every long bench says on stderr what it is doing. The table lists every bench with
the file it lives in, what it runs and the command that runs it by hand.

### 15.1 Bench list

The sign-off's benches come first, then the blocks' benches run by hand.

| bench | file | what it runs | command |
|---|---|---|---|
| lane (sign-off) | bench/lane.py | the blocks and the model at the corner, then the whole transistor lane on PRBS7 through the channel, and the model against the transistors | `python3 bench/lane.py --corner C` |
| model (sign-off) | bench/model.py | the blocks measured at the corner and the statistical model on them | `python3 bench/model.py --corner C` |
| offset (sign-off) | bench/offset.py | 100 mismatched comparators, their raw offset, calibration and residual | `python3 bench/offset.py --corner C` |
| rx_timing (sign-off) | bench/rx_timing.py | 30 mismatched copies of the receive timing path in one deck | `python3 bench/rx_timing.py --corner C` |
| logic (sign-off) | bench/logic.py | every cocotb module of bench/logic/ on Icarus and lint of rtl/ | `python3 bench/logic.py` |
| flow (sign-off) | bench/flow.py | the logic through ORFS and the routed timing | `python3 bench/flow.py` |
| flow_synth (sign-off) | bench/flow_synth.py | the flow's synthesis and its ideal-clock timing | `python3 bench/flow_synth.py` |
| blocks (in model and lane) | bench/blocks.py, bench/blocks_*.py | the transistor decks whose responses the model takes | `python3 bench/blocks.py --corner C` |
| tdd_cw_ccw (the fault swap_cw_ccw) | bench/tdd_cw_ccw_check.py, bench/tdd_cw_ccw.sp | tdd's cw and ccw outputs on a known winner sequence (design review O4) | `python3 bench/tdd_cw_ccw_check.py` |
| bias_rx | bench/bias_rx.sp | bias_rx's levels and power | `python3 -m toril.spicerun bench/bias_rx.sp --corner C` |
| cmp_delay | bench/cmp_delay.sp | the comparator's delay, spread and power over 28 cases | `python3 -m toril.spicerun bench/cmp_delay.sp --corner C` |
| cmp_trim | bench/cmp_trim.sp | the trip point against the trim code, and the cal check | `python3 -m toril.spicerun bench/cmp_trim.sp --corner C` |
| des_latch | bench/des_latch.sp | setup and hold of des's 1:2 sampling latches | `python3 -m toril.spicerun bench/des_latch.sp --corner C` |
| div_char | bench/div_char.sp | the divider's narrowest pulses, clock to q and power | `python3 -m toril.spicerun bench/div_char.sp --corner C` |
| drv_dc | bench/drv_dc.sp | DC levels of drv, the channel and term, and the static power | `python3 -m toril.spicerun bench/drv_dc.sp --corner C` |
| enc_rst | bench/enc_rst.sp | enc leaving a state that is not one-hot, and tx_rst forcing A | `python3 -m toril.spicerun bench/enc_rst.sp --corner C` |
| gmid | bench/gmid.py, bench/gmid.sp | gm/ID sweep of single fins | `python3 bench/gmid.py --corner C` |
| delay | bench/delay.py | inverter delay tables of the kit | `python3 bench/delay.py --corner C` |
| drv_channel | bench/drv_channel.py, bench/drv_channel.sp | the line driver into the channel, term and comparators (design review O2) | `python3 -m toril.spicerun bench/drv_channel.sp --corner C` |
| enc_window | bench/enc_window.py, bench/enc_window.sp | de and do windows around enc's closing edges (design review O5) | `python3 bench/enc_window.py --corner C` |
| tx_digital | bench/tx_digital_check.py, bench/tx_digital.sp, bench/tx_digital_fixture.sp, bench/tx_digital_prbs.py | txck, ser and enc on PRBS7 | `python3 bench/tx_digital_check.py --corner C` |
| tx_phase | bench/tx_phase.py | the bench-clock phase window of the transmitter | `python3 bench/tx_phase.py --corner C` |
| txck_char | bench/txck_char.sp | txck's delays, duty cycle and pair skew | `python3 -m toril.spicerun bench/txck_char.sp --corner C` |
| ser_char | bench/ser_char.sp | delays and latch windows of ser and enc | `python3 -m toril.spicerun bench/ser_char.sp --corner C` |
| term_cm | bench/term_cm.sp | the choice of the common-mode termination | `python3 -m toril.spicerun bench/term_cm.sp --corner C` |
| tdd_pulse | bench/tdd_pulse.sp | wta, tdd and sdly on comparator-like edges | `python3 -m toril.spicerun bench/tdd_pulse.sp --corner C` |
| rx_back | bench/rx_back_check.py, bench/rx_back.sp | the three dividers and des on an ideal recovered clock and PRBS7 | `python3 bench/rx_back_check.py --corner C` |
| des_keep | bench/des_keep.py | des's slow latches under mismatch | `python3 bench/des_keep.py --corner C` |
| crossings | bench/crossings.py | each block's shortest bench at the crossed corners | `python3 bench/crossings.py` |
| lane_xtalk | bench/lane_xtalk.py | the victim's comparator differences from three lane runs at one corner: among less quiet (the neighbours' crosstalk and supply ripple), quiet less alone (the victim's own channel change), and with --model the model's two parts on the same symbols (section 16.4) | `python3 bench/lane_xtalk.py --model build/run/alone/C build/run/quiet/C build/run/fext/C` |
| cost_table | bench/cost_table.py | the cost tables of section 14 from a sign-off run's folder | `python3 bench/cost_table.py build/signoff/toril` |

### 15.2 Figures of the sign-off's benches

The tables below give the figures that each of the sign-off's benches prints. Every bench also prints
bench_cpu_s, the CPU seconds of the bench process and of every child it has waited for (ngspice, Icarus, make and
the OpenROAD tools under it, user and system), and bench_wall_s, counted from the import of toril/cost.py in the
bench's first lines (section 14).

#### 15.2.1 lane

The lane bench first measures the blocks at the corner (section 15.2.8), runs the model on them and calibrates the
three comparators' seeded mismatch (MISMATCH_SEEDS) by offset_cal on the model of those comparators. It then runs
spice/tx.sp, rx.sp (its comparators the seeded copies, and every other receiver block a seeded copy of its own,
RX_MISMATCH), lane.sp, the channel model/channel.sp, each die's supply network model/supply.sp (section 16.2) and
the bench sources with the trim codes found, in ngspice with one thread (two operating-point pre-runs, then the
lane), and checks that the run reached its stop time. Last, it sets the model on the lane's own symbols against the
transistors. Under the sign-off the lane is the middle lane of three, its neighbours sending from the same die
(FEXT, section 16.4) on the bundle's channel model/channel_bundle_shielded.sp in place of model/channel.sp, and both
dies' sources take the corner's vdd. The figures it prints are these.

| figure | meaning | unit |
|---|---|---|
| bit_errors | wrong or missing bits of a 381-bit window (three PRBS7 periods) after word alignment | bits |
| bits_compared, bits_missing, bit_lag | bits compared and missing in that window, and the alignment found | bits |
| eye_height_mv, eye_phase_ps | the eye height of "TORIL lane architecture" at the comparator inputs (ra, rb, rc), and its phase | mV, ps |
| rclk_width_min_ps, rclk_width_max_ps, rclk_pulses | narrowest and widest rck pulse of the run, and the pulses counted | ps, count |
| energy_pj_per_bit, power_mw | the lane's own energy on both dies, each die's current in the lane's own grid branch (Vi_tx, Vi_rx) times its own vdd node, over whole 1.6 GHz cycles after start-up over the bits sent, and the same as power | pJ/bit, mW |
| sample_delay_min_ps, sample_delay_max_ps | the sampling edge (each edge of ck6g4r) after rdat settles (design review O1) | ps |
| q_delay_min_ps, q_delay_max_ps | q0..q7 changes after the falling edge of rck1g6 (they are taken at its rising edge) | ps |
| seed_X, code_X, flag_X, residual_X_mv | comparator X's seed, the code found at vcal, its flag and its residual offset (the model's, the worse of the two crossings at that code) | —, code, —, mV |
| model_eye_height_mv, eye_model_error_pct | the model's eye height on the lane's symbols, and its error against the transistors' | mV, % |
| crossing_model_error_ps, crossing_model_mean_ps, crossings_compared | rms and mean of model less transistor decision times (the later deciding comparator's output), and the decisions compared | ps, count |
| model_* | the model's hold, setup, divider, hold race, race, timing margin, largest residual and calibration time at the corner (section 15.2.2) | as there |
| sim_cpu_s, bits_simulated | ngspice's CPU time of the lane decks, and the bits simulated | s, bits |
| neighbours, neighbours_next, neighbours_quiet | with neighbours: their number (2), 1 where they send from the receive die (NEXT), and neighbours_quiet = 1 where they are held in reset (quiet, by hand; printed only there) | count, — |
| n1_held_errors, n2_held_errors | quiet only: the samples of the run where a neighbour's encoder is not in state A; any fails the run | samples |
| delta_ps, model_xtalk_mv | the neighbours' lag after the victim and the model's crosstalk on the victim's worst symbols for the bits they send (toril.model.aggressor_stimulus) | ps, mV |
| victim_symbol_errors, n1_symbol_errors, n2_symbol_errors, and _symbols | each lane's encoder states that differ from its bits walked from state A, and the symbols compared; any error fails the run | symbols |
| stand_in_stimulus, stand_in_channel, delta_by_hand | 1 where a run by hand took the bench's stand-in stimulus or channel, or a δ given by hand: never a signed figure | — |

By hand, `python3 bench/lane.py --corner tt [--vdd-tx V --vdd-rx V] [--behavioural all|enc,drv,...] [--out DIR]`
runs the lane outside the sign-off. `--behavioural` replaces the named cells by the stand-ins of model/behavioural/,
which served the loop's first closure only and never give a signed figure. `--probe v(NODE)` (repeatable) writes
further vectors to lane_probes.txt in the run folder as time and value pairs, for example des's latch nodes
v(xlane.xrx.xdes.xbb1x).

`--arrangement alone|fext|next` (or `--alone`, `--next`) chooses the lane alone on model/channel.sp or the middle lane
of three on the bundle's model/channel_bundle_shielded.sp (section 16.4). With neighbours, each neighbour is a whole
transmitter (spice/tx.sp) with its own bench clocks, data, reset and bias current, the victim's sources δ later,
sending the bits that toril.model.aggressor_stimulus finds worst for the victim's bits on the blocks the run
measured; its far end is terminated by a term cell. Its encoder outputs are saved, checked against its bits and
handed to the model for the agreement rows. `--delta-ps` sets δ by hand. Where the model gives no stimulus (with
`--no-model`) or the bundle's channel is missing, the bench takes a named stand-in, says NOT A SIGNED RUN on
stderr and prints stand_in_stimulus or stand_in_channel = 1; under the sign-off it refuses both and fails.

#### 15.2.2 model

The model bench measures the transistor blocks at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs
the statistical model on them (section 11). Every figure is the model's, never a measured rate. The figures it
prints are these.

| figure | meaning | unit |
|---|---|---|
| eye_height_mv | the eye height on the model's waves, every history on A, B and C | mV |
| hold_ps, hold_ui | the sampling edge less rdat settled (one crossing) less the latch's setup | ps, UI |
| setup_ps, setup_ui | the next rdat change less the sampling edge at the shortest interval at 1e-12, less the latch's hold | ps, UI |
| divider_ps, divider_ui | the rck low time at the shortest interval less the divider's low-time need | ps, UI |
| hold_race_ps, hold_race_ui, win_need_ps | the old winner's hold race (design review R14), the shortest interval at 1e-12 less win_need_ps, the shortest win at which tdd's hold still works (section 11.2) | ps, UI |
| timing_margin_alone_ps, timing_margin_alone_ui | the least of hold, setup, divider and hold race, the lane alone | ps, UI |
| shortest_decision_ps, shortest_interval_ps | the deterministic shortest decision interval, and the shortest interval at 1e-12 (less the transmitter's peak-to-peak symbol jitter and Q times the rms of two crossings) | ps |
| race_ps, race_ui, race_skew_ps, race_switched | the false winner (the second review's case 4), the away comparator's output time less the half comparator's with rising edges race_skew_ps late and the trips at the largest residual. race_switched = 0 means the away comparator never switched and the figure is a bound. It is reported and not in the margin. | ps, UI, ps, — |
| race_at_limit_ps, race_limit_offset_mv | the same at the residual offset's limit | ps, mV |
| eye_closed | 1 where a transition never decides at the run's residual offsets | — |
| raw_offset_sigma_mv, raw_offset_cal_sigma_mv | the model's own mismatch run (seeds 1 to N), raw offset at the full crossing and at vcal, code 0 | mV |
| residual_offset_max_mv | the worse of the two crossings at the code that offset_cal found at vcal | mV |
| residual_full_max_mv, residual_half_max_mv | the residual at each crossing alone | mV |
| residual_offset_max_100_mv | the residual over seeds 1 to 100 only (the offset bench's samples) | mV |
| cal_code_max | the largest code offset_cal found | code |
| timing_margin_r_limit_ps, timing_margin_r_limit_ui, r_limit_offset_mv | the margin with the trips at the residual's limit in every sign pattern (the review's alternative bound, reported and not the margin's row), and that limit | ps, UI, mV |
| cal_time_us, cal_cycles, cal_flagged | offset_cal on 24 comparators at once, the slowest group | µs, cycles, count |
| isi_span_ui, latency_ps, q_used, rj_ps, samples | the model's settings, its latency from symbol to receiver, and the comparators of its mismatch run | UI, ps, —, ps, count |
| blocks_source, blocks_spice_cpu_s, model_cpu_s, python_cpu_s | 1 when the blocks were measured in this run, the blocks' ngspice CPU time, the model's and the Python process's | —, s |
| supply_path_modelled | 0: the figures with neighbours take crosstalk through the channel only (section 16.3) | — |
| xtalk_fext_cab_mv, xtalk_fext_cbc_mv, xtalk_fext_cca_mv, xtalk_fext_mv, xtalk_fext_delta_ps | crosstalk on each comparator's difference input and the largest, both neighbours summed at the worst phase and bits, FEXT, shielded layout, and the neighbours' lag that puts it at the victim's sampling phase (section 16.3) | mV, ps |
| xtalk_fext_dense_*, xtalk_next_* | the same, FEXT in the dense layout and NEXT in the shielded layout | mV, ps |
| eye_height_fext_mv, eye_height_fext_own_mv, eye_height_fext_dense_mv, eye_height_next_mv | the eye height with the neighbours' crosstalk bound on every difference, and the victim's own eye on the bundle's network | mV |
| timing_margin_ps, timing_margin_ui | the least of hold, setup, divider and hold race with FEXT neighbours in the shielded layout (the specification's timing row among lanes) | ps, UI |
| setup_fext_ps, divider_fext_ps, hold_race_fext_ps, shortest_interval_fext_ps, eye_closed_fext | its sides and shortest interval at 1e-12 | ps, — |
| timing_margin_next_ps, timing_margin_next_ui, setup_next_ps, shortest_interval_next_ps, eye_closed_next | the same with NEXT neighbours | ps, UI, — |
| timing_margin_fext_dense_ps, timing_margin_fext_dense_ui | the same with FEXT neighbours in the dense layout | ps, UI |
| false_winner_race_ps, false_winner_switched, false_winner_margin_ps | the false-winner race with 8 mV and the FEXT crosstalk on every comparator, rising wires 8 ps late; the transitions where the away comparator switched; the race less Q times the rms of two crossings (at least 0: no false winner at 1e-12) | ps, count, ps |
| xtalk_code_shielded_mv, xtalk_nrz_shielded_mv, xtalk_code_dense_mv, xtalk_nrz_dense_mv | one neighbour's crosstalk on the worst difference, sending the code and as three single-ended NRZ lines of the same current swing (section 16.6) | mV |

By hand, `python3 bench/model.py --corner tt [--out DIR] [--plots] [--xtalk-plot] [--blocks blocks.json]` runs the
same.
`--blocks` reads blocks measured before, for development only and never under the sign-off.

#### 15.2.3 offset

The offset bench runs one comparator on its own bias_rx (20 µA into iin), its output loaded by the wta's gates,
for each of 100 samples (section 7). The figures it prints are these.

| figure | meaning | unit |
|---|---|---|
| samples, seed_first, seed_last, mismatch_sigma_2fin_mv | the samples, their seeds and the mismatch's sigma at two fins | count, —, mV |
| cm_full_crossing_v, cm_half_crossing_v, vcal_v | the two crossing levels and vcal | V |
| raw_offset_mv, raw_offset_mean_mv, raw_offset_sigma_mv | the worst raw offset at either crossing, and the mean and sigma at the full crossing | mV |
| residual_offset_mv, residual_full_mv, residual_half_mv | the worst residual at the code found, at both crossings and at each | mV |
| trim_range_mv, trim_range_sigma | the smaller end of the trim range over all samples, and that over the raw sigma (the design aims at 4 or more) | mV, — |
| trim_lsb_mean_mv, dac_step_error_mv, dac_step_max_mv | the mean LSB, and the largest error and size of the step into the code found | mV |
| cal_flagged, cal_code_max | comparators that ran to the end of the range, and the largest code found | count, code |
| cal_searches_rerun, transients_rerun, servo_points_rerun | searches run again in full slots, transients run again with a smaller step, and operating points run again from the servo state's nodeset | count |
| cal_far_tx_off_code_diff, cal_far_tx_off_reads_differ | the largest code difference with the far transmitter's pads at 0 V, and the reads that differed | code, count |
| drift_temp_c, residual_drift_mv | the other end of 0-105 °C, and the worst residual there at the code found | °C, mV |
| sim_cpu_s | the ngspice runs' CPU time | s |
| beyond_range_forced | samples forced beyond the range by hand (0 in the sign-off) | count |
| vdd_tx_v, vdd_rx_v | the dies' supplies, printed only when given by hand | V |

#### 15.2.4 rx_timing

The receive timing bench holds 30 copies of bias_rx, wta, tdd, sdly and the first divider in one deck, each wta driven
by stand-ins of cmp's output stage (section 6.1). Over every pulse of every copy it prints the figures below. It exits
1 when ngspice fails or a wave is missing, and an error in the circuit is counted, never raised.

| figure | meaning | unit |
|---|---|---|
| rck_width_min_ps, rck_width_max_ps | narrowest and widest rck pulse at vdd/2 | ps |
| rck_width_mean_ps, rck_width_sigma_ps | the mean, and the sigma over the copies of each copy's mean width | ps |
| rck_width_lo4_ps, rck_width_hi4_ps | mean less and plus 4 sigma | ps |
| rck_peak_min_frac | the lowest peak of an rck pulse, over vdd | — |
| hold_min_ps, hold_max_ps | the old winner wX falling to its hold copy wwX falling (vdd/2), shortest and longest | ps |
| hold_cover_min_ps | wwX falling after the new winner wY rises, the time that the direction term wY·WWx has both inputs high | ps |
| win_need_max_ps, win_need_charge_max_ps, win_need_stale_max_ps | the shortest decision interval of a win at which the hold still works, worst copy, and its two parts (section 11.2) | ps |
| hold_errors | copies where an edge of the hold chain is missing | count |
| sample_after_rdat_min_ps, sample_after_rdat_max_ps | the divider's q edge after rdat's change of the same transition | ps |
| rck_errors | transitions without exactly one rck pulse, or with a pulse longer than a UI | count |
| rdat_errors | rdat against the transition's direction 0.9 UI after the rck rise | count |
| div_errors | q not toggling exactly once between one pulse's rckd rise and the next, or a pulse without its rckd rise | count |
| div_latency_max_ps | rck's rise to the divider's toggle on that pulse's rckd rise, the longest | ps |
| samples, transitions | copies and transitions in the deck | count |

#### 15.2.5 logic

The logic bench builds and runs every bench/logic/test_*.py module on Icarus through cocotb_tools.runner, each
with the HDL files and toplevel that it names (module constants HDL and TOPLEVEL), and each cocotb test is one
case. Every module of rtl/ is linted with `verilator --lint-only -Wall` (with the packages and its submodules) as
one case more. It exits non-zero only where a tool is missing or a build or run does not complete, so a failing
case is counted and printed. The system module leaves a training trace, drawn as training_trace.png in the run
folder (`--plot` copies it to doc/plots/). The figures it prints are these.

| figure | meaning | unit |
|---|---|---|
| case NAME: pass or FAIL (a text line) | each case's result | — |
| cases | cases run | count |
| failures | cases failed, each also named on a `failed: NAME` line | count |
| run_time_s | the bench's wall time | s |

#### 15.2.6 flow

The flow bench runs flow/run.sh in the run folder ($SIGNOFF_DIR, else build/run/flow), which hardens the lane once
(flow/lane/config.mk) and then the top with eight of it (flow/config.mk). It then times the routed logic with
flow/final_timing.tcl on both corners' libraries as the platform lists them (slow WC_NLDM_LIB_FILES, fast
BC_NLDM_LIB_FILES), as section 10.9 describes. It exits 1 when a step fails or a report or figure is missing or
unparsed. `--plot PNG` draws the routed GDS (flow/layout_plot.py, run by $PYTHON_EXE, which has klayout) with the
command in its title, and `--no-run` reads an existing run folder. The figures it prints after routing are these.

| figure | meaning | unit |
|---|---|---|
| setup_slack_ps | worst setup or recovery slack over both corners | ps |
| hold_slack_ps | worst hold or removal slack over both corners | ps |
| drc_errors | the detailed router's count after its last iteration (5_2_route.log) in the lane and the top, each checked against its final report (5_route_drc.rpt) | count |
| setup_slack_slow_ps, setup_slack_fast_ps, hold_slack_slow_ps, hold_slack_fast_ps | each corner's slacks | ps |
| synth_cells, synth_flops, cells, flops, cell_area_um2 | cells and flops after synthesis and after routing, and the routed cell area | count, µm² |
| step_PASS_STEP_s, step_PASS_STEP_cpu_s | wall and CPU time of each ORFS step of the lane and top passes (the step logs) | s |
| cpu_lane_min, cpu_top_min, cpu_min, wall_min | CPU time of each pass and of both, and the wall time of the whole flow | min |

#### 15.2.7 flow_synth

The flow's synthesis bench runs the stock ORFS synthesis (`make synth`) of toril_logic flat on the asap7 platform
(flow/synth/config.mk, with the RTL, flow/toril.sdc and the slow library of the layout's passes) in the run folder
($SIGNOFF_DIR, else build/run/flow_synth). It times the synthesised netlist (1_2_yosys.v) with
flow/synth_timing.tcl, which reads flow/toril.sdc with its derate, keeps the clocks ideal (there is no tree yet)
and uses both corners' libraries as the platform lists them. Recovery is left out, because the reset nets are not
buffered until placement. The bench takes minutes, so a slip in the SDC is seen before the layout, and the routed
figures are the flow bench's. It exits 1 when a step fails or a figure is missing or unparsed. The figures it
prints before placement are these.

| figure | meaning | unit |
|---|---|---|
| setup_slack_ps | worst setup slack over both corners | ps |
| setup_slack_slow_ps, setup_slack_fast_ps | each corner's, for information | ps |
| cells, flops | cells and flops of the netlist, for information | count |
| synth_wall_s | the synthesis's wall time | s |

#### 15.2.8 blocks

The statistical model takes its block figures from transistor decks run at the corner of the sign-off's header.
`measure(folder, header, cells, corner)` in bench/blocks.py runs each deck in its own sub-folder of the run folder,
one after another, on the transistor cells of the netlist (the sign-off's $SIGNOFF_NETLIST, or spice/CELL.sp when
run by hand), and returns the blocks dict in SI units. bench/model.py and bench/lane.py call it in every run. By
hand, `python3 bench/blocks.py --corner tt [--out build/run/blocks-tt] [--parts cmp,drv,rx]` writes blocks.json in
the run folder and prints one line a figure, a list as its count and range, and cpu_s.total last. Part cmp needs
part drv, because the comparator's walk takes the driver's pad waves. Each deck's CPU seconds are written to
blocks.json under cpu_s with the deck's name, and the divider's runs div_low_1, div_low_2 and so on are summed
under div_low. The decks are listed below in the order they run.

| deck | part | file | what it runs | figures (blocks.json) |
|---|---|---|---|---|
| cmp_trip_nominal, cmp_trip, cmp_trip_pos, cmp_trip_neg | cmp | bench/blocks_cmp.py | One comparator on its own bias_rx as a servo operating point (inp − inn = 10 (vdd/2 − out)). At codes 0, +63 and −63 the trip is taken at vcal (the calibration's level) and at both crossing levels, with +5 mV of delvtrand on each device in turn, and every device's drain current is read. The trim decoder's devices are not run and count 0, because their threshold moves only a logic level at a rail (doc/notes/191). | cmp.trip, trip_half, trip_cal, v_cal, trip_at, sens_at, sensitivity, devices |
| cmp_transfer | cmp | bench/blocks_cmp.py | The trip at the full crossing and the trim paths' currents at every code, each code a circuit of its own. Its nodeset is put together from the three ends' operating points and the decoder's switch-level logic, so no point needs gmin stepping (doc/notes/190). | cmp.transfer, trip_code0_transfer_run, switched, on |
| cmp_start | cmp | bench/blocks_cmp.py | The start states of the delay cases, and four comparators for the input capacitance (AC at 3.2 GHz), on one operating point, with KLU first and then Sparse (doc/notes/193). | cmp.c_in, c_in_pins |
| cmp_cases_8mV, cmp_cases_4mV, cmp_cases_2mV | cmp | bench/blocks_cmp.py | 12 comparators, each on its own bias_rx, from their start states' operating points. Their inputs are driven by linear ramps (8 and 30 ps) from the crossing levels in the away kind (the comparator that is not deciding), and their outputs are loaded by the wta's gates. There is one run an overdrive, each stopped once its outputs have settled near their new rail (doc/notes/192). | cmp.cases (kind away) |
| drv_ac | drv | bench/blocks_drv.py | drv in state A into the channel and term (Norton currents, pad levels), and two more drivers whose pads are held at those levels by VCVS (output admittance, AC from 0.1 to 20 GHz), all three on one operating point. | drv.i_high, i_low, i_low_b, i_low_c, v_pad_high, v_pad_low, c_out (at 6.4 GHz), c_out_high, c_out_low, y_out |
| drv | drv | bench/blocks_drv.py | txck, ser, enc, drv and bias_tx on the lane's bench clocks with 40 bits of PRBS7, the pads held at their common level. | drv.t, rise, fall, delay, delay_rise, delay_fall, delay_spread, levels_held, v_pad_held, symbols, and tx.duty_error, symbol_jitter_pp, duty_error_enc, symbol_jitter_pp_enc, symbols |
| cmp_walk_op, cmp_walk | cmp | bench/blocks_cmp.py | Three comparators on one bias_rx with the wta, tdd and sdly as rx.sp wires them. ra, rb and rc carry the model's own pad waves (from drv, term and c_in above) over a 32-bit de Bruijn walk, giving the full and half cases. The operating point is solved first under the default tolerances (KLU, then Sparse, then rshunt 1e8) with tdd's rckk held at vdd. | cmp.cases (kinds full and half, source walk) |
| rx_back | rx | bench/blocks_rx_back.py | wta, tdd, sdly, three dividers and des as rx.sp wires them, on comparator-like edges (14 transitions). tdd's hold chain on the same waves gives the shortest win at which the old winner's hold still works (hold_needs). | rx.wta_set, rck_delay, rck_width, rdat_settle, sample_after_rck, sample_after_rdat (each with its min or max), win_need, win_need_charge, win_need_stale, hold_max, hold_min, hold_charge_max |
| div_low | rx | bench/blocks_rx_back.py | The first divider behind sdly on rck pulses of one width a copy. The need is found by bisection over the widths (6 to 16 ps, and the nominal 21 ps), one run a step. | rx.div_low_need, div_cases |
| des_op, des_win | rx | bench/blocks_des.py | des's 1:2 latches on their divider, first its operating point, then one run that bisects the window's setup and hold edges on a 0.5 ps grid. Each probe is two ck6g4r periods at one data offset x (all four kinds of trial), and the run pauses after each step to read the latches and place the next moves (doc/notes/195). | rx.des_setup, des_hold, des_step |

The termination's values (term.r, rt, ct) are read from spice/term.sp's netlist at the corner (bench/blocks_drv.py,
with no simulation). The crossing levels (levels.rs, vh, vl, full, half) come from the driver's loop settings at
the corner's vdd and rfac (bench/blocks_common.py).

### 15.3 The blocks' benches

The decks below are run by hand with `python3 -m toril.spicerun bench/NAME.sp --corner C` (run folder
build/run/NAME-C) unless a script is named. Their figures are the schematic's (transistors), and the figures that
they gave are in sections 3 and 6.

#### 15.3.1 bias_rx.sp

bias_rx runs on 20 µA from vdd into iin. vcal's DC load is three comparators' cal switches, which are gates only. A
cal step moves about 0.5 fC (6 inputs × 1.2 fF × 75 mV), about 5 mV for about 1.5 ns. The deck prints the figures
below.

| figure | meaning | unit |
|---|---|---|
| dbias_v, vcal_v, cbias_v | the three bias levels | V |
| dbias_ref_v | an ideal 20 µA into a separate 8-stack of nmos_lvt 16 fins, the definition of dbias | V |
| dbias_err_mv | dbias less dbias_ref | mV |
| dbias_ua | current of a copy of tdd's D mirror on dbias (an 8-stack of 128 fins, 8 times the input diode's) with its drain at vdd/2 | µA |
| cbias_ua_cell | current of one DAC base cell replica at cbias (a 4-stack of pmos_slvt 1 fin into 0.28 V, the comparator's load level) | µA |
| vcal_rth_kohm | vcal's source resistance, from a 1 µA test sink (a second operating point) | kΩ |
| vcal_hold_ff | vcal's hold-up capacitor (100 fF) | fF |
| bias_rx_power_mw, bias_rx_iin_ua | the cell's power, and its input current | mW, µA |

#### 15.3.2 cmp_delay.sp

Each case is one comparator (code 0, cal 0, biased by bias_rx with 20 µA) driven from two ideal PWL wires through
25 Ω each (the 50 Ω star seen from a pad, the line in parallel with the termination). Its output is loaded by two
2-fin rvt inverter inputs (the wta's gates). Edges are 20 ps linear ramps at 150 ps and 228.125 ps (one UI later).

Every case is counted from the comparator's own trip point, as the lane's calibration leaves it (doc/notes/092).
Four servo comparators (xtr*) find the trip T = inp − inn at a common mode of 0.15, 0.1875, 0.225 and 0.30 V in the
operating point, with out held at vdd/2 by a loop through a 1 MΩ × 1 nF hold that stays frozen over the 470 ps
transient. Each case's inp wire carries its common mode's T on top of its levels (the half cases' V_L is their
common mode), so every start level, overdrive and crossing is counted from the trip. The delay is the time that out
crosses vdd/2 less the time that inp − inn crosses T at the comparator's pins (the last crossing of each). A case is
bad (cmp_bad_case_CASE) when out does not end on the other side of vdd/2 from where it was at 225 ps.

The 28 cases are named by the letters below.

| letter | meaning |
|---|---|
| f (first letter) | full swing, from −150 mV settled to +OD, one wire rising and the other falling, crossing at a common mode of 0.15, 0.225 or 0.30 V |
| h | half, from the state of two low wires held 8 mV on the wrong side as a residual offset, to +OD. One wire rises from V_L = 0.15, 0.1875 or 0.225 V, which is also its crossing common mode, and V_L + 150 mV stays within the full sets' 0.075 to 0.375 V. |
| u | full swing one UI after the opposite decision |
| r, f (second letter) | out rising, falling |
| 75, 150 | final overdrive in mV |

The deck prints the figures below.

| figure | meaning | unit |
|---|---|---|
| cmp_trip_mv_cm150, _cm1875, _cm225, _cm300 | the trips at code 0 | mV |
| cmp_delay_ps, cmp_delay_min_ps | worst and best case | ps |
| cmp_delay_spread_ps | worst less best over all 28 cases | ps |
| cmp_d_ps_CASE | each case's delay | ps |
| cmp_bad_cases | bad cases | count |
| cmp_power_mw | one comparator toggling every UI at full swing, code 0, mean over 4 UI | mW |
| cmp3_power_mw | 3 × cmp_power_mw (the DAC's share at code ±63 is printed by bench/cmp_trim.sp) | mW |

#### 15.3.3 cmp_trim.sp

One comparator, biased by bias_rx (20 µA), has its inputs at a common mode of 0.225 V (the crossing common mode).
The trip point vos(code), the inp − inn at which out crosses vdd/2, is found for every code from −63 to +63 by a DC
sweep of inp − inn in 0.05 mV steps over ±4 mV around the previous code's trip plus 1.1 mV. The first code takes a
1 mV sweep over ±90 mV first. A code is +N at sgn = 0 and −N at sgn = 1, with N = trim5..trim0.

For the cal check a planted offset (delvtrand = +20 mV on N1, the pair's device on the inp side) gives vos0
through the pads. cal is then 1 with the pads held at +150 mV and again at −150 mV, and the code is stepped from 6
below to 6 above the expected flip. out must flip at the first code whose trip point is above 0 (cal_expect_code,
from vos0 of the planted device and the code steps measured above). The planted device's trip point is also found
at a common mode of 0.15 and 0.30 V. The deck prints the figures below.

| figure | meaning | unit |
|---|---|---|
| trim_lsb_mv | least-squares slope over all codes | mV |
| trim_pos_mv, trim_neg_mv | vos(+63) − vos(0) and vos(−63) − vos(0) | mV |
| trim_dnl_max_lsb | worst \|step − lsb\| / lsb between neighbouring codes, the thermometer carries included | LSB |
| trim_inl_max_lsb | worst distance from the fitted line | LSB |
| cal_expect_code, cal_flip_code_pos, cal_flip_code_neg | the expected flip, and the first codes with out low at +150 and −150 mV | code |
| cmp_static_power_code0_mw, cmp_static_power_code63_mw | the comparator's supply power at inp = inn, codes 0 and +63 (DAC full on) | mW |
| cal_cm_shift_mv | worst move of the planted device's trip from a common mode of 0.225 V to 0.15 or 0.30 V | mV |

#### 15.3.4 des_latch.sp

Setup and hold are taken at the ck6g4r pin, at its rising and at its falling edge. ck6g4r is a divider's q (the
real driver, loaded like the first divider with the next divider's ck pin of 15 fins), and the divider is clocked as
in the receiver. An ideal rck of one-shot pulses every UI (18 ps at vdd/2, 5 ps ramps, first rise at 50 ps) passes
through sdly (spice/sdly.sp), so the divider's ck is rckd, low for the pulse and rising at the fall of rck. The reset
is released at 10 ps, about 70 ps before the first rckd rise, because a release closer to the edge may lose it
(doc/notes/055). ck6g4r rises one sdly and one divider delay after the first rck fall and falls one UI later.
ck3g2r, ck1g6r and des's rst are 0. The first run measures the two ck6g4r edges (vdd/2) used below, the first rise
and then the first fall after it. Eight des copies, one a case, each run on its own divider and sdly. rdat (6 ps
ramp) of each moves at a time set by its parameter, as below.

| cases | rdat | pass |
|---|---|---|
| setup 1 to 4 | old to new at the edge less s | the latch holds new 30 ps after the edge |
| hold 5 to 8 | new to old at the edge plus h | the latch holds new 30 ps after the edge |

At the rising edge the latch is a1 (open on ck low), and at the falling edge b1 (open on ck high), with new = 1 or
0. Each s or h is found by bisection (7 runs, a 70 ps range, 0.55 ps resolution), and the figure is the smallest s
or h that passes. des_setup_ps and des_hold_ps are the worst of the four cases, and des_window_ps is their sum. A
positive setup means that the data must settle that long before the ck6g4r edge, and a positive hold that long
after it. A negative figure means that the data may change that long before the edge.

#### 15.3.5 div_char.sp

Each case is an ideal pulse source (6 ps ramps) into a two-inverter shaper (real edges, like sdly's output), the
divider under test, and a load on q equal to the next divider's ck pin and des's clock buffer (a 10 + 10 fin
inverter). Widths are measured at the divider's ck pin at vdd/2 (duty × period over the count window), not at the
source. A case passes when q toggles on every rising ck edge of the window (q edges equal ck rises within one), q
swings beyond 10 % and 90 % of vdd, and both clock-to-q delays stay within 2 ps of the nominal case's, because an
early or a late edge both mean that the divider runs on half-charged dynamic nodes. The cases come in groups of 24
(doc/notes/086). Group p has high pulses (low about 60 ps), group l low times with a 20 ps high, and group h low
times with a 35 ps high. div_min_pulse_ps, div_min_low_ps and div_min_low_h35_ps are the narrowest measured widths
from which every wider case passes. The lane's cases (rckd low 15 and 22 ps at a UI of 56 and 78.125 ps) must all
pass (div_lane_cases_failed = 0). The nominal case, a square clock of one UI, gives div_clk_q_*_ps and the power of
the divider alone.

#### 15.3.6 drv_dc.sp

The deck prints V_H, V_L, V_H − V_L and the common mode at the receiver pads in each state (A, B or C high), the
headroom of the source (vdd less the high transmitter pad) and of the sinks (the low transmitter pad), the tails'
own |Vds|, the source and sink currents, and the static supply power of drv, bias_tx and the 25 µA bench current.

#### 15.3.7 enc_rst.sp

Three encs start in S_B = 110, 000 and 111 (.ic on latch B's storage nodes, with ck6g4 high so that latch B
holds), with rst low and de = do = 1. At the first ck6g4 fall the symbol must be A. rst is then high from 500 to
900 ps while de and do keep toggling, and the symbol must be A after one ck6g4 edge and stay A. The deck prints the
figures below.

| figure | meaning | expected |
|---|---|---|
| start_nonhot | encs not one-hot at 60 ps, which shows that the .ic took | 3 |
| nonhot_ok | encs showing A (sa high, sb and sc low) 40 ps after the first fall | 3 |
| rst_ok | 1 when all three show A at every sample 100 to 400 ps after rst rises (5 samples, one each 78 ps) | 1 |

#### 15.3.8 gmid.sp and delay.py

`python3 bench/gmid.py [--corner tt]` writes doc/tables/gmid_CORNER.md (a generated file, whose first line says
so) from the sweep bench/gmid.sp, which takes single fins of nmos and pmos in rvt, lvt and slvt at |Vds| = vdd/2.
At each gm/ID the table gives |Vgs| (V), the current a fin (µA) and fT = gm / (2π Cgg) (GHz).

`python3 bench/delay.py [--corner tt]` writes build/run/delay-CORNER/deck.sp (the sweep deck, made by the script)
and doc/tables/delay_CORNER.md (a generated file, whose first line says so). Each case is a chain of the input, a
shaping inverter, the inverter under test (n fins each side) and F copies of itself, with every net carrying the
0.15 fF wire load times wscale and cfac. The input is a 10 ps ramp, and delays are taken at vdd/2.

#### 15.3.9 drv_channel.sp

The deck is written by `python3 bench/drv_channel.py` (design review O2). It holds drv (current steering +2 / −1 /
−1 mA), the channel and term, with three comparators (A−B, B−C and C−A, cal = 0, trim = 0) from spice/cmp.sp biased
by spice/bias_rx.sp. It drives drv with ideal one-hot states (PWL, 10 ps edges from 0 to 100 %, the rising and the
falling wire crossing mid-rail together) at 12.8 GBd through the state walk of BITS (1 clockwise, A to B to C to A,
and 0 counter-clockwise), after WARM symbols in state A. It prints the figures below.

| figure | meaning | unit |
|---|---|---|
| pad_current_sum_max_ua | largest \|ia + ib + ic\| at the transmitter pads after the first edge, the current leaving the bundle | µA |
| cm_dip_mv | largest \|v(rs) − v(rs) at t = 0\| after the first edge, mostly the step from the idle level to the level in data, which the loop settles in about 2 ns (cm_ripple_pp_mv) | mV |
| cm_ripple_pp_mv | peak-to-peak of v(rs) over the last 2 ns, the ripple of each edge in steady data | mV |
| cm_tx_dip_mv | the same as cm_dip_mv for the transmitter pads' average | mV |
| v_diff_min_mv | a simple eye, the smallest of the high wire less each low wire at the receiver pads, at the one sampling phase over the run that maximises it | mV |
| eye_phase_ps | that phase after the input edge | ps |
| rise_fall_skew_ps | worst \|t(rising decider) − t(falling decider)\| of the two deciding comparators (A to B, cab falling against cbc rising), over the transitions where both switch within 1 UI of the driver's current edge, and 999 (a failure) when no transition counts | ps |
| skew_pair_after_other_min_ps, _max_ps | t(comparator of the two switching wires) less t(comparator of the rising wire against the steady low one), signed. Above 0 the rising wire is seen first, so there is no instant with all wires low and the hazard of review O2 (C wins) is avoided. | ps |
| skew_counted, skew_missed | transitions counted, and those where one decider did not switch in its window | count |
| decide_delay_max_ps | latest decision (the later decider) after the input edge | ps |
| drv_delay_min_ps, drv_delay_max_ps | input edge (mid-rail) to the new high wire's pad current crossing +0.5 mA | ps |
| p_tx_uw, e_tx_pj_bit | mean transmitter supply power (drv, bias_tx and its 25 µA bench current) over whole UIs, and its energy a bit | µW, pJ |

#### 15.3.10 tdd_cw_ccw.sp and tdd_cw_ccw_check.py

`python3 bench/tdd_cw_ccw_check.py` runs bench/tdd_cw_ccw.sp at tt through toril.spicerun (design review O4), in the copy of
the project that holds the script (paths relative to it), in build/run/tdd_cw_ccw-tt/ of that copy. The stimulus is
one-hot winners wa, wb and wc (CMOS, 10 ps ramps, the old winner falling 3 ps before the new one rises, as the
wta's short gap), at a UI of 78.125 ps, starting at A, in the two phases below. Bias is an ideal 20 µA into
bias_rx's input diode (an 8-stack of nmos_lvt 16 fins), and rdat is loaded by a 2-fin lvt inverter and rck by
sdly's input stand-in (pmos 2 and nmos 2 fins slvt).

| phase | transitions | states | expected |
|---|---|---|---|
| cw | 1 to 6 | A, B, C, A, B, C, A | every step clockwise, six cw pulses, rdat = 1 |
| ccw | 7 to 12 | A, C, B, A, C, B, A | every step counter-clockwise, six ccw pulses, rdat = 0 |

The deck prints the figures below.

| figure | meaning | expected |
|---|---|---|
| cw_pulses | cw pulses in the cw phase | 6 |
| ccw_pulses | ccw pulses in the ccw phase | 6 |
| cw_in_ccw_phase, ccw_in_cw_phase | pulses on the wrong output | 0 |
| rck_pulses | rck pulses | 12 |
| rdat_errors | rdat at the end of each UI against the direction of its transition | 0 |
| cw_ccw_errors | the sum of every wrong or missing count and rdat error | 0 |

The script prints `tdd_cw_ccw ok` and exits 0 when cw_ccw_errors is 0 and the counts are as expected. It prints `cw and ccw
swapped` and exits 1 when the pulses of each phase came on the other output, and otherwise prints what it saw and
exits 1. A run that fails, or a missing figure, is a failure too (exit 1). The sign-off's fault swap_cw_ccw runs it.

#### 15.3.11 enc_window.sp and enc_window.py

`python3 bench/enc_window.py [--corner tt] [--wscale 2]` runs bench/enc_window.sp through toril.spicerun.run_deck
(run folder build/run/enc_window-CORNER, tagged -wscaleW when `--wscale` multiplies the wire loads of every local
net by W, by hand). The deck alone (`python3 -m toril.spicerun bench/enc_window.sp`) writes the waveforms only. de
and do must be stable around the ck6g4 falls that close enc's bit flop, as seen at enc's inputs with txck's clocks,
over the PRBS7 run (design review O5). The deck also saves ser's 8:4 outputs and 4:2 clocks for the inner latch
windows, and enc's flopped bits (de1, do1), next-state inputs (nx*), storage nodes (x*) and state bits (q*) for the
state loop's slack. The script prints the worst over the run after tx_rst falls, in ps, with crossings at vdd/2 and
the clocks as txck buffers them at enc's inputs.

| figure | meaning |
|---|---|
| de_setup_ps, de_hold_ps | last de change before, and first after, each ck6g4 fall (enc's bit flop takes it) |
| do_setup_ps, do_hold_ps | the same for do |
| enc_out_skew_ps | spread of the symbol edges on sa, sb and sc against the ideal 78.125 ps grid of the ck6g4i source (duty-cycle effect and pattern-dependent delay) |
| enc_out_dcd_ps | mean edge offset after the ck6g4 falls less that after the rises (the duty-cycle part) |
| ser_e_setup_ps, ser_e_hold_ps | inside ser, e0 and o0 around the ck3g2 rises, and e1 and o1 around the falls that close the 4:2 latches (their windows, not the latches' own needs) |
| ser_d_setup_ps, ser_d_hold_ps | d0..d7 around the ck1g6 fall (d0, d1) and rise (d2..d7) that take a word |
| enc_loop_slack_ps | enc's state loop, the worse of latch L's inputs (nxl*) before the ck6g4 fall that closes it and latch B's (nxb*) before the rise |
| enc_a_slack_ps | the same for latch A's inputs (nxa*) before the fall |
| enc_sel_setup_ps, enc_sel_hold_ps | the output mux against the latch outputs, the last change of S_A (S_B) before the ck6g4 fall (rise) that selects it, and the first change after the rise (fall) that deselects it |
| tx_bit_errors, tx_bits_compared, d0_at_fall, latency_ps, clk_to_out_ps, power_mw | from the same run, as bench/tx_digital_check.py prints them |

It exits 1 when the run fails, a figure can't be computed, a bit is wrong or a de or do window is under 30 ps.

#### 15.3.12 rx_back.sp and rx_back_check.py

`python3 bench/rx_back_check.py [--corner tt]` runs the deck, prints the figures and exits 1 on any bit error (the
deck alone, `python3 -m toril.spicerun bench/rx_back.sp`). `--pwl` prints the rdat PWL lines that the deck carries.
rck is ideal one-shot pulses every UI of 78.125 ps, 18 ps wide at vdd/2 (13 ps flat, 5 ps ramps), with the first
rise at 50 ps, against tdd's 15.3 to 21.7 ps over the corners. rckd comes from sdly itself (spice/sdly.sp), so it
is rck inverted and late, low for about the pulse width, with sdly's real edges and drive, and the first divider
toggles on its rise (the fall of rck). rdat is PRBS7 (x^7 + x^6 + 1, seed 1111111), bit k from 10 ps after rise k,
208 bits. rst (rx_rst) is high until 400 ps, with the clock already running. The wiring is rx.sp's (section 3.14),
with the qb outputs unused, 1 fF on each q and 2 fF on rck1g6. The deck writes rck1g6 and q0..q7 (wrdata, in
rx_back.txt of build/run/rx_back-CORNER). q0..q7 are read at every rising edge of rck1g6 after the reset and the
pipeline have cleared, q0 first, and the word alignment is the PRBS7 offset with the fewest errors, because the
dividers start in an arbitrary phase. The script prints the figures below.

| figure | meaning | unit |
|---|---|---|
| rx_back_bits, rx_back_bit_errors | bits compared, bit errors | bits |
| rx_back_word_offset | the word alignment found | bits |
| rx_back_q_delay_min_ps, rx_back_q_delay_max_ps | every q transition from the falling edge of rck1g6 before it, both at vdd/2 | ps |
| rx_back_q_changes_at_release | q transitions within 100 ps of the reset release, when the output NORs open (not judged) | count |
| rx_back_q_changes_off_fall | any other q transition not within 150 ps after a falling edge (must be 0) | count |
| rckd_low_ps, rck_fall_to_rckd_rise_ps | sdly's output at the first divider's pin | ps |
| power_mw | the three dividers and des on their own supply over 16 word periods (16 × 625 ps) from 3.4 ns, sdly not included | mW |

#### 15.3.13 ser_char.sp

The deck holds the serialiser's latch and muxes (ser_lat, ser_mux and ser_muxo from spice/ser.sp) and enc's data
path (enc_next's AOI22 into enc_lat from spice/enc.sp) on ideal clocks. en rises at 50 ps and falls (the latch
closes) at tc = 250 ps with 10 ps edges, and enb is its exact complement. It prints the figures below in ps at the
vdd/2 points.

| figure | meaning |
|---|---|
| lat_dq, enc_dq | d to q with the latch transparent (ser_lat, and enc's de through the AOI22 to enc_lat) |
| lat_ckq, enc_ckq | en rise to q, with the data set 60 ps before the latch opens onto it |
| mux_sq, muxo_sq_r, muxo_sq_f | select edge to y (ser_mux into a 4:2 latch input, ser_muxo into an enc input stand-in) |
| ser_setup_need, enc_setup_need, ser_hold_need, enc_hold_need | the smallest data-change distance before (setup) or after (hold) the closing edge at which the latch still holds the right value 100 ps later, rising and falling data both (bisection, 8 steps, 0.3 ps). enc's cases take both data paths into a latch bit (d direct, and through the db inverter). A negative figure means that the data may change that long before (hold) or after (setup) the edge. |

#### 15.3.14 tdd_pulse.sp

The deck runs the wta, tdd and sdly at 12.8 GBd (a UI of 78.125 ps) on three CMOS comparator outputs (cab = A above
B, cbc = B above C, cca = C above A) with 10 ps ramps. The two deciding comparators are 5 ps apart (either one late,
either polarity), and the comparator of the two low wires is left at either level, moves late, or chatters (8 ps
runts). Eleven transitions cover all six kinds, and a twelfth comes with hold = 1, as below.

| k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 (hold = 1) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| to | B | C | A | C | B | A | B | A | C | A | B | C (held) |
| direction | cw | cw | cw | ccw | ccw | ccw | cw | ccw | ccw | cw | cw | none expected |

Transition 9 passes the code 111 and transition 11 the code 000 (both hold the last winner), and transition 1 passes
000. rckd drives a divider (the first divider, spice/div.sp, on the bench supply) whose q carries a stand-in of the
next divider's and des's clock inputs, and rdat a 2-fin lvt inverter (des's first latch). Bias is an ideal 20 µA
into bias_rx's input diode (an 8-stack of nmos_lvt 16 fins). The deck prints the figures below.

| figure | meaning | unit |
|---|---|---|
| rck_width_min_ps, rck_width_max_ps | rck pulse widths | ps |
| rdat_settle_ps | rdat crossing vdd/2 after the rck rise, worst of the five rdat changes | ps |
| wta_set_ps | later deciding comparator at vdd/2 to the new winner at vdd/2, worst of eleven | ps |
| wta_overlap_ps | time with two winners above vdd/2 | ps |
| tdd_d_ps | rck rise to the delay element's capacitor node at vdd/2, first pulse | ps |
| tdd_hold_ps | wa falling to its hold copy wwa falling | ps |
| sdly_delay_ps (also its min and max) | rck fall to rckd rise, mean | ps |
| rckd_low_min_ps | rckd's least low time | ps |
| sample_min_ps, sample_max_ps | the divider's q edge after the rdat change of the same transition, five changes | ps |
| div_toggles | q crossings, one a rck pulse expected | count |
| pulse counts | cw, ccw, rck before hold, rck during hold | count |
| rdat_errors | rdat 105 ps after each transition against its direction | count |
| p_cells_uw | the three cells' supply power over ten UI of transitions (the bias branch is bias_rx's and is not counted) | µW |

#### 15.3.15 term_cm.sp

The deck chooses the series Rt-Ct from the star rs to vss of spice/term.sp. drv, the channel and term's star are
written flat in the deck, so that .param rt and ct can be swept, and driven through a short walk of clockwise and
counter-clockwise steps (states 000120210101212, 0 = A, ideal one-hot PWL, 10 ps edges, 12.8 GBd). Rt and Ct are
swept with alterparam and reset, each point a fresh run. For each pair it prints rt_ohm and ct_f, then cm_dip_mv
(largest \|v(rs) − v(rs) at t = 0\| after the first edge) and cm_rx_dip_mv (the same for the receiver pads' average
(ra + rb + rc) / 3). R is in Ω and C in F (1e-15 is the open star of the first plan), and both scale with rfac and
cfac as in the cell.

#### 15.3.16 tx_digital.sp, tx_digital_fixture.sp, tx_digital_prbs.sp and tx_digital_check.py

`python3 bench/tx_digital_check.py [--corner tt]` runs bench/tx_digital.sp through toril.spicerun.run_deck (run
folder build/run/tx_digital-CORNER, the deck alone `python3 -m toril.spicerun bench/tx_digital.sp`), with txck, ser
and enc driven by PRBS7 on d0..d7 (128 bits). It reads the waveforms that ngspice writes there (wrdata), decodes
the symbol rotations of sa, sb and sc into bits (clockwise = 1) and compares them with the PRBS7 sent on d0..d7
(bench/tx_digital_prbs.py, d0 first). A symbol edge is the mean of the rising wire's and the falling wire's vdd/2
crossings. It exits 1 when the run fails, a figure can't be computed, or any bit is wrong. It prints the figures
below.

| figure | meaning | unit |
|---|---|---|
| tx_bit_errors | errors over the compared bits, plus every symbol that is not one-hot or repeats a state | bits |
| tx_bits_compared | bits compared (the whole PRBS after the pipeline has filled) | bits |
| latency_ps | word launch at the data source to the symbol edge carrying its d0 | ps |
| clk_to_out_ps | worst ck6g4 edge at enc's input (txck's output) to a symbol edge on sa, sb or sc | ps |
| clk_to_out_src_ps | worst ck6g4i source edge (50 %) to a symbol edge | ps |
| power_mw | txck, ser and enc from vdd, mean over 12 ck1g6 periods after reset | mW |

The fixture (bench/tx_digital_fixture.sp) holds the transmitter's digital cells with the lane bench's sources and a
stand-in of drv's inputs, and is included by bench/tx_digital.sp and bench/enc_window.sp after header.spice. The
source phases are those of section 3.2. ck6g4i ramps from t0 + k × 156.25 ps (the reference), ck3g2i from t0 + ph3
+ m × 312.5 ps and ck1g6i from t0 + ph1 + n × 625 ps. Data words change 100 ps after each ck1g6i ramp start, with
15 ps edges through 2 kΩ.

bench/tx_digital_prbs.sp is written by `python3 bench/tx_digital_prbs.py`. PRBS7 is x^7 + x^6 + 1 from the all-ones
seed. Bit n of the stream goes to d(n % 8) of word n // 8, so d0 is the first bit of each word on the wires. The PWL
times are relative to the word clock, each source having td = {tlaunch}, the time that word 0 starts to change (the
deck sets tlaunch 100 ps after a ck1g6i source rise). Words change every 625 ps with 15 ps edges, as the logic's
16:8 stage launches them, each source through 2 kΩ (the logic's flop output resistance and wire), with the wire
load on each d net.

#### 15.3.17 tx_phase.py

`python3 bench/tx_phase.py [--corner tt] [--jobs 1]` runs each point as a short run of the tx_digital fixture with
its phases replaced (run folder build/run/tx_phase-CORNER/PH3-PH1), checked by tx_digital_check.analyse over BITS
symbols after the reset and after word 0 (which the sources hold from t = 0) has left. It sweeps two ways on a
fixed grid, both through the nominal point (the fixture's ph3 and ph1), as below.

| sweep | points |
|---|---|
| ph3 | ph3 over one ck6g4 period in steps of a sixth of a period, with ph1 − ph3 held, so ser moves as a whole against ck6g4 |
| ph1 | ph1 − ph3 at −45 and +45 ps from the nominal, with ph3 held, so the 8:4 stage moves against the 4:2 stage |

It prints every point (ph3_ps, ph1_ps, errors, compared) and, for each sweep, the passing run of grid points that
holds the nominal point. *_pass_min_ps and *_pass_max_ps are its outermost passing points, so the window is at
least that wide and its edges lie within one step outside them, and *_margin_low_ps and *_margin_high_ps are the
distances from the nominal to each. It exits 1 when a run fails to simulate or the nominal point has an error.

#### 15.3.18 txck_char.sp

The deck runs txck's three buffers on their real loads (ser and enc, held in reset), from sources as the lane bench
drives them (0 to vdd pulses, 12 ps edges, 50 Ω, ck6g4i ramping from t0 with its 50 % at t0 + 6 ps). It prints the
figures below in ps.

| figure | meaning |
|---|---|
| d*_r, d*_f | source 50 % to output 50 % for the output's rise and fall |
| dcd_* | high time less T/2 of each output |
| skew*_r, skew*_f | ck rise less ckb fall, and ck fall less ckb rise (the pair's alignment) |

#### 15.3.19 des_keep.py

`python3 bench/des_keep.py --corner ss_hot [--set wscale=2] [--copies 1] [--first 0] [--out
build/run/des_keep-ss_hot]` (also `make des-keep CORNER=C WSCALE=W`) runs bench/rx_back.sp's deck (ideal rck pulses
every UI through sdly, PRBS7 rdat 10 ps after each rck rise, rst released at 400 ps) with COPIES copies of the
three dividers and des side by side on the same rdat and rckd, copies FIRST to FIRST + COPIES − 1. Each transistor
of each copy carries seeded mismatch (toril.offset.mismatched_tree, every latch of des a copy of its own). Copy 0
carries the lane's seeds (bench/lane.py RX_MISMATCH, dividers 1015 to 1017 and des 1018), and copy k > 0 takes
7000 + 10 k + 0..2 for the dividers and 7000 + 10 k + 3 for des. The deck uses the lane's numerics (OPTIONS, TMAX).
It writes each copy's q0..q7, rck1g6, its local clocks c3 and c1 and the stored node x (x = not q) of each of its 30
slow latches, and the first copy's c3b and c1b. One copy a deck takes about 2 CPU minutes at ss_hot
(doc/notes/271). The script prints the figures below for each copy K (name_K) and over all copies (name, the
worst).

| figure | meaning | unit |
|---|---|---|
| des_keep_bit_errors | wrong bits of the words read as bench/rx_back_check.py reads them | bits |
| des_keep_bits_K | bits compared in copy K | bits |
| des_keep_margin_mv | the stored node's least distance from vdd/2 on the stored side, over every closing edge of every slow latch, from 3 ps after the latch's clock crosses vdd/2 to 10 ps before it opens again. The side is x 2 ps before the edge, and the figure is negative when a latch lost its bit. | mV |
| des_keep_edges_K | closing edges judged (after the reset release and the first word) | count |
| des_keep_worst_latch_K (a text line) | the latch with the least margin | — |

#### 15.3.20 crossings.py and cost_table.py

`python3 bench/crossings.py [--corners ss_cold_hv,ff_hot_lv,...] [--blocks txck_char,...] [--jobs 2] [--out
doc/crossings.md] [--report-only]` runs each block's shortest bench at the crossings of toril/crossings.py (or the
corners named), one ngspice run a process and a folder, and writes the figures to doc/crossings.md, a generated
file (section 8). A bench that exits non-zero, or whose figures miss the script's bounds, is listed as failed, and
the script then exits 1. A bench's own exit code is a criterion too, because each exits 1 on its own failure checks
(no pulse, a lost toggle, a bit error, a failed measure, a run that did not finish).

`python3 bench/cost_table.py [build/signoff/toril]` prints the cost tables of section 14 in markdown from the folder
of one `signoff run signoff/toril.toml`. It reads each run of the spec check (spec/BENCH/CORNER/command.log) and of
each fault (faults/NAME/run/spec/..., or faults/NAME/command.log for a fault with its own command, whose clean run
is faults/clean-*.log). A run's start and end are the times that signoff wrote its command line (command.log.cmd)
and its last output (command.log). Its CPU is the bench's own bench_cpu_s, and a run that printed none is listed
with its CPU missing, never as zero. The blocks' measurement is read from each blocks.json under the runs, one
column a deck.

### 15.4 Tools and measurement conventions

The project's Python package (toril/) holds the tools that the benches share. toril/crossings.py holds the
crossings that the specification's ranges allow beyond the five locked corners, in the locked file's corner form,
for the blocks' short benches run by hand (`python3 -m toril.spicerun DECK --corner NAME`, `make crossings`). They
never enter the sign-off configuration's corner list. toril/txbench.py gives the lane bench and the blocks' driver
deck the same transmitter stimulus, three clocks behind 50 Ω with EDGE ramps and the phases that spice/ser.sp needs,
and d0..d7 behind R_DATA. All are B-sources with the same trapezoids as pulse and pwl sources, but their corners are
no breakpoints. toril/junction.py puts the junction areas on the transistors with the commands below.

| command | does |
|---|---|
| `python3 -m toril.junction --write FILE...` | puts the rule's junction areas on every transistor line of the files |
| `python3 -m toril.junction --check FILE...` | exits 1 where a transistor line lacks them or differs from the rule |

Every function of toril/measure.py takes a time vector t (seconds, strictly increasing, as ngspice's interpolated
output gives it) and voltages or currents of the same length, treats the waveform as linear between samples, and
raises ValueError on an input that does not allow a decision. None returns a default. A sample is high when v >
level and low when v ≤ level. A rising crossing lies between a low sample and the next high one, and a falling
crossing between a high sample and the next low one. Its time is the linear interpolation t[k] + (level − v[k]) /
(v[k+1] − v[k]) · (t[k+1] − t[k]). A waveform that only touches the level does not cross it.

In toril/offset.py mismatch is a threshold shift delvtrand on every transistor of a cell, drawn from numpy's
default_rng(seed) in the cell's device order, with sigma = 12 mV · √(2 / fins) and fins = nfin · nf · m. Trip points
are input-referred, the inp − inn in mV at which out crosses vdd/2. A code c is +N at sgn = 0 and −N at sgn = 1 and
moves the trip point by about +c LSB.

Both generators of toril/prbs.py are a Fibonacci shift register whose output is the new bit, s[n] = s[n − N] XOR
s[n − M], with N = 7 and M = 6 for PRBS7 (x^7 + x^6 + 1) and N = 15 and M = 14 for PRBS15 (x^15 + x^14 + 1). This is
the recurrence of ITU-T O.150 written in time order, with bits as 0 and 1 in the order they are sent. The seed is
the register before the first output, so bit i (LSB = bit 0) of the seed is s[−1 − i], the bit sent i + 1 places
before the first output. With the all-ones seed PRBS7 starts 0000001 0000011 0000101 (s[0..5] = 1 XOR 1 = 0, s[6] =
s[−1] XOR s[0] = 1, s[12] = s[5] XOR s[6] = 1, s[13] = s[6] XOR s[7] = 1). PRBS7 has a period of 127 (64 ones, 63
zeros), and PRBS15 of 32767 (16384 ones).

### 15.5 Progress of a long run

Every long bench prints its phase on stderr as `[BENCH CORNER] phase`, flushed, and for an ngspice transient how far
the simulated time has come. Nothing is added to stdout, which the sign-off parses. The corner tag carries `wscale 2`,
`vdd_tx V` or `vdd_rx V` where a run by hand sets them (for example `[lane ss_hot wscale 2]` in `make doubled`). The
lane bench at tt (`signoff sim signoff/toril.toml lane --corner tt`, schematic) printed 58 such lines in 20 minutes,
40 of them for the lane's transient, among them:

    [lane tt] blocks
    [lane tt] drv: transient 0.3 of 4.3 ns
    [lane tt] drv: transient 1.0 of 4.3 ns
    ...
    [lane tt] model and calibration
    [lane tt] operating point, transmitter in reset
    [lane tt] operating point, receiver logic
    [lane tt] transient of 424 bits, 34.1 ns
    [lane tt] lane_run: transient 1.5 of 34.1 ns
    ...
    [lane tt] lane_run: transient 33.8 of 34.1 ns
    [lane tt] figures

ngspice prints its reference value (the simulated time of a transient) every 0.25 s of its own CPU time unless `set
norefvalue` is given. When a bench has started its reporter (toril/progress.py), toril/spicerun.py leaves that setting
out of the run's .spiceinit, reads ngspice's stdout as it arrives, and takes the reference values out again before the
log is written and parsed, so run.log is the same as with `set norefvalue`. A line is printed at every 5 % of the
deck's stop time, or after 30 s of wall time, and never within 10 s of the last, so short decks stay silent. A deck
with more than one analysis, or none that is a transient, says only that it is still running, every 30 s. The flow
bench names each ORFS step of both passes as its log appears, and the step still running every 30 s. The venv's
installation in `make lane` says so on stderr. `python3 -m toril.spicerun` follows its deck in the same way, tagged
`[DECK CORNER]`.

The figures on stdout are the same as before, bit for bit, in every run that was compared (schematic): the lane at tt
(`signoff sim signoff/toril.toml lane --corner tt`, twice) against the sign-off's run of 1cc755c, its lane_waves.txt
the same byte for byte; the model at tt and at tt with wscale 2 (`signoff sim signoff/toril.toml model --corner tt`,
twice) against the same sign-off; `python3 bench/rx_timing.py --samples 3 --corner tt`, `python3 bench/offset.py
--samples 2 --corner tt` and `python3 bench/flow.py --no-run` (on a copy of the sign-off's flow folder) before and
after. Only the time figures differ (sim_cpu_s, bench_cpu_s, bench_wall_s and the model's blocks_spice_cpu_s,
model_cpu_s, python_cpu_s). The lane deck's ngspice time at tt was 865.7 and 923.2 CPU s in the two runs, against
859.8 s in the sign-off's run, on a shared machine. The lane deck of the second run, run again by ngspice alone twice
side by side, took 898.7 CPU s with its reference values printed (3,186 of them) and 884.6 s with `set norefvalue`, a
difference within the machine's spread; its stdout with the reference values taken out, and its waves, were the same
byte for byte. ngspice reads its clock at every time point either way (strace of bench/tdd_pulse.sp: 4,647
clock_gettime calls in both).

| bench | phases on stderr |
|---|---|
| lane (`make lane`, `python3 bench/lane.py`) | blocks, model and calibration, operating point with the transmitter in reset, operating point of the receiver's logic, the transient (followed), figures |
| model (`make model`, `python3 bench/model.py`) | blocks, model and calibration |
| rx_timing (`python3 bench/rx_timing.py`) | the deck's size, the nominal copy's operating point, each copy's operating point, the transient (followed), done |
| offset (`python3 bench/offset.py`) | nominal comparator, trip points at the end codes, raw trip points, trip points near each toggle, search, search again in full slots, reads with the far transmitter off, residual, residual at the other temperature |
| flow (`make flow`, `python3 bench/flow.py`) | each ORFS step of the lane and top passes as it starts, final timing |

## 16. The bundle: a lane among its neighbours

The specification is met by one lane alone in a quiet channel; the product is a bundle of eight data lanes and a
spare side by side on the interposer, each a neighbour's aggressor (TORIL lane architecture, "Beyond the
specification", Bundle floorplan and channel). This section gives the bundle's channel, the supplies of the two
dies, the model's crosstalk with neighbours and the transistor lane between two neighbours.

| layout | cross-section (left to right) | routing width a lane | case |
|---|---|---|---|
| shielded (plan of record) | G A B C G A B C … G: every lane has a ground line on each side | 17.3 µm | signed |
| dense | G A B C A B C G …: a ground line every two lanes, so each lane has one unshielded side | 14.3 µm | model, datasheet |

Two arrangements of the neighbours: FEXT, all three lanes send from the same die; NEXT, the neighbours send from
the victim's receive die.

### 16.1 The bundle's channel

Every figure of this subsection is from the channel model (toril/channel.py: the scikit-rf network and the SPICE
ladder it generates, run in ngspice 45), not from transistors. `make channel` (`python3 -m toril.channel --report`)
prints them and draws the crosstalk into doc/plots/channel_loss.png (section 9, lower panel); `make channel-cost`
(`python3 -m toril.channel --cost`) gives the ladder's cost; `make pytest` runs the pulse test.

**Floorplan and cross-sections.** Three lanes side by side, the victim in the middle, over the same plane and with
the line geometry of section 9 (W 1.78 µm, S 2 µm, ground lines 4 µm, T 1 µm, H 1.5 µm, oxide, copper). Every
ground line is stitched to the plane along the run (V_G = 0).

```
shielded, 13 conductors, 56.0 um:   G  A1 B1 C1  G  Av Bv Cv  G  A2 B2 C2  G
dense, 11 conductors, 48.0 um:      G  A1 B1 C1  Av Bv Cv  G  A2 B2 C2
                                    (1 neighbour 1, v the victim, 2 neighbour 2; each gap S = 2 um)
```

In the dense layout the victim's A lies against neighbour 1's C with no ground between, and its C is shielded.
The 2-D method-of-moments solve of section 9 takes all 13 or 11 conductors. The nine signal lines reduce as the
lone lane's three do, C9 the signal sub-block and L9 = mu0·eps0·C0_ss^-1 (the Schur complement over the
grounds). Per metre, in brief:

| term | shielded | dense |
|---|---|---|
| self C, self L (every line) | 158.3 pF/m, 288–301 nH/m | 148.0–158.3 pF/m, 288–310 nH/m |
| adjacent lines of one lane: C, L, k_L | −33.0 pF/m, 64.0 nH/m, 0.22 | −33.0 to −34.0 pF/m, 64.8–71.2 nH/m, 0.22–0.23 |
| victim A from neighbour 1's C: C, L, k_L | −1.64 pF/m, 4.05 nH/m, 0.014 (across G) | −33.0 pF/m, 69.9 nH/m, 0.23 (side by side) |
| victim C from neighbour 2's A: C, L, k_L | −1.64 pF/m, 4.05 nH/m, 0.014 | −1.65 pF/m, 4.17 nH/m, 0.014 |
| neighbour 1 from neighbour 2, largest k_L | 0.002 | 0.005 |

**Network.** `bundle_network(f, layout, pads)` is the 18-port (50 Ω; pads add 120 fF at every port as the lone
lane's network does), `bundle_y_matrix(f, layout)` its admittance, pads excluded. Port 6·lane + 3·end + wire:

| ports | lane | end |
|---|---|---|
| 0–2, 3–5 | victim | near (TX die) a b c, far (RX die) a b c: the lone lane's six ports |
| 6–8, 9–11 | neighbour 1 (left) | near a b c, far a b c |
| 12–14, 15–17 | neighbour 2 (right) | near a b c, far a b c |

Every lane's wires a b c run left to right. The lone lane's network() and model/channel.sp are unchanged; the
lane alone uses them.

**Losses.** Each line at 6.4 GHz, 50 Ω, every other line terminated, pads excluded (model):

| layout | victim a b c (dB) | neighbour 1 a b c (dB) | neighbour 2 a b c (dB) |
|---|---|---|---|
| shielded | 2.489 2.538 2.489 | 2.489 2.538 2.489 | 2.489 2.538 2.489 |
| dense | 2.544 2.541 2.490 | 2.490 2.541 2.544 | 2.490 2.543 2.473 |
| lone lane (section 9) | 2.490 2.543 2.473 | | |

All eighteen are within 2.5 ± 0.1 dB, so W stays 1.78 µm. The victim's loss moves by at most 0.054 dB from the
lone lane's (dense, A: neighbour 1's C takes the place of the ground line beside it).

**Crosstalk.** A 2 mA current pulse (78 ps at half height, 20 ps edges, the lone lane's test pulse) into an
aggressor's near end, 50 Ω and 120 fF at every end; the peak on the worst of the victim's three wires, at the
victim's near end (NEXT) and far end (FEXT), by FFT of the network's terms taken to 100 GHz (model). The nearest
wire is neighbour 1's C (the victim's A is next to it); the sum drives all six aggressor wires with the same
pulse. |S| at 6.4 GHz is pads excluded. The lines are the same seen from either end, so the NEXT of the
architecture's second arrangement (the neighbours sending from the victim's receive die, crosstalk at the victim's
far end) is the same term: S(victim far, aggressor far) = S(victim near, aggressor near) to 1e-16 (model).

| figure (model) | shielded | dense |
|---|---|---|
| NEXT peak, nearest aggressor wire | 0.198 mV | 3.63 mV |
| FEXT peak, nearest aggressor wire | 0.034 mV | 0.835 mV |
| NEXT peak, six aggressor wires | 0.570 mV | 4.90 mV |
| FEXT peak, six aggressor wires | 0.069 mV | 0.700 mV |
| worst victim-from-aggressor term at 6.4 GHz | −46.3 dB (victim near A from neighbour 1's near C; its mirror, C from 2's A) | −20.8 dB (victim near A from neighbour 1's near C) |
| FEXT, nearest wire, at 6.4 GHz | −57.5 dB | −30.2 dB |
| NEXT, FEXT of the six wires summed, at 6.4 GHz | −37.4 dB, −52.8 dB | −18.5 dB, −31.6 dB |
| victim's own pulse at its far end, for scale | 39.5 mV | 39.5 mV |

The lines sit in one dielectric, so the far-end crosstalk is only what the loss and the pads leave: FEXT is 6 to
8 times smaller than NEXT in the shielded layout and 4 to 7 times in the dense one. The shielded layout takes 19
to 27 dB less crosstalk than the dense one at 6.4 GHz. Its NEXT from the nearest wire is 0.5 % of the victim's own
pulse; the dense layout's is 9 %. What these terms do to the comparators' inputs, with the lanes' own symbols and
at the worst phase, is section 16.3's.

![channel loss and the bundle's crosstalk, channel model](plots/channel_loss.png)

**Ladders.** model/channel_bundle_shielded.sp and model/channel_bundle_dense.sp, written by
`python3 -m toril.channel --write` (and by `--report`), each hold `.subckt chan_bundle pa pb pc ra rb rc p1a p1b
p1c r1a r1b r1c p2a p2b p2c r2a r2b r2c` (pins in the network's port order, 120 fF·cfac of pad at every end, as
chan) and `chan_bundle_nopad`. They are built as model/channel.sp: 20 pi-sections, 3 skin R‖L rungs per line per
section, and 3 dielectric R-C branches on every capacitor. A line pair is dropped (its K and its line-to-line
capacitor, the capacitance moved to ground so C_ii stays) only where the network with that pair zeroed keeps
every victim-from-aggressor pulse within 2.5 % of that term's own peak. This is checked for each of the six
aggressor wires and their sum, NEXT and FEXT, and leaves the rest of the 5 % for the ladder's fit
(`python3 -m toril.channel --drops` picks the pairs, weakest coupling first; doc/notes/311). The generator fails
if the section's L is not positive definite after the drop.

| ladder (`--report`) | line pairs coupled | K a section | elements (R, L, C, K) | drop's cost, NEXT / FEXT | smallest eigenvalue of L |
|---|---|---|---|---|---|
| lone, model/channel.sp | 3 of 3 | 3 | 1,422 | none | |
| shielded | 27 of 36 (the nine between the two neighbours dropped) | 27 | 7,272 (2,988, 720, 3,024, 540) | 0.08 % / 1.95 % | 213 nH/m |
| dense | 33 of 36 (neighbour 1's A with neighbour 2 dropped) | 33 | 8,274 (3,366, 720, 3,528, 660) | 0.12 % / 1.44 % | 202 nH/m |
| shielded with all 36 pairs (`--cost`, not written) | 36 of 36 | 36 | 8,775 | | |

**Pulse test** (tests/test_channel.py, in `make pytest`). One ngspice run per layout, three ladders (chan_bundle)
side by side in one deck, 0.6 ns at 0.5 ps. The test pulse goes into neighbour 1's C, into neighbour 2's A, and
into the victim's A. The ladder's pulses are compared with the FFT of the full network's terms, pads on both. The
test holds NEXT (victim's near a b c) and FEXT (victim's far a b c) within 5 % of each term's peak at every time
point, the drop included, and the victim's through pulse as the lone lane's test does (peak 3 %, rms 1.5 % of the
peak over 600 ps, 50 % point 1 ps). It passes. Worst errors (`--report`, ladder against network):

| layout | NEXT from 1's C | FEXT from 1's C | NEXT from 2's A | FEXT from 2's A | through peak, ladder / network |
|---|---|---|---|---|---|
| shielded | 0.61 % | 2.83 % | 0.61 % | 2.83 % | 0.9996 |
| dense | 0.60 % | 1.88 % | 0.61 % | 2.91 % | 0.9996 |

The FEXT errors are mostly the skin rungs' fit (3.1 % in the shielded case with the rungs put into the network,
python) and need the reference taken beyond the lone grid's 40 GHz (doc/notes/310). The two bundle pulse runs
took 8.2 and 9.2 CPU s (shielded, dense; a loaded machine, load 11 on 8 cores); the whole of tests/test_channel.py
took 40 s wall and 51 CPU s, against about 2 s before the bundle.

**Cost** (`make channel-cost`). Two ngspice runs side by side in one run, one thread each, tt header. Each is a
20 ns transient of the ladder alone: every line's near end driven by a ±2 mA current with its own PRBS7 phase,
50 Ω at every end, the lane deck's step (0.5 ps output, 2.25 ps largest). Then, in a second pair, the shielded
ladder with every coupling against the one as written.

| pair (one `make channel-cost` run, 22:48 UTC, load 10 on 8 cores) | CPU s | ratio |
|---|---|---|
| lone ladder (chan) / shielded bundle ladder (chan_bundle) | 2.1 / 14.1 | bundle 6.8 × lone |
| shielded bundle ladder with all 36 pairs / as written (27 pairs) | 16.9 / 14.9 | all pairs 1.13 × |

An earlier run of the same command gave 2.0 / 13.5 (6.7 ×) and 16.5 / 15.0 (1.10 ×).

A lane deck with two neighbours carries the shielded ladder (chan_bundle) in place of chan: about five times the
channel's elements and about seven times its CPU. The ladder alone stays small beside the transistor lane (the lone
lane deck took 459–552 CPU s on a later machine, kit notes "CI and run time"), so the neighbours' transmitters,
not the ladder, set that deck's cost. That deck's cost is not measured here. Dropping the nine couplings between
the neighbours saves 1,503 elements (17 %) in the shielded ladder; the dense ladder may drop only three pairs
(501 elements, 6 %).

### 16.2 Supplies

Each die's supply reaches the lane's cells through a stated network, a bench fixture in model/supply.sp, in every lane
deck, the lane alone included: the ideal source at the interposer's supply plane, the bundle's bumps (R and L) to the
die node with the bundle's on-die decoupling (C and its series R), then each lane's own grid branch (R, and its local
decoupling with its series R) to that lane's vdd. The lane bench's two operating-point pre-runs see the same network at
DC. The die node serves the bundle of nine lanes, and each simulated lane hangs on it through its own branch: the
victim alone, or the victim and its two neighbours (sections 16.4, 16.5).

| element | value | reason |
|---|---|---|
| bump R (each die, the bundle) | 12.5 mΩ | 4 vdd and 4 vss micro-bumps for nine lanes, 25 mΩ a bump with its via and landing, four pairs in parallel |
| bump L (each die, the bundle) | 25 pH | a vdd-vss pair's loop of 100 pH (bumps, interposer vias, the plane's spreading to the pair), four in parallel |
| on-die decoupling (the bundle) | 200 pF × cfac | about 20,000 µm² of MOS decap at 10 fF/µm², 156 µm (nine lanes) by 130 µm beside the lanes |
| its series R | 50 mΩ × rfac | the gates' channels and the grid across the decap field, τ 10 ps; with the bump L it resonates at 2.25 GHz (Q 5.7) |
| a lane's grid R | 1 Ω × rfac | M1-M4 stripes and vias from the bundle's rails to one lane, 3 mV at a transmitter's 3 mA |
| a lane's local decoupling | 10 pF × cfac | about 1,000 µm² of MOS decap in the lane's own whitespace |
| its series R | 0.5 Ω × rfac | τ 5 ps |

vss is ideal, because node 0 is also the channel's return, so a bump pair's loop R and L sit in the vdd branch. The
bump R and L are the interposer's and stay fixed over corners, as the channel's lines do. The lanes not simulated
draw nothing from the die node; their DC current (about 3 mA a lane) would lower it by 0.3 mV at most, and their
ripple is not modelled. The energy row stays the victim's own: the lane bench measures each die's current in the
victim's own grid branch (a 0 V source between the die node and its grid R) and multiplies it by the victim's own vdd
node, so a neighbour's current is never counted, and the bench clocks and data sources stay outside as before.
`--vdd-tx` and `--vdd-rx` set the sources' voltages. The model carries no supply path; the transistor lane is the
evidence for supply coupling.

The lane alone on this network at tt (`python3 bench/lane.py --corner tt`, schematic, run folder
build/run/lane-tt-a, 424 bits) gave these figures beside those of the release sign-off of a41e470 on ideal sources
(section 4).

| figure | ideal sources (a41e470) | stated network | moved |
|---|---|---|---|
| bits wrong of 381 | 0 | 0 | — |
| eye height at the comparator inputs (mV) | 118.8 | 118.4 | −0.4 |
| recovered-clock pulse, min / max (ps) | 17.48 / 17.65 | 17.47 / 17.63 | −0.01 / −0.02 |
| energy (pJ/bit) | 0.216 | 0.215 | −0.001 |
| lane power (mW) | 2.77 | 2.75 | −0.02 |
| sampling edge after rdat settles, min / max (ps) | 22.29 / 28.81 | 22.30 / 28.83 | +0.01 / +0.02 |
| q0..q7 after rck1g6's fall, min / max (ps) | 25.7 / 47.1 | 25.9 / 47.2 | +0.2 / +0.1 |
| model against transistors, eye height error (%) | 3.8 | 3.45 | −0.35 |
| model against transistors, decision times, rms error (ps) | 1.91 | 1.74 | −0.17 |
| trim codes A−B, B−C, C−A | −4, 4, −19 | −4, 4, −19 | — |
| victim's vdd_tx, mean and ripple peak to peak after start-up (mV) | 700, 0 | 697.4, 0.96 | −2.6 |
| victim's vdd_rx, mean and ripple peak to peak after start-up (mV) | 700, 0 | 698.6, 0.47 | −1.4 |

The lane's own current through its grid R lowers its vdd by 2.6 mV on the transmit die (2.53 mA on average, 2.17 to
2.97 mA) and by 1.4 mV on the receive die (1.41 mA). The transmitter's ripple stays under 1 mV peak to peak. The eye
lost 0.4 mV, and the energy, counted on the lane's own lower vdd, fell by 0.5 %. Every timing figure moved by 0.2 ps
or less. The model's blocks are still measured on ideal sources (bench/blocks.py, unchanged), so the agreement rows
now set a model with no supply path against transistors on the network; both stay well inside their rows. The run's
simulator CPU time was 465 s (sim_cpu_s) on a machine shared with other runs, so it cannot be set against section 4's
932 s from another machine; section 14.1 compares decks side by side in one run. The lane alone on the network at the
other four corners (`make lane-alone`, schematic, section 16.4) moved against section 4 as at tt: the eye by 0.2 to
0.4 mV (88.5 mV at ss_hot against 88.7), the energy by 0.001 to 0.002 pJ/bit, and every timing figure by 0.2 ps or
less, with no bit wrong.

### 16.3 The model with neighbours

The model takes the victim between two neighbours by superposition on the bundle's linear network. The victim's
receiver pad voltages are its own response plus, for each aggressor wire, that aggressor's driver current through
the network's victim-from-aggressor term. The aggressor currents are the driver's measured current edges of the
model bench's blocks at the corner (section 11), each neighbour with its own symbols, independent of the victim's,
lagging the victim's by a phase δ in [0, UI) because the bench clocks are shared with an offset. The network is
the bundle's 18-port of section 16.1 (toril/channel.py, bundle_y_matrix), with the pads scaled by cfac at every
port. The victim keeps the loads of section 11. A neighbour's driver end carries the driver's c_out and its other
end the star termination, without comparator inputs (a few fF), as in the transistor lane's neighbours. In FEXT
the neighbours' drivers sit at the near end (the victim's transmit die), and in NEXT at the far end (the victim's
receive die). The model carries no supply path, so every figure below is
crosstalk through the channel only, and the transistor lane is the evidence for supply coupling (section 16.2).
The bench says so on stderr and prints supply_path_modelled = 0.

The crosstalk figure is a peak distortion. Each neighbour's edge (its high wire moving from one wire to another)
gives a response on each comparator difference (A−B, B−C, C−A). The largest sum of these over the neighbour's
history, at each instant of a UI after its symbol, is found by dynamic programming over its three states, each
symbol a rotation, over the span in which its edge response has not settled (every wire assignment and every
history, of either parity of the duty-cycle error). Both neighbours are summed at one instant and one sign, and
the largest over the instant is the figure at the worst δ. The bench prints that δ as the lag that puts it at the
victim's eye sampling phase. On the blocks at tt, one neighbour's peaks agree within 0.5 % with the largest
crosstalk of a de Bruijn walk through every 6-bit history on all three wire assignments (the walk a little
higher, because the programme reads its table at the nearest 0.5 ps), shielded and dense alike.

The crosstalk enters the eye and the timing margin as a worst case, not as a distribution. A neighbour's edge acts on
the victim for 3.7 to 4.9 UI (the edge response's span at tt and ss_hot), so the worst history of both neighbours is
one state and six rotations of each, which comes about once in (3·2^6)^2, or 4·10^4, symbols. That is far more often
than 1e-12, so the bounded distribution at 1e-12 is its bound. The eye with neighbours is the eye of every history
(section 11) less the bound of the difference that each symbol's high and low wires make. In the timing margin each
deciding comparator's trip moves by the bound of its difference, toward the later crossing for the first decision of
an interval and toward the earlier for the next. A crossing therefore moves by the bound over the input's slope there,
and the comparator's measured delay is taken at that slope. The bound is taken at both ends of every interval, which
the crosstalk of one history cannot always do, so the margin is pessimistic. The hold side is one crossing and does
not move. The false-winner race takes 8 mV of residual offset and the FEXT crosstalk bound together on every
comparator in every sign pattern, with every rising wire 8 ps late (section 11). Its margin at 1e-12 is the race less
Q·√2 times 1 ps, and at least 0 means no false winner. Where the away comparator never switches (false_winner_switched
= 0), the race is a bound.

The table gives the model bench at the five corners, and at ss_hot with doubled wire loads, with the bundle's
network (`python3 bench/model.py --corner C`, and `--wscale 2`). Every figure is the model's, on the transistor
blocks that the same run measured, in mV or UI as marked. The shielded layout is the plan of record, and the
dense layout is given for the datasheet only.

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, wscale 2 | limit |
|---|---|---|---|---|---|---|---|
| crosstalk, FEXT shielded, A−B / B−C / C−A (mV) | 0.23 / 0.23 / 0.44 | 0.16 / 0.16 / 0.31 | 0.17 / 0.17 / 0.34 | 0.28 / 0.28 / 0.53 | 0.29 / 0.29 / 0.55 | 0.16 / 0.16 / 0.30 | ≤ 6 (own row) |
| crosstalk, FEXT dense, A−B / B−C / C−A (mV) | 7.53 / 1.34 / 8.77 | 5.27 / 0.92 / 6.09 | 5.74 / 1.01 / 6.65 | 9.27 / 1.70 / 10.84 | 9.57 / 1.78 / 11.22 | 5.17 / 0.89 / 5.96 | — |
| crosstalk, NEXT shielded, A−B / B−C / C−A (mV) | 0.22 / 0.22 / 0.43 | 0.17 / 0.17 / 0.32 | 0.18 / 0.18 / 0.35 | 0.26 / 0.26 / 0.49 | 0.27 / 0.27 / 0.51 | 0.16 / 0.16 / 0.31 | — |
| worst δ for FEXT shielded (ps) | 31.4 | 27.9 | 28.4 | 33.9 | 33.9 | 26.4 | — |
| eye height, the lane alone (mV) | 116.5 | 88.4 | 95.4 | 135.2 | 139.1 | 87.4 | — |
| eye height, FEXT shielded (mV) | 116.3 | 88.2 | 95.2 | 134.8 | 138.7 | 87.2 | — |
| eye height, FEXT dense (mV) | 109.1 | 83.3 | 89.8 | 126.0 | 129.6 | 82.3 | — |
| eye height, NEXT shielded (mV) | 116.3 | 88.2 | 95.2 | 134.9 | 138.7 | 87.2 | — |
| timing margin, the lane alone (UI) | 0.272 | 0.238 | 0.270 | 0.251 | 0.252 | 0.174 | — |
| timing margin, FEXT shielded (UI), the specification's row | 0.272 | 0.237 | 0.269 | 0.251 | 0.252 | 0.173 | ≥ 0.2 (wscale 2: ≥ 0.15, stretch) |
| timing margin, NEXT shielded (UI) | 0.272 | 0.237 | 0.269 | 0.251 | 0.252 | 0.173 | ≥ 0.2 (own row) |
| timing margin, FEXT dense (UI) | 0.272 | 0.204 | 0.235 | 0.251 | 0.252 | 0.139 | — |
| side that sets the margin with FEXT | hold | setup | setup | hold | hold | divider | — |
| false-winner race, 8 mV and FEXT crosstalk (ps) | 128.6 | 90.6 | 86.6 | 96.9 (bound) | 93.4 (bound) | 101.9 | — |
| false-winner margin at 1e-12 (ps) | 118.7 | 80.6 | 76.7 | 87.0 | 83.5 | 91.9 | ≥ 0 (own row) |

In the shielded layout the crosstalk on a comparator's difference is at most 0.55 mV (ff_cold, C−A), so the row's
6 mV holds with more than ten times room at every corner, FEXT and NEXT alike. The ground line that every lane has
on each side, stitched to the plane, leaves little coupling. C−A carries twice A−B's crosstalk because the
neighbours' outer wires lie beside the victim's A and C, and C−A takes both. The fast corners, with the sharpest
edges, couple most. With FEXT neighbours the timing margin moves by at most 0.001 UI (0.237 UI at ss_hot, where
the setup side sets it). NEXT gives the same figures to within 0.0001 UI. The false-winner margin is 76.7 ps or
more, so no false winner is expected at 1e-12.

The dense layout puts neighbour 1's C 2 µm from the victim's A with no ground line between. Its crosstalk reaches 6.1
to 11.2 mV on C−A and 5.3 to 9.6 mV on A−B at the five corners, over the 6 mV budget at every one of them (5.96 mV at
ss_hot with doubled wire loads, whose slower edges couple less), and closes the eye by 5 to 10 mV. Its margin falls to
0.204 UI at ss_hot, and to 0.139 UI with doubled wire loads, below the stretch row's 0.15. The dense layout is
therefore not used.

The figures with neighbours cost the model bench 31 to 44 CPU s of model_cpu_s in the six runs above (two at a time on
a shared machine), against 19.3 s at tt and 20.6 s at ss_hot for the lane alone before. By hand at tt, on the run's
blocks beside two other runs, the three arrangements and the code against NRZ took 25.0 to 25.5 CPU s (FEXT shielded
with the race 11 s, the dense layout 9 to 10 s, NEXT 3 s, the code against NRZ 2 s; each layout's cross-section is
solved once). The lane bench runs the same model, so it takes the same time more. The sign-off runs the model 20 times
(ten model benches, five lane benches and the five runs of the planted fault dac_sign_swap), so the neighbours add
about 4 to 8 CPU minutes to it, not yet measured in a whole sign-off.

The transistor lane with two neighbours takes their bits from the model (toril/model.py, aggressor_stimulus), so
that it runs the case the model finds worst rather than a random pattern that meets it only by chance. For a run
of the victim's bits, each victim symbol's eye (on the bundle's network, at the eye's sampling phase) and the most
crosstalk that both neighbours can put on its deciding difference there give the least eye that the symbol can be
pushed to. δ is chosen to push the least of these lowest. The 16 lowest are reached again from the neighbours'
start, because the neighbours come out of reset with the victim and cannot take every history before the first
symbols, and the lowest is the worst symbol. The neighbours' bits then maximise the crosstalk closing the worst
symbol first and, after it, every other symbol whose window of neighbour symbols is still free, by dynamic
programming over their states, so the worst bits repeat where the victim's history repeats (doc/notes/331). On the
blocks at tt and PRBS7 over 381 bits from state A, the FEXT stimulus gives δ = 33 ps and a model eye of 116.27 mV
in the shielded layout (116.31 to 116.41 mV with three random patterns at that δ), and 109.12 mV in the dense
layout (109.50 to 110.11 mV random). The lane's agreement with the model with neighbours uses
toril/model.py model_for_lane with the neighbours' own symbols as the transistor lane sends them.

### 16.4 The lane between two neighbours (FEXT)

The sign-off's lane bench is the middle lane of three (`python3 bench/lane.py --corner C`, the default arrangement
fext). The victim is the lane of section 4: its transmitter, the victim's three lines of the bundle's channel
(model/channel_bundle_shielded.sp, section 16.1, pads inside) and its receiver, with its seeded mismatch, seeds and
trim codes as before. Each neighbour is a whole transmitter (spice/tx.sp: txck, ser, enc, drv, bias_tx) on its own
grid branch from the transmit die's node (section 16.2), with its own copy of the bench clocks, data sources, reset
and 25 µA bias current, each the victim's source δ later, so one bundle shares one clock. The neighbours send the bits
that toril.model.aggressor_stimulus finds worst for the victim's bits at the worst δ, on the blocks that the same run
measured (section 16.3). The encoder's first symbol is bit 2 of the stream, in state A, so the model walks the bits
from there, and every run checks each lane's encoder states against its bits (victim_symbol_errors, n1_symbol_errors,
n2_symbol_errors; 0 of 422 in every run below). The neighbours' far ends are terminated by term cells on the receive
die's node. term draws no supply current (its star returns through its own R and C to vss), so it sits on the die node
itself. The neighbours' receivers are not simulated, so the receive die carries the victim's current only. The two
operating-point pre-runs hold the neighbours in reset as they hold the victim. The agreement rows take the neighbours'
encoder outputs as the model's aggressor symbols (model_for_lane with aggressors). `python3 bench/lane.py --alone
--corner C` runs the lane alone on the lone channel model/channel.sp on the same supply network. Against FEXT the
victim's own channel changes too: on the lone channel its wire C lies at the open edge ([G A B C]), in the bundle
beside a ground line (section 16.1). The lane alone against FEXT therefore shows that channel change and the
neighbours together. `python3 bench/lane.py --quiet --corner C` runs the FEXT deck exactly with the neighbours held in
reset for the whole run, as the pre-runs hold them (reset high, clocks low, the first word: their encoders in state A,
their drivers steering a constant current). Against FEXT only the neighbours' switching differs (their crosstalk and
their supply ripple), and against the lane alone only the victim's own channel (doc/notes/345).

The table gives both at each corner (`make lane-alone` and `make lane-fext`, that is `python3 bench/lane.py --corner C
--arrangement alone|fext --out build/run/ARRANGEMENT/C`, and at tt the two runs of `make -j2 lane-cost CORNER=tt`;
schematic, 424 bits, 381 compared), and the lane among quiet neighbours at ss_hot and ff_cold (`python3
bench/lane.py --corner C --quiet --source S --out build/run/quiet/C`, schematic, the two run together). S is a
checkout of 498afc3, the cells of the alone and FEXT runs of this table (tdd before doc/notes/291). The quiet runs'
cells.spice, pre-run decks and initial conditions are the FEXT runs' byte for byte, and their transient decks differ
from FEXT's in the neighbours' 54 source lines only. The logic found the same trim codes (−1, 5, −11 at ss_hot;
−6, 3, −26 at ff_cold). The differences of the victim's waves are from `python3 bench/lane_xtalk.py --model
build/run/alone/C build/run/quiet/C build/run/fext/C` (schematic, and the model's superposition on the same symbols,
model), which checks that the three runs have the same cells, victim bits and trim codes. At the corners without a
quiet run, the rows "among less alone" are that command's total_* (the earlier two-run comparison, the same figures
at ss_hot and ff_cold) and the model's rows are from `python3 bench/lane_xtalk.py --model-only build/run/fext/C`
(model). At tt the folders are build/run/cost/alone-tt and fext-tt. The runs were made two at a time on a machine
that other runs shared.

| figure (schematic) | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381, alone / FEXT | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| eye height at the comparator inputs (mV), alone / FEXT | 118.4 / 118.3 | 88.5 / 88.1 | 94.9 / 94.6 | 141.9 / 141.5 | 143.8 / 143.7 | ≥ 75 |
| recovered-clock pulse, min (ps), alone / FEXT | 17.47 / 17.48 | 19.80 / 19.80 | 18.80 / 18.82 | 17.10 / 17.11 | 16.69 / 16.70 | ≥ 15 |
| recovered-clock pulse, max (ps), alone / FEXT | 17.63 / 17.64 | 20.19 / 20.19 | 19.04 / 19.04 | 17.25 / 17.26 | 16.86 / 16.87 | ≤ 50 (own ≤ 22) |
| energy, the victim's own (pJ/bit), alone / FEXT | 0.215 / 0.215 | 0.184 / 0.184 | 0.185 / 0.185 | 0.251 / 0.252 | 0.246 / 0.246 | ≤ 0.7 at tt |
| sampling edge after rdat settles, min (ps), alone / FEXT | 22.30 / 22.31 | 25.33 / 25.32 | 23.94 / 23.94 | 21.74 / 21.71 | 20.91 / 20.94 | own ≥ 17.9 |
| sampling edge after rdat settles, max (ps), alone / FEXT | 28.83 / 28.83 | 34.10 / 34.10 | 31.74 / 31.74 | 27.69 / 27.70 | 26.61 / 26.61 | own ≤ 37 |
| q0..q7 after rck1g6's fall, max (ps), alone / FEXT | 47.2 / 47.2 | 67.7 / 67.7 | 61.9 / 61.9 | 39.1 / 39.1 | 35.4 / 35.4 | own ≤ 250 |
| model against transistors, eye height error (%), alone / FEXT | 3.45 / 4.18 | 3.22 / 3.11 | 1.94 / 2.03 | 6.53 / 7.24 | 4.74 / 5.57 | ≤ 20 |
| model against transistors, decision times, rms (ps), alone / FEXT | 1.74 / 1.74 | 1.12 / 1.12 | 1.19 / 1.20 | 2.40 / 2.39 | 2.23 / 2.22 | ≤ 3 |
| simulator CPU time of the lane decks (s), alone / FEXT | 490 / 958 | 457 / 970 | 520 / 1123 | 517 / 1074 | 610 / 1215 | — |
| among less alone (channel change and neighbours): eye (mV) | −0.18 | −0.43 | −0.22 | −0.33 | −0.19 | — |
| among less alone: sampling edge min / max (ps) | +0.02 / +0.00 | −0.01 / −0.00 | +0.00 / +0.00 | −0.03 / +0.00 | +0.03 / −0.00 | — |
| among less alone: sampling edge min, UI | +0.0002 | −0.0001 | +0.0000 | −0.0004 | +0.0004 | — |
| among less alone: rck pulse min / max (ps) | +0.00 / +0.00 | +0.00 / +0.00 | +0.02 / −0.00 | +0.01 / +0.01 | +0.02 / +0.01 | — |
| among less alone: q max (ps) | −0.01 | +0.00 | −0.00 | +0.01 | −0.02 | — |
| eye height among quiet neighbours (mV) | not run | 88.17 | not run | not run | 143.80 | — |
| eye, among less quiet (the neighbours' switching) / quiet less alone (the channel change) (mV) | not run | −0.10 / −0.33 | not run | not run | −0.15 / −0.04 | — |
| δ, the model's (ps) | 33.0 | 30.0 | 30.0 | 36.0 | 36.0 | — |
| the model's crosstalk on the worst symbols (mV) | 0.226 | 0.159 | 0.173 | 0.275 | 0.284 | — |
| among less alone (channel change and neighbours), difference change at the sampling phase, A−B / B−C / C−A (mV) | 0.27 / 1.42 / 1.68 | 0.21 / 0.94 / 1.13 | 0.23 / 1.04 / 1.25 | 0.32 / 1.79 / 2.10 | 0.40 / 2.05 / 2.36 | — |
| among less alone, difference change anywhere (mV) | 0.38 / 2.31 / 2.65 | 0.28 / 1.57 / 1.81 | 0.51 / 1.77 / 2.04 | 0.49 / 2.79 / 3.25 | 0.81 / 3.01 / 3.54 | — |
| among less quiet (the neighbours' crosstalk and supply ripple), at the sampling phase (mV) | not run | 0.15 / 0.15 / 0.28 | not run | not run | 0.35 / 0.37 / 0.58 | — |
| among less quiet, anywhere (mV) | not run | 0.25 / 0.18 / 0.31 | not run | not run | 0.56 / 0.49 / 0.63 | — |
| quiet less alone (the victim's own channel change), at the sampling phase (mV) | not run | 0.07 / 0.83 / 0.90 | not run | not run | 0.14 / 1.71 / 1.79 | — |
| quiet less alone, anywhere (mV) | not run | 0.21 / 1.52 / 1.70 | not run | not run | 0.51 / 2.87 / 3.30 | — |
| the model's peak bound, FEXT shielded (section 16.3, mV, model) | 0.23 / 0.23 / 0.44 | 0.16 / 0.16 / 0.31 | 0.17 / 0.17 / 0.34 | 0.28 / 0.28 / 0.53 | 0.29 / 0.29 / 0.55 | ≤ 6 (own row) |
| the model, the bundle with the neighbours' symbols less with them holding state A, at the sampling phase (mV, model) | 0.22 / 0.22 / 0.44 | 0.15 / 0.16 / 0.31 | 0.17 / 0.17 / 0.34 | 0.27 / 0.27 / 0.53 | 0.28 / 0.28 / 0.55 | — |
| the same anywhere (mV, model) | 0.23 / 0.23 / 0.44 | 0.16 / 0.16 / 0.31 | 0.17 / 0.17 / 0.34 | 0.28 / 0.27 / 0.53 | 0.28 / 0.29 / 0.55 | — |
| the model, the bundle with the neighbours holding state A less the lone channel, at the sampling phase (mV, model) | 0.15 / 1.35 / 1.47 | 0.15 / 1.01 / 1.15 | 0.15 / 1.03 / 1.16 | 0.15 / 1.73 / 1.86 | 0.14 / 1.75 / 1.86 | — |
| the same anywhere (mV, model) | 0.41 / 2.33 / 2.71 | 0.27 / 1.62 / 1.87 | 0.30 / 1.76 / 2.04 | 0.52 / 2.87 / 3.35 | 0.55 / 2.96 / 3.47 | — |
| the model, the bundle with the neighbours' symbols less the lone channel (both parts), at the sampling phase (mV, model) | 0.35 / 1.55 / 1.89 | 0.29 / 1.14 / 1.41 | 0.31 / 1.15 / 1.42 | 0.40 / 1.99 / 2.38 | 0.40 / 2.01 / 2.41 | — |
| the same anywhere (mV, model) | 0.48 / 2.35 / 2.79 | 0.34 / 1.64 / 1.94 | 0.37 / 1.79 / 2.11 | 0.62 / 2.87 / 3.47 | 0.65 / 2.96 / 3.59 | — |
| victim's vdd_tx / vdd_rx change, among less alone (mV) | 0.24 / 0.02 | 0.19 / 0.01 | 0.19 / 0.01 | 0.29 / 0.02 | 0.28 / 0.03 | — |
| victim's vdd_tx / vdd_rx change, among less quiet; quiet less alone (mV) | not run | 0.15 / 0.00; 0.08 / 0.01 | not run | not run | 0.20 / 0.01; 0.11 / 0.02 | — |
| simulator CPU time of the lane decks among quiet neighbours (s) | not run | 860 | not run | not run | 1170 | — |
| CPU ratio of the decks (started together at tt only) | 1.96 | 2.12 | 2.16 | 2.08 | 1.99 | — |

Every lane row holds at every corner with the neighbours, with the margins it has alone to within the runs'
resolution. The bundle takes 0.18 to 0.43 mV from the eye against the lane alone (88.1 mV at ss_hot, 13.1 mV over 75):
of it the neighbours' switching 0.10 mV at ss_hot and 0.15 mV at ff_cold, the victim's own channel change the rest
(0.33 and 0.04 mV). Every timing figure moves by 0.03 ps or less (0.0004 UI). The victim's energy, counted in its own
branch, moves by 0.001 pJ/bit at most, so no neighbour's current enters it. The victim's vdd_tx moves by at most 0.29
mV with the neighbours' current on the same die node: the bundle's decap and each lane's own grid and decap keep the
supply coupling far below the channel's.

The lane alone against FEXT changes the victim's comparator differences by up to 2.36 mV at the eye's sampling phase
(C−A at ff_cold) and 3.54 mV anywhere. Most of that is the victim's own channel, not the neighbours: quiet less
alone gives 0.90 / 1.79 mV on C−A at the sampling phase at ss_hot / ff_cold, B−C nearly as much and A−B a tenth of
it, as moving wire C from the open edge to a ground line's side would (doc/notes/345). The model's channel change
(the bundle's own response against the lone one) is 1.15 / 1.86 mV there, within 0.25 mV of the transistors and
above them. The neighbours' switching, among less quiet, is 0.15 / 0.15 / 0.28 mV on A−B / B−C / C−A at the sampling
phase at ss_hot and 0.35 / 0.37 / 0.58 mV at ff_cold (`python3 bench/lane_xtalk.py --model build/run/alone/C
build/run/quiet/C build/run/fext/C`, schematic), the channel's crosstalk and the supply's together (the victim's
vdd_tx moves by 0.15 and 0.20 mV). So the 6 mV row holds on transistors with ten times room at both corners.

The model's peak-distortion bound of section 16.3 (row xtalk_fext) holds on the model's own superposition: on each
run's symbols, the bundle with the neighbours' bits less with them holding state A reaches the bound on A−B and B−C
to within 0.8 % under it and C−A to within 0.6 % over it at every corner (0.554 against 0.551 mV at ff_cold, 0.440
against 0.438 mV at tt; `python3 bench/lane_xtalk.py --model-only build/run/fext/C`, model). The model's worst bits
are the bound's history, and each edge's tail past the edge table's 0.5 % settling cut is left out of the bound, so
that is its resolution. Against the transistors the bound holds at ss_hot at the sampling phase (0.15 / 0.15 / 0.28
against 0.16 / 0.16 / 0.31 mV), not at ff_cold, where the transistors show 0.06 / 0.08 / 0.03 mV more than it (0.35 /
0.37 / 0.58 against 0.29 / 0.29 / 0.55 mV). What the transistors show beyond the model's crosstalk on the same symbols
(excess_*) is 0.05 mV at ss_hot and up to 0.18 mV at ff_cold at the sampling phase, and up to 0.66 mV anywhere, where
edges that move in time count. The model has no supply path, and the deck's Newton tolerances (reltol 3e-2, vntol
1 mV) moved the lane's figures by up to 0.3 mV against tighter ones (doc/notes/076), so this excess is not
separated here into supply ripple and the simulator's resolution (signoff/pending: xtalk_bound_vs_lane). The eye
moves by less than the differences: the model puts 0.16 to 0.28 mV of these bits' crosstalk on the eye's worst
symbols (model_xtalk_mv), and the larger changes fall on symbols that do not set the eye. The model's eye-height error
grows with the neighbours by up to 0.8 points (7.24 % at ff_hot against 20), and the decision times' rms error stays
within 0.01 ps of the lane alone's.

The deck with neighbours took 1.96 to 2.16 times the CPU of the lane alone. Only the tt pair was started together
(section 14.1); the other pairs ran beside other runs. The quiet deck took 860 and 1170 CPU s (ss_hot, ff_cold), 89
and 96 % of FEXT's: the neighbours' transistors are evaluated at every step whether they switch or not. Quiet is a
run by hand; the sign-off runs FEXT only and refuses --quiet.

### 16.5 The lane with neighbours sending from the receive die (NEXT)

The same deck with the neighbours sending from the victim's receive die (`make lane-next`, that is `python3
bench/lane.py --corner C --arrangement next --out build/run/next/C`, at ss_hot and ff_hot, and the same command at tt
by hand; schematic). Each neighbour's transmitter is on its own grid branch from the receive die's node and drives the
bundle's far ends; the near ends are terminated by term cells on the transmit die's node. δ and the bits are the
model's for NEXT (toril.model.aggressor_stimulus with arrangement "next"). Beside each run is the lane alone at the
same corner from section 16.4 (not started together), and the difference of the victim's waves among less alone (the
earlier two-run comparison of the lane alone against NEXT; at tt the lane alone is build/run/cost/alone-tt), which
holds the victim's own channel change of section 16.4 with the neighbours. The quiet deck of section 16.4 is FEXT's:
NEXT's would hold the neighbours' transmitters on the receive die's node and their terminations on the transmit
die's, so NEXT was not compared with it, and the transistors' split is not given for NEXT. The model's two parts are
(`python3 bench/lane_xtalk.py --model-only build/run/next/C`, model). NEXT was not run at ss_cold and ff_cold.

| figure (schematic) | tt | ss_hot | ff_hot | limit |
|---|---|---|---|---|
| bits wrong of 381, alone / NEXT | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| eye height at the comparator inputs (mV), alone / NEXT | 118.4 / 118.2 | 88.5 / 88.0 | 141.9 / 141.5 | ≥ 75 |
| recovered-clock pulse, min (ps), alone / NEXT | 17.47 / 17.49 | 19.80 / 19.80 | 17.10 / 17.11 | ≥ 15 |
| recovered-clock pulse, max (ps), alone / NEXT | 17.63 / 17.64 | 20.19 / 20.19 | 17.25 / 17.25 | ≤ 50 (own ≤ 22) |
| energy, the victim's own (pJ/bit), alone / NEXT | 0.215 / 0.215 | 0.184 / 0.184 | 0.251 / 0.252 | ≤ 0.7 at tt |
| sampling edge after rdat settles, min (ps), alone / NEXT | 22.30 / 22.33 | 25.33 / 25.32 | 21.74 / 21.71 | own ≥ 17.9 |
| sampling edge after rdat settles, max (ps), alone / NEXT | 28.83 / 28.84 | 34.10 / 34.10 | 27.69 / 27.71 | own ≤ 37 |
| q0..q7 after rck1g6's fall, max (ps), alone / NEXT | 47.2 / 47.2 | 67.7 / 67.7 | 39.1 / 39.1 | own ≤ 250 |
| model against transistors, eye height error (%), alone / NEXT | 3.45 / 4.18 | 3.22 / 3.07 | 6.53 / 7.21 | ≤ 20 |
| model against transistors, decision times, rms (ps), alone / NEXT | 1.74 / 1.75 | 1.12 / 1.13 | 2.40 / 2.40 | ≤ 3 |
| simulator CPU time of the lane decks (s), alone / NEXT | 490 / 984 | 457 / 962 | 517 / 1053 | — |
| among less alone (channel change and neighbours): eye (mV) | −0.19 | −0.48 | −0.35 | — |
| among less alone: sampling edge min / max (ps) | +0.03 / +0.01 | −0.01 / −0.00 | −0.03 / +0.02 | — |
| among less alone: sampling edge min, UI | +0.0004 | −0.0001 | −0.0004 | — |
| among less alone: rck pulse min / max (ps) | +0.01 / +0.00 | −0.00 / +0.00 | +0.01 / −0.00 | — |
| among less alone: q max (ps) | −0.00 | +0.01 | +0.02 | — |
| δ, the model's (ps) | 60.0 | 55.0 | 61.0 | — |
| the model's crosstalk on the worst symbols (mV) | 0.224 | 0.166 | 0.258 | — |
| among less alone (channel change and neighbours), difference change at the sampling phase, A−B / B−C / C−A (mV) | 0.30 / 1.43 / 1.71 | 0.25 / 0.97 / 1.21 | 0.35 / 1.77 / 2.10 | — |
| among less alone, difference change anywhere (mV) | 0.40 / 2.30 / 2.69 | 0.29 / 1.54 / 1.74 | 0.54 / 2.79 / 3.30 | — |
| the model's peak bound, NEXT shielded (section 16.3, mV, model) | 0.22 / 0.22 / 0.43 | 0.17 / 0.17 / 0.32 | 0.26 / 0.26 / 0.49 | — |
| the model, the bundle with the neighbours' symbols less with them holding state A, at the sampling phase (mV, model) | 0.22 / 0.22 / 0.42 | 0.17 / 0.17 / 0.32 | 0.25 / 0.26 / 0.49 | — |
| the same anywhere (mV, model) | 0.22 / 0.22 / 0.43 | 0.17 / 0.17 / 0.32 | 0.26 / 0.26 / 0.49 | — |
| the model, the bundle with the neighbours holding state A less the lone channel, at the sampling phase (mV, model) | 0.15 / 1.35 / 1.47 | 0.15 / 1.01 / 1.15 | 0.15 / 1.73 / 1.86 | — |
| the same anywhere (mV, model) | 0.41 / 2.33 / 2.71 | 0.27 / 1.62 / 1.87 | 0.52 / 2.87 / 3.35 | — |
| the model, the bundle with the neighbours' symbols less the lone channel (both parts), at the sampling phase (mV, model) | 0.34 / 1.54 / 1.88 | 0.30 / 1.15 / 1.45 | 0.38 / 1.96 / 2.34 | — |
| the same anywhere (mV, model) | 0.51 / 2.38 / 2.88 | 0.34 / 1.65 / 1.91 | 0.66 / 2.88 / 3.53 | — |
| victim's vdd_tx / vdd_rx change, among less alone (mV) | 0.01 / 0.21 | 0.01 / 0.22 | 0.02 / 0.34 | — |
| CPU ratio of the decks (not started together) | 2.01 | 2.11 | 2.03 | — |

Every lane row holds at tt, ss_hot and ff_hot with the NEXT neighbours. The eye loses 0.19 to 0.48 mV against the lane
alone (88.0 mV at ss_hot), and every timing figure moves by 0.03 ps or less. The neighbours now draw from the receive
die: the victim's vdd_rx moves by 0.21 to 0.34 mV and its vdd_tx by 0.02 mV or less. The differences against the lane
alone change about as much as with FEXT (C−A 1.21 to 2.10 mV at the sampling phase, 3.30 mV anywhere at ff_hot), and
as with FEXT most of that is the victim's own channel change: the model gives 1.15 to 1.86 mV of it on C−A at the
sampling phase, the same as for FEXT, and 0.32 to 0.49 mV of NEXT crosstalk there. The model's superposition of the
NEXT crosstalk on the runs' symbols reaches its peak bound of section 16.3 to within 0.8 % over it (C−A 0.324 against
0.322 mV at ss_hot, 0.495 against 0.492 mV at ff_hot), the bound's resolution as in section 16.4. Whether the
transistors' NEXT crosstalk stays within the bound was not measured: it needs a NEXT quiet deck, not built. The NEXT
deck took 2.01 to 2.11 times the CPU of the lane alone (not started together).

### 16.6 The three-phase code against three single-ended lines

The reference design ("Experimental Evaluation of Electromagnetic Interference in a Three-Wire Self-Synchronous
Transmission Scheme", University of Tokyo, 2007) rests on two wires switching in opposite directions at every
symbol, so that the return currents cancel. The model puts a number on that claim for crosstalk into a
neighbouring lane. One neighbour (neighbour 1) sends the three-phase code as in section 16.3, and the same three
wires are then driven as three independent single-ended NRZ lines with the same current swing. Each line switches
between i_low and i_high with the driver's measured edges, and each is terminated by r to ground at its far end
instead of the star. The code's common-mode current is the same in every state, so only its differential part
enters. The NRZ lines' common mode moves with their bits, and all of it enters. Each figure is the crosstalk on the
victim's worst comparator difference (FEXT, the victim as in section 16.3), at the worst phase and bits: the
code's over every history of its states, the NRZ lines' over every bit pattern of each line, the lines
independent (peak distortion, toril/model.py code_against_nrz).

The table gives the model bench's figures (`python3 bench/model.py --corner C`, and `--wscale 2`; model, on the
transistor blocks of the run, mV).

| one neighbour, FEXT (model, mV) | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, wscale 2 |
|---|---|---|---|---|---|---|
| shielded, three-phase code | 0.231 | 0.162 | 0.177 | 0.283 | 0.292 | 0.159 |
| shielded, three NRZ lines | 0.630 | 0.427 | 0.472 | 0.780 | 0.814 | 0.414 |
| shielded, NRZ over code | 2.73 | 2.63 | 2.67 | 2.76 | 2.79 | 2.61 |
| dense, three-phase code | 8.59 | 5.96 | 6.50 | 10.62 | 10.99 | 5.83 |
| dense, three NRZ lines | 11.64 | 7.96 | 8.78 | 14.41 | 15.03 | 7.72 |
| dense, NRZ over code | 1.36 | 1.34 | 1.35 | 1.36 | 1.37 | 1.32 |

In the shielded layout the code couples 2.6 to 2.8 times less than three NRZ lines at every corner, and in the dense
layout 1.32 to 1.37 times less. At 6.4 GHz the transimpedance from neighbour 1's A, B and C onto the victim's C−A is
0.04, 0.08 and 0.15 Ω shielded, but 0.24, 0.75 and 3.95 Ω dense, where the victim's A lies next to the neighbour's C
(model, toril/model.py bundle_transimpedance with single-ended neighbours, blocks at tt). Behind a ground line the
three aggressor wires couple with comparable weights, so the code's two opposite-going edges and constant current sum
cancel much of their sum. Beside an unshielded neighbour one wire pair dominates, and that wire swings the same 3 mA
in both schemes. The plot below gives the three differences at tt, drawn from the blocks of the run at tt (`python3
bench/model.py --corner tt --blocks build/run/model-tt/blocks.json --out build/run/model-tt/replot --xtalk-plot`,
which gives every figure of that run again).

![crosstalk of the code and of three NRZ lines at tt, model](plots/xtalk_code_vs_nrz.png)
