# 013 ser/enc: de and do cannot be offset from each other

**Failure.** The plan (O5) places de's transitions a quarter ck6g4 period after the ck6g4 rise and do's a quarter
period after the fall. ser gets only ck1g6 and ck3g2 (ports fixed), whose edges all lie on one 156.25 ps grid,
so de and do (two 4:2 muxes on ck3g2) change together; no phase of the given clocks moves do alone.

**Cause.** A 78 ps offset between de and do needs a 6.4 GHz edge or a quadrature 3.2 GHz clock inside ser.

**Fix (chosen).** Both change together, midway between the ck6g4 rise (latch B closes on do) and the fall (latch
A closes on de): a quarter period after the rise, which is the plan's place for de and 39 ps after its own edge
for do. The windows are the same as the plan's: at tt de 37.3 ps before / 114.9 ps after the fall, do 37.0 ps
after / 115.3 ps before the rise (`python3 bench/o5_ser_enc.py --corner tt`); ck3g2i's source leads by +27 ps
and ck1g6i by +87 ps (ser.sp header). Open: the +-39 ps ceiling leaves 7 ps over the 30 ps limit, and enc's
de setup need (22 ps and more, bench/ser_char.sp) will take most of the rest at ss_hot; a do retiming latch on a
ck6g4 phase inside ser (a new port) would give both 78 ps.
