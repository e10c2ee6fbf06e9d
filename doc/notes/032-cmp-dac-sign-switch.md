# 032 Trim DAC sign switch squeezed the unit sources at full code

Symptom: at code +63, ts (the DAC's summing node) sat at 0.53 V while d1 was at 0.34 V: the sign switch,
pmos_lvt 4 fins, dropped 0.19 V and left the 4-stack unit sources only 0.17 V of Vsd, out of saturation,
so the top codes were compressed (found in an operating point of spice/cmp.sp at code 63, inp = inn).

Cause: the sign switch's Vsg is only the ts level (~0.4-0.5 V, its gate at 0 V), so a 4-fin lvt device is
near saturation at 63 uA, not a switch.

Fix: sign switches pmos_slvt 16 fins (ts 0.36 V at code 63 with +150 mV in, ~60 mV drop; the stacks keep
Vsd >= 0.3 V), unit enable switches pmos_slvt 1 fin. Checked by bench/cmp_trim.sp (trim_pos_mv,
trim_inl_max_lsb) at tt.
