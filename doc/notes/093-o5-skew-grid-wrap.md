# 093 bench/o5_ser_enc.py: enc_out_skew_ps carries a whole UI where txck's delay is near half a UI

**Failure.** At ss_hot_rc `python3 bench/crossings.py --blocks o5_ser_enc --corners ss_hot_rc` printed
enc_out_skew_ps 80.65 (1.7-3.0 ps at the other three crossings), while every bit and every de/do/dor window passed
(tx_bit_errors 0, every de/do/dor window >= 59 ps).

**Cause.** The script, not enc: it places each symbol edge against the source grid point nearest to the ck6g4 edge
that launched it (`np.round((ck - t0 - 6 ps) / UI)`). At ss_hot_rc txck's rising delay is 39.03-39.28 ps from edge
to edge, across UI/2 = 39.06 ps, so some edges round to one grid point and some to the next, and the spread takes a
whole UI (80.65 = 78.125 + 2.53 ps). Measured on the same waveforms (build/run/o5_ser_enc-ss_hot_rc), the symbol
edges' offsets from the source grid taken modulo one UI spread over 59.28..63.08 ps: 3.80 ps (measured the same
way: ss_hot 4.19, ss_cold_hv 2.96, tt 2.34 ps). The figure is reported only (no bound), so no pass or fail changed.

**Fix.** bench/o5_ser_enc.py now takes each symbol edge's offset from the source grid modulo one UI, about
their median. On the same waveforms (`python3 bench/o5_ser_enc.py --corner C --reuse`): 3.80 ps at ss_hot_rc,
2.34 at tt and 1.52 at ff_cold, as before the change where nothing wrapped. The bench was run again at
that crossing, a fresh simulation (schematic, transistors; `python3 bench/crossings.py --blocks o5_ser_enc
--corners ss_hot_rc --jobs 1 --out build/run/crossings-o5-ss_hot_rc.md`): enc_out_skew_ps 3.80, every other
figure of the row as before (tx_bit_errors 0, de/do/dor windows 59.27-89.25 ps, power_mw 0.0937).
doc/crossings.md carries that run's row.
