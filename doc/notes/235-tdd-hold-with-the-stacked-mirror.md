# 235 tdd: the hold at 0.8 fF with the 8-stack mirror left rdat wrong in one copy at ff_hot

**Failure.** The cells of doc/notes/224 (the one-shot and its 8-stack mirrors on dbias) merged with tdd's hold of
doc/notes/232 and 234 (4-fin pull-ups into 0.8 fF): the receive timing mismatch run at ff_hot (`python3
bench/rx_timing.py --corner ff_hot`, 30 seeded copies, schematic) gave 2 rdat errors, both in copy 21, at
transitions 3 and 8 (A -> C, counter-clockwise: the term wc.WWa), rdat left at 1. Widths 16.72-18.39 ps, no rck or
divider error. Each helper's cell alone had passed there (doc/notes/224 with the 1.5 fF hold, 233 with the 8-fin
single-device mirror).

**Cause.** Both changes shorten the hold at ff: the 8-stack's junctions on ua, ub, uc make fX fall faster at first
(tdd_hold_ps at ff_hot 43.9 -> 35.9 ps with 1.5 fF, doc/notes/224), and 0.8 fF against 1.5 fF shortens it again:
the old winner's hold ran 31.2-36.6 ps at ff_hot, the term's two inputs overlapped 25.0 ps or more, and in copy
21 the A -> C term's pulse was too short for rdat's latch (the bound of doc/notes/234, found there at ss_hot with
doubled wires).

**Fix.** Cfa, Cfb, Cfc 1.0 fF. The same run: no rdat error at ff_hot (widths 16.71-18.37 ps, the term's overlap
26.2 ps or more, the worst copy's win need 20.9 ps) and at ff_cold (16.40-18.26 ps, 23.8 ps, 19.7 ps); at ss_hot
with doubled wires (`--wscale 2`) no rdat error and a worst win need of 44.3 ps, 7 ps under the model's shortest
interval there (51.5 ps); that run has 4 divider errors and rck up to 22.79 ps (signoff/pending
doubled_wires_rck_width_ss_cold). The model's figures with this cell are in datasheet section 11.2.
