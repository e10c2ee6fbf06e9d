# 038 vcal is not the wires' crossing level

Seen: bias_rx described vcal as the crossing common mode (V_H + V_L) / 2. The driver's levels at tt
(python3 -m toril.spicerun bench/drv_dc.sp --corner tt) are V_H = 328.5 mV and V_L = 179.9 mV with rs =
229.4 mV, so full transitions cross at 254.2 mV and half transitions (one wire leaving V_L while the other stays)
cross at V_L. vcal is 225.9 mV (schematic, python3 bench/offset.py --corner tt), which is rs.

Cause: the divider was sized to rs, the average of the three wires, and the comment named the wrong level.

Fix: the comment of spice/bias_rx.sp names rs. The offset bench calibrates at vcal, as the lane does, and measures
the residual at both crossing levels, derived from the driver's design (rs = 0.32 vdd + 5 mV, V_H = rs +
100 mV x rfac, V_L = rs - 50 mV x rfac); the figure is the worse of the two. On the first three samples at tt the
residual at V_L was the larger (2.1 against 1.3 mV).

Later: vcal moved from rs to midway between the two crossing levels, rs - 12.5 mV (note 039).
