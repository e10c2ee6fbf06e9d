# 072 Lane bench: the first whole transistor deck took 4.6 CPU seconds a bit

Seen: the first whole transistor lane at tt (448 bits, 0.5 ps output grid, 1 ps largest step, every node saved)
took 2080 CPU seconds, 4.6 s a bit, where the plan expected about one. Five corners of that would not fit CI.

Causes: ngspice kept every node of the lane (1.4 GB for the TX half alone, and slower); the start-up before the
check window was 3.75 ns of unused bits; and the largest step of 1 ps was smaller than the edges need.

Fixes: the bench saves only the vectors it measures; it starts from the lane's operating point (note 070), so tx_rst and rx_rst are released at 0.6 and 1.2 ns and 424 bits (53 words) cover the 381-bit window
after alignment; the largest step is 2 ps. Against 1 ps (same deck, tt, `python3 bench/lane.py`) the eye moved
by 0.5 mV (53.9 against 54.4 mV), the pulse widths by 0.26 ps and the sampling delay by 0.3 ps, with the same bit
count; the run took 1262 against 2074 CPU seconds (3.0 s a bit).

Since the run starts from the lane's operating point without `uic` (note 070), the lane works from the first
nanosecond, and the deck costs more: 2285 CPU seconds for 424 bits at tt (`signoff sim signoff/toril.toml lane
--corner tt`), of which about 280 s is the operating point (a 10 ps run of the same deck) and the rest 4.7 s a bit;
ff_cold took 2522 s. Five corners run side by side in `signoff run`, so the bench's time-out is 75 minutes (ss_hot is the slowest). Open:
this is the CI's longest step; the operating point's gmin stepping and the step control are the places to look.
