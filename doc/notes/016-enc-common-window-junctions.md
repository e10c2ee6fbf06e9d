# 016 enc: de and do share one window, too short once the junctions are in

**Failure.** With the junction areas on every device the transmitter lost bits at tt as well as at ss:
`python3 bench/tx_digital_check.py --corner tt` gave 29 of 117 bits wrong, `--corner ss_hot` 27 of 65
(schematic, before this fix). At tt de changed 31.9 ps before the ck6g4 fall and do 41.1 ps after the rise
(from the run's waveforms, as bench/o5_ser_enc.py measures them), while enc's de -> AOI22 -> latch path needs
35.4 ps of setup at tt and more than 40 ps at ss_hot (`python3 -m toril.spicerun bench/ser_char.sp --corner tt`,
`--corner ss_hot`: enc_setup_need).

**Cause.** ser changes de and do together on the ck3g2 grid, and enc took de at the ck6g4 fall and do at the rise,
78 ps later, so the two windows shared 78 ps and neither could have more than 39 ps of setup with 39 ps of hold
on the other (note 013). The junction capacitance raised the setup need past that.

**Fix (architecture of enc).** do passes a retiming latch inside enc (enc_retime), transparent while ck6g4 is
high: it takes do at the fall, together with de, and a delay chain hands it to side B as dor 36 ps (ff_cold) or
more after the rise. Both de and do now change in the low half of ck6g4, away from the fall, so the bench phase
ph3 moves from 27 to 125 ps (ph1 from 87 to 185 ps). At tt de has 90.2 ps before the fall and 60.4 ps after it,
do 93.1 / 57.2 ps, dor 106.8 ps before the rise and 47.5 ps after it; over the five corners the smallest of these
is 36.3 ps (dor after the rise at ff_cold) (`python3 bench/o5_ser_enc.py --corner C`, with note 018's sizes).
ser and enc keep their ports. The state loop then limited ss_hot (note 018).
