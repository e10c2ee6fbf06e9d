# 151 Offset: residual with the two dies at opposite supply extremes

**Question.** The transmitter and receiver are separate dies on separate supplies (each 0.7 V ±5 %, the
specification's range). The crossing levels follow the far transmitter's supply (rs = 0.32 vdd_tx + 5 mV; full
crossing rs + 25 mV·rfac, half crossing V_L = rs − 50 mV·rfac); vcal follows the receiver's (0.3094 vdd_rx,
spice/bias_rx.sp). At equal supplies both crossings lie 37.5 mV from vcal. With the receiver at 0.665 V and the
transmitter at 0.735 V, the full crossing lies 59.5 mV above vcal; with the receiver at 0.735 V and the
transmitter at 0.665 V, the half crossing lies 59.6 mV below it (the bench's levels against the schematic's
vcal_v below). The design review estimated about 63 and 67 mV. Calibration reads at vcal, and the residual counts
at the crossings. bench/offset.py ran both dies on the corner's one vdd, so the sign-off's run never tried this case.

**Change (bench/offset.py, by hand only).** `--vdd-tx V` takes the crossing levels from a transmitter on
supply V. `--vdd-rx V` runs the comparator and bias_rx (so also vcal, the code lines and the output's half level)
on V: the header's `.param vdd` is set to V, and the corner's process, temperature and rfac stay as they are. A
value outside 0.665 to 0.735 V, or a value that is not a number, fails. vdd_tx_v and vdd_rx_v are printed only
when given, and the output then says "NOT THE SIGN-OFF'S RUN". Without either option, the 10-sample tt run
(`python3 bench/offset.py --corner tt --samples 10 --out build/split/before10`, then `.../after10`) gives every
figure unchanged, sim_cpu_s aside (residual_offset_mv = 0.866455, trim_range_mv = 53.5558,
residual_drift_mv = 6.27294). Each deck and header of the two runs is the same byte for byte. Test:
tests/test_offset.py (known crossing levels at vdd_tx = 0.735 and 0.665 V, receiver header at 0.665 V; bad
values fail).

**Result** (schematic, tt process at 25 °C, 100 samples, seeds 1 to 100; each run made by the command in its
column, with `python3 bench/offset.py --corner tt` first):

| figure | equal, 0.70 V both | `--vdd-tx 0.735 --vdd-rx 0.665` | `--vdd-tx 0.665 --vdd-rx 0.735` |
| --- | --- | --- | --- |
| cm full / half crossing, V | 0.2540 / 0.1790 | 0.2652 / 0.1902 | 0.2428 / 0.1678 |
| vcal_v, V | 0.216537 | 0.205710 | 0.227364 |
| full − vcal / half − vcal, mV | +37.5 / −37.5 | +59.5 / −15.5 | +15.4 / −59.6 |
| residual_offset_mv | 1.887 | 1.976 | 2.013 |
| residual_full_mv / residual_half_mv | 1.319 / 1.887 | 1.976 / 1.251 | 1.104 / 2.013 |
| trim_range_mv | 53.56 | 50.84 | 55.97 |
| raw_offset_sigma_mv | 9.298 | 9.284 | 9.338 |
| cal_flagged | 0 | 0 | 0 |
| residual_drift_mv (at 105 °C) | 6.273 | 7.192 | 6.996 |
| trim_range_sigma | 5.76 | 5.48 | 5.99 |

The residual keeps the specification's 8 mV at both extremes, with 6.0 mV to spare (worst 2.01 mV, against 1.89 mV
at equal supplies). The crossing that lies about 59.5 mV from vcal is the worse of the two in each split run, but
it adds only 0.1 mV to the worst residual. The trim range follows the receiver's supply (50.8 mV at 0.665 V) and
keeps the row trim_range's 40 mV. The residual drift rises by 0.7 to 0.9 mV to 7.19 mV. That is under the
stretch row residual_offset_drift's 8 mV at tt with 0.81 mV to spare. The split was run at tt only. The
comparison is with the equal-supply run above, not with the datasheet ("Comparator offset and trim", section
7): its tt row (residual 4.04 mV, σ 15.0 mV) came before the latest changes to spice/cmp.sp.
