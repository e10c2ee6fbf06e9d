# 087 bench/rx_back.sp clocked the dividers with the old rckd

**Failure.** bench/rx_back.sp stood in for sdly with an ideal source: rckd = rck 30 ps later, high pulses of
20 ps. Since the one-shot tdd and the three-inverter sdly, rckd is rck inverted and 11-18 ps late: low for the
pulse (15-22 ps) and high for the rest of the UI, and div1 toggles on its rise, at the fall of rck. The bench
clocked the dividers on a waveform the receiver no longer makes (short high, long low), so its 0 errors said
nothing about the divider's low-time need, which is now the tight one.

**Cause.** The bench was written for the first-cut tdd/sdly and not updated with them.

**Fix.** The deck drives sdly itself (spice/sdly.sp) from an ideal rck of 18 ps pulses (13 ps flat, 5 ps
ramps), so div1 sees sdly's real edges and drive; it also measures rckd at div1's pin. At tt: rckd low
18.4 ps, rck fall to rckd rise 12.6 ps, 0 errors in 184 bits, q 32.9-50.5 ps after rck1g6 falls, 0.080 mW
(python3 bench/rx_back_check.py --corner tt; the other corners in the deck's header).

The figures at the other corners, once in the deck's header, are now in datasheet section 3.13.
