# 088 bench/o2_driver.sp: the ss_cold operating point, fixed with rshunt

**Failure.** `python3 -m toril.spicerun bench/o2_driver.sp --corner ss_cold` stopped at the transient's operating
point ("Transient op failed, timestep too small", "trouble with node iin"), doc/notes/026.

**Cause.** As in doc/notes/031 and 052: many nodes held only by off devices (three comparators' decision and DAC
stacks) and the TX bias and CM loop, which the stepping homotopies move together; at 0 C on the slow models the
nodesets of doc/notes/024 are not enough.

**Fix.** bench/o2_driver.py writes `.options rshunt=1e9` into the deck (1 G from every node to ground, at most
0.7 nA a node against 1-2 mA of line current and 1 uA trim LSB currents). The deck now runs at ss_cold:
v_diff_min_mv 98.25, drv_delay 50.6-52.1 ps, p_tx_uw 1375. At ss_hot the shunts move no figure by more than
0.5 uA or 0.13 ps (v_diff_min_mv 91.70 against 91.71 without them; pad_current_sum_max_ua 357.6 against 358.1).
(python3 bench/o2_driver.py; python3 -m toril.spicerun bench/o2_driver.sp --corner ss_cold, --corner ss_hot)
