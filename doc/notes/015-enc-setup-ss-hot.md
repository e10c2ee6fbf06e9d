# 015 enc: de setup fails at ss_hot (first cut is tt only)

**Failure.** `python3 bench/tx_digital_check.py --corner ss_hot`: tx_bit_errors = 21 of 117, clk_to_out_ps =
22.67 (budget 20; min 14.75). At tt the same deck has 0 errors and 13.75 ps.

**Cause (from figures, not yet shown by a run at ss_hot of the latch bench).** de reaches enc 31.6 ps before
the ck6g4 fall at ss_hot (`python3 bench/o5_ser_enc.py --corner ss_hot`, de_setup_ps; 37.3 at tt), while enc's
de -> AOI22 -> TG latch path needs 25.2 ps at tt through the db inverter (`python3 -m toril.spicerun
bench/ser_char.sp --corner tt`, enc_setup_need), about 35 ps at ss_hot if it scales like the inverter table
(7.5 -> 10.5 ps). Latch A then closes on a half-written bit: late or wrong symbols.

**Fix (next cut, not done).** Shorten the path: db from a second output of ser's de mux instead of an inverter
in enc, the decode inputs (sn_*) taken from q through an inverter instead of loading the storage node x, a 3-fin
AOI22; and/or give de more than the +-39 ps common window by retiming do inside ser on a ck6g4 phase (see 013).
