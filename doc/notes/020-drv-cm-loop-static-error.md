# 020 drv: the first CM loop left a 25 mV static error

**Failure.** The first TX common-mode loop was a PMOS pair with diode loads; the reference-side diode was the
master of the sinks' loop part (a proportional loop). With vref = 0.210 V the star sat at 0.235 V at tt
(bench/drv_dc.sp, `v_rs_mv_a`), and it moved by tens of mV with each change of the source current.

**Cause.** The line network has no DC path but the sinks, so the CM node integrates (I_source - I_sinks); but a
proportional OTA must leave an input error to carry any loop current other than its nominal one:
error = delta_I / G, with G = (gm/2) x mirror ratio ~ 4 mS. A 60-100 uA share away from nominal (the sinks at
|Vds| 0.1 V give ~20 % less per fin than the diode) is 15-25 mV.

**Fix.** A five-transistor OTA (mirror load) whose output vl integrates on Cc = 1 pF through Rz = 10 k
(zero at 16 MHz, loop unity gain ~100-170 MHz, vl pole ~3 GHz). No static error from the loop share; what is
left is the OTA's systematic offset, +5 mV at tt (vref 0.224 V, rs 0.229 V; `python3 -m toril.spicerun
bench/drv_dc.sp --corner tt`). The loop settles the idle-to-data step in ~2 ns (bench/o2_driver.sp).
