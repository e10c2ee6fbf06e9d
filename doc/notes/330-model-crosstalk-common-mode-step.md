# 330 model: the crosstalk step from a dense neighbour ended at 0.19 ohm on the victim's pads

**Failure.** The first check of the bundle's responses (toril/model.py bundle_responses) asked every crosstalk
step, victim RX pad per neighbour driver current, to end within 1 % of the victim's DC transimpedance. With the
bundle's network of toril/channel.py merged, the FEXT dense layout stopped the model at tt (blocks of `python3
bench/model.py --corner tt`, model): the step from neighbour 1 ended at -0.108, -0.083 and +0.191 ohm, the same on
all three victim pads. The first code-against-NRZ figure also read the crosstalk on single pads, which carries
that level.

**Cause.** The three values of each column are equal, so the level is common mode. The victim's common mode has
no DC path in the network: its driver end is a current source with c_out and the pads, and its star reaches ground
only through rt and ct. A neighbour's differential voltage change therefore leaves a charge on the victim's
floating common mode through the lines' mutual capacitance, and the 4 ns step shows it as a level. The comparators
never see it (every difference of the step's end is below 1e-4 ohm), and the TX common-mode loop that holds the
real level is far slower than a symbol.

**Fix.** The check reads the step's end on the comparator differences (CROSS_DC_TOL, 0.1 % of the victim's DC
transimpedance), and every crosstalk figure is taken on the differences, the code against NRZ of datasheet section
16.6 included. The model gives no single-pad crosstalk figure.
