# 231 model: the hold race's charge need, first taken at the winner's fall, had a floor of 38-41 ps

**Failure.** The model's hold-race term (toril/model.py hold_race: the shortest interval at 1e-12 less win_need,
bench/blocks.py hold_needs on the rx_back deck) first took the charge need as the interval less the time from the
new winner's hold node at 0.9 vdd to the winner's own fall at wta's output (vdd/2). At ss_hot with doubled wire
loads, on the rx_back deck with tdd variants (scratch copies of spice/tdd.sp; schematic, transistors) the charge
need stayed at 40.6-44.7 ps whatever the hold chain: 4 to 6 fins of pull-up into 0.3 to 1.2 fF gave 40.6 (6 fins,
0.4 fF), 41.1 (4 fins, 0.3 fF), 41.7 (8 fins, 0.6 fF), 44.7 ps (6 fins, 0.8 fF). The model's shortest interval
there is 51.5 ps (`python3 bench/model.py --corner ss_hot --wscale 2`, old cell), so the term could not reach the
stretch row's 0.15 UI (11.7 ps) with any hold chain.

**Cause.** Most of that need lies before the hold chain: at ss_hot with doubled wires wa rises from 50 % to 90 %
of vdd in 19.9 ps (wta's output into tdd's input inverter), and wan falls 15 ps after wa's half point; fa then
goes from vdd/2 to 0.9 vdd in 6.7 ps (4 fins, 0.3 fF). Measured against the winner's fall at wta's output, the
need also counted the time the falling edge takes to reach the pull-up's gate: the pull-up keeps charging fX
until wXn rises, 8-12 ps after wX's fall.

**Fix.** The charge need is taken against the pull-up's own gate, wYn rising (tdd's net, saved by the rx_back deck
with fX, wXi and wwX): interval - (wYn rises - fY through 0.9 vdd). With the old cell at ss_hot with doubled wires
it reads 61.2 ps (the node reaches 0.9 vdd 63.0 ps after its winner rises, so the one-UI winner's hold is never
full), with the new cell 33.1 ps (29.7 ps with the 0.5 fF of doc/notes/234).

**Also tried.** A direct check, the rx_back deck with every other win shortened to 35-40 ps (scratch stimulus), to
set the need by bisection on transistors: rck's one-shot gives no pulse for a 29-35 ps interval ("1 winner rises,
0 rck pulses") and rdat's check 0.9 UI after rck reads the next transition, so a short-interval deck of the whole
back end mixes the one-shot's failures into the hold's. hold_needs reads the hold from the deck's one-UI waves
instead, at no extra simulation (the rx_back deck saves twelve more vectors).
