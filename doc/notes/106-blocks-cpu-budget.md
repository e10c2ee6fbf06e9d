# 106 blocks: the measurement over its 300 CPU s at tt with the comparators' walk and des's second run

**Failure.** With the walk deck (doc/notes/104, 24-36 CPU s) and des's second run (doc/notes/105, 16-20 s) added
to the decks of the time, `python3 bench/blocks.py --corner tt` would have taken about 376 CPU s (331 s of
build/run/blocks-tt/blocks.json's cpu_s, plus 26 and 19 s), against 300 s.

**Dropped** (what the model no longer uses, or does not need at that density):
- the full and half ramp cases (12 of 30 comparators; the walk's cases replace them): cmp_cases 48 -> 14 s;
- the 16 ps ramp of the away cases (the race term; 16 ps lies within 0.7 ps of the 8 and 30 ps cases' line in
  log slope at tt): 18 -> 12 comparators;
- des's grid from -10.5..+6 to -9..+4.5 ps (every window edge measured lay inside -7.5..+3 ps);
- div_low's widths 17-20 ps (the need measured 6.1-10.2 ps at tt, ss_hot, ss_cold, ff_hot; 21 ps stays the
  nominal; a need above 16 ps would read as 21 ps, on the safe side).

**Tried, no gain** (tt, the transfer deck's 127 servo operating points, 72-78 CPU s, the largest part):
1. The code-0 nodeset without the trim decoder's and the DAC stacks' 61 nodes: 74.2 s, 224 gmin steppings
   reported, trips within 0.01 mV.
2. itl1 = 500 (Newton longer before gmin stepping): 114.5 s.
3. noopiter (straight to gmin stepping): 75.7 s; itl1 = 15: 77.7 s. Trips unchanged.
Also tried: rx_back under the lane deck's tolerances and 2.25 ps step: "timestep too small", kept as it was.

**After.** At tt 293.2 CPU s (build/run/m3-final-tt, before the div_low cut) and 317.7 s in a second run under
a load average of about 6 on the eight cores (build/run/m3-model-tt): the same decks' CPU time moves by up to
a third with the machine's load (cmp_walk 26.7 against 35.9 s). With the div_low cut, `python3 bench/model.py
--corner tt --out build/run/m3-model2-tt`: 280.4 s (transfer 70.5, drv 47.4, rx_back 38.2, des_win 38.3,
cmp_walk 26.0, des_fine 13.9, cmp_cases 13.5, div_low 12.1, des_edges 7.1, cmp_start 6.8, drv_ac 4.8, the
trips 1.7). ss_hot before the div_low cut: 265.9 and 290.7 s. The margin to 300 s is smaller than that
load-dependent spread: the transfer stays the part to cut next.
