# 191 blocks: the trip sensitivities ran the trim decoder's 44 devices for nothing

**Failure.** The three sensitivity decks (`cmp_trip`, `cmp_trip_pos`, `cmp_trip_neg`: at code 0, +63 and -63,
each level, one servo point a device with +5 mV delvtrand) took 7.1 to 7.6 CPU s each at tt and ss_cold, 1035
points (3 ends x 3 levels x (1 + 114 devices)), 38 % of them on devices whose sensitivity read 0 or 2e-5 (one
step of the trip's printed resolution, 0.1 µV over 5 mV) at every level and end: the decoder's 42 devices (its
inverters, nor, nand and and-or gates) and the cal inverter's two.

**Cause.** A decoder device's drain and source are rails or decoder nets, which sit at a rail at every code
and drive only gates: its threshold moves a logic level by microvolts and no analog node.

**Tried.** The trip's sensitivity to every device from one small-signal solve (a source in series with each gate,
AC at low frequency or .tf): ngspice solves an operating point for every `ac` and `tf` analysis, so each device
would cost the same operating point as its +5 mV point does now, on a changed copy of the netlist; `sens`
stops on OSDI devices (doc/notes/190). Not kept.

**Fix.** `logic_devices`: the devices whose drain and source are both rails or nets that switch-level logic puts
at a rail at some code (the union over the 127 codes, cal held low) are not run; their sensitivity is 0 at every
level and end. 70 devices of 114 are run (639 points). On the measured figures (`python3 bench/blocks.py --corner C --parts
cmp,drv --out build/run/b2-C` against `python3 bench/model.py --corner C --out build/run/model-C-before`): every
sensitivity at tt and ss_cold the same within 2e-5 V/V, every nominal trip the same to 0.001 µV; the three decks
3.8 + 2.6 + 2.6 CPU s at tt and 4.0 + 3.9 + 4.0 s at ss_cold.
