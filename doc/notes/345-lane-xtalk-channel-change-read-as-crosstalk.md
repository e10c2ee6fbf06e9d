# 345 lane_xtalk: the victim's own channel change read as the neighbours' crosstalk

**Failure.** bench/lane_xtalk.py took the victim's comparator differences of the lane among two FEXT neighbours
less the same of the lane alone, and datasheet sections 16.4 and 16.5 read the change (up to 2.36 mV at the
sampling phase on C−A and 3.54 mV anywhere at ff_cold, schematic) as the neighbours' crosstalk and the channel's. Set
against the model's FEXT peak-distortion bound of section 16.3 (0.55 mV on C−A at ff_cold, row xtalk_fext), it put a
row xtalk_bound_vs_lane in signoff/pending saying the bound was no bound. Its --model part agreed with the
transistors (2.41 mV), which seemed to confirm it.

**Cause.** The two runs differ in more than the neighbours. The lane alone runs on the lone channel
model/channel.sp, whose wire C lies at the open edge ([G A B C]); among neighbours the victim's three lines are the
bundle's, with wire C beside a ground line (section 16.1). That is a change of the victim's own channel, present
with the neighbours silent, and it moves B−C and C−A most, as the figures did. The --model part made the same
comparison: the lone network's responses on one side, the bundle's own response plus the crosstalk on the other,
so it agreed with the transistors for the same wrong reason.

**Fix.** bench/lane.py has a by-hand arrangement quiet (`--quiet`): the FEXT deck exactly, the neighbours held in
reset for the whole run as in the pre-run (reset high, clocks low, the first word), their encoders in state A and
their drivers steering a constant current. bench/lane_xtalk.py takes three runs, alone, quiet and among, and gives
among less quiet (xtalk_*: the neighbours' crosstalk and supply ripple), quiet less alone (channel_*: the victim's
own channel change) and among less alone (total_*); with --model the model's two parts split the same way (the
bundle's own response with the neighbours' symbols less with them holding state A; that less the lone response),
and it checks that the three runs have the same cells, victim bits and trim codes.

At ff_cold (`python3 bench/lane.py --corner ff_cold --quiet`, then `python3 bench/lane_xtalk.py --model
build/run/alone/ff_cold build/run/quiet/ff_cold build/run/fext/ff_cold`, schematic) the 2.36 mV on C−A splits into
1.79 mV of channel change and 0.58 mV of the neighbours' switching at the sampling phase; A−B / B−C / C−A give
0.35 / 0.37 / 0.58 mV for the neighbours against the bound's 0.29 / 0.29 / 0.55 mV. At ss_hot the neighbours give
0.15 / 0.15 / 0.28 mV, within the bound's 0.16 / 0.16 / 0.31. The model's superposition of the crosstalk alone
reaches the bound to within 0.8 % at every corner (model). So the bound is short of the transistors by 0.08 mV at
most, at ff_cold, where the supply ripple and the deck's resolution lie outside the model, not by 1.8 mV
(signoff/pending: xtalk_bound_vs_lane, rewritten; datasheet sections 16.4 and 16.5).
