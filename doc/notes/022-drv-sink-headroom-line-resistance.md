# 022 drv: the channel's 20 ohm a line ate the sinks' headroom at V_L = 0.15 V

**Failure.** The plan's levels (V_L 0.15 V, V_H 0.30 V at the receiver, rs 0.20 V) assumed "some ohms" of
line resistance. model/channel.sp has R_dc = 10.1 kohm/m, 20 ohm for 2 mm: the low wire's TX pad sits
1 mA x 20 ohm below V_L, at 0.13 V, under the 0.15 V the sinks need (switch + sink; the sinks already run at
|Vds| ~0.1 V, the edge of saturation on ASAP7).

**Fix.** The CM loop's reference is vref = 0.32 vdd (68 k / 32 k): rs = 0.229 V, V_L = 0.180 V,
V_H = 0.328 V at tt; low TX pad 0.160 V (tt), 0.167 V (ss_hot), 0.155 V (ff_cold); high TX pad leaves
0.32-0.34 V over source + switch (`python3 -m toril.spicerun bench/drv_dc.sp --corner C`).

**Consequence for others.** The crossing level (V_H + V_L)/2 is 0.254 V at tt, not 0.225 V: bias_rx's vcal
(0.225 V) should follow, or the comparators' CMRR enters the residual offset budget (<= 2 mV allowed).
