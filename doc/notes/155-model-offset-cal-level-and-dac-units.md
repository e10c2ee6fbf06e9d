# 155 model: the residual offsets were a quarter of the transistor offset bench's

**Failure.** The model's largest residual offset was 1.12 mV at tt and 1.82 mV at ss_hot (the datasheet,
"Statistical model", section 11; the old formula recomputed on this note's blocks gives the same), while the
transistor offset bench gives 4.04 and 6.96 mV, worst of 100 (`python3 bench/offset.py --corner C --out
build/run/offset-C`, rerun for this note: the same figures as section 7). The design review's finding R7. The
margin's sign patterns then carried too little offset spread.

**Cause.** The model's mismatch run was one trip per comparator, the nominal trip plus sensitivity x delvtrand
at the full crossing and code 0, with the nominal DAC transfer added at every code. It had
- no DAC unit mismatch: a unit source's delvtrand moves the trip only at the codes that switch that unit on;
- no change of offset between vcal (0.3094 vdd, where offset_cal reads with both inputs tied through the cal
  switches) and the two crossings (full (V_H + V_L)/2, half V_L), where the residual counts. The trip moves
  with the input common mode, and the mismatch's part of it does too: at tt the nominal trips at code 0 are
  +0.18 (vcal), +1.14 (full), -0.79 mV (half); the trim's reach is +63.6, +63.6, +66.2 mV at
  +63 and -75.0, -73.0, -80.3 mV at -63.

**Fix.** bench/blocks.py's cmp_trip measures, on servo operating points from the nodeset of each code, at codes
0, +63 and -63 and at each of the three levels, the nominal trip and its sensitivity to +5 mV delvtrand on each
device in turn, and every device's drain current; the transfer deck adds, at every code, the currents of the
devices the code switches (those that carry under 10 % of their end current at code 0: the 52 devices of the
trim's base cells, units and sign steering, found by current, not by name). toril/model.py then gives each
sample's trip at each level and code (its "mismatch run" comment): the transfer scaled to the level by the
nominal trips' moves to that sign's end; a switched device's sensitivity at that end times the fraction of its
end current it carries at the code; every other device's sensitivity moved linearly in |code| from code 0 to
that end. offset_cal (Icarus) runs on the outputs at vcal; the residual is the worse of the two crossings at
the code found. tests/test_model.py and tests/test_blocks.py hold known answers for each term.

**After** (`python3 bench/model.py --corner C --out build/run/model-C`; every figure the model's; before: the
sign-off run of section 11 on the old model, its residual rows also recomputed with the old formula on these
blocks, the same to 0.01 mV):

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| largest residual, 240 samples (mV) | 1.12 | 4.80 | 1.82 | 7.33 |
| largest residual, seeds 1..100 (mV); offset bench | 1.12; 4.04 | 4.74; 4.04 | 1.76; 6.96 | 7.33; 6.96 |
| raw offset sigma, full crossing (mV) | 14.2 | 14.23 | 15.9 | 15.93 |
| setup side (ps) | 25.29 | 23.92 | 14.02 | 11.25 |
| timing margin (UI) | 0.233 (hold) | 0.233 (hold) | 0.179 | 0.144 |
| timing margin, trips at 8 mV in every sign pattern (UI) | — | 0.233 | — | 0.140 |

On the offset bench's own seeds the model's worst is 17 % over it at tt and 5 % at ss_hot (target 25 %). Per
sample (seeds 1..100, the model against the bench's logs): the raw trip within 0.12 / 0.16 mV rms, the residual
at the full crossing 0.29 / 0.59 mV rms, at the half 0.37 / 0.58 mV rms (tt / ss_hot); offset_cal's code the
same in 89 / 79 of 100, never more than 2 apart. Most of the spread is the level term: with the unit mismatch
left out the worst is 4.64 / 7.45 mV, with the levels left out 1.74 / 2.30 mV.

**Cost.** The three sensitivity decks take 6.3 + 6.4 + 6.3 s at tt and the nominal deck 1.7 s with its two
extra operating points (about 19 s more than the old trips; load average about 7), the transfer deck's current
echoes under 2 s (102.3 of its 104.2 s are analysis). The whole blocks bench took 389.8 CPU s at tt and 316.8 s
at ss_hot under that load, over doc/notes/106's 300 s at tt; its decks ran 10 to 45 % slower than there
(transfer 101.8 against 70.5 s).
