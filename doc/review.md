# TORIL review table

The design review of the plan (design-review.md, in the shared folder beside the project) found 15 faults. This
table names, for each, the test or run of the project that covers it and its last result, or "pending" with the
part that will carry it. Results name the command that made them; "tt" is the typical corner.

| ID | finding (short) | covered by | last result |
|---|---|---|---|
| O1 | nothing placed the sampling edge after rdat | cell sdly; lane bench prints `sample_delay_min_ps`/`_max_ps` (`make lane`); `bench/tdd_pulse.sp` | tt, `signoff sim signoff/toril.toml lane --corner tt`: the sampling edge comes 24.7 to 28.3 ps after rdat settles (own rows: at least 15.6 ps plus the des latch's 2.3 ps setup, at most 37 ps), 0 of 381 bits wrong; at ss_cold 28.8 to 33.9 ps (`signoff run signoff/toril.toml`) |
| O2 | driver's falling step larger than rising, return current leaves the bundle | cell drv (+2/−1/−1 mA, CM loop), cell term (series R–C); `bench/o2_driver.sp` (`make o2`) | tt, `python3 -m toril.spicerun bench/o2_driver.sp --corner tt`: largest sum of the three pad currents through an edge 362 µA (the review estimated ~1000 µA for the first driver), common-mode dip at rs 7.3 mV (2.2 mV pp ripple in steady data), time between the two deciding comparators 13–17.5 ps with the rising wire's comparator first (the safe order); the drive delay is 33 ps, over its 20 ps budget (doc/notes/025) |
| O3 | model superposition on a switching network | current-mode TX (drv); rows eye_model_agreement, crossing_model_agreement | pending: the statistical model (bench `model`) is not built |
| O4 | tdd equations read as counter-clockwise | cell tdd with the terms written out; `bench/o4_tdd.sp` via `bench/o4_check.py` (`make o4`); planted fault tests/faults/swap_cw_ccw.patch ([[fault]] swap_cw_ccw; tests/test_o4.py) | tt, `python3 bench/o4_check.py`: o4 ok (6 cw pulses on cw, 6 ccw on ccw, none on the wrong output, rdat right after each step); the planted swap is caught (`pytest tests/test_o4.py`, passed) |
| O5 | de/do stability around the encoder's edges | cells ser, enc; `bench/o5_ser_enc.sp` (`make o5`) | tt, `python3 bench/o5_ser_enc.py --corner tt`: de setup/hold 37.3/114.9 ps at the ck6g4 fall, do 115.3/37.0 ps at the rise (≥ 30 ps each); at ss_hot the TX digital path fails its bit check (doc/notes/015), for the corners issue |
| M1 | chatter during calibration reaches the recovered domain | wta hold input; div and des reset; rx_rst in the lane bench | partial: `bench/tdd_pulse.sp` shows 0 rck pulses during hold (tt); the rx bench with the comparators at their trip points and the logic bench (FIFO re-centring) are pending |
| M2 | one slip shifts every later word, no way back | pending: logic (train_seq, rx_gear, regs slip counter) is not built |  pending |
| M3 | trim's input-referred size drifts with temperature | cmp: DAC unit current from the input pair's bias | pending: offset bench (row residual_offset_drift) not built |
| M4 | calibration level set by the far die | cmp cal switches tie inputs to vcal from bias_rx | pending: offset bench (far TX off against on) not built |
| M5 | first read after cal is stale | pending: logic (offset_cal) not built | pending |
| B1 | sampling 0.5 UI after rdat leaves too little setup | sdly places the edge ~25 ps after rdat; lane bench `sample_delay_*`; row timing_margin | lane part as O1 (24.7 to 28.3 ps at tt); the timing-margin row needs the model: pending |
| B2 | superposition residue with a switched TX | as O2 and O3 | pending with O3 |
| B3 | pulse too wide for the divider's low time | tdd D designed ~20 ps; div low-time need measured (`bench/div_char.sp`); rows rclk_width_min/max | tt: `python3 -m toril.spicerun bench/div_char.sp --corner tt`: div needs 4.5 ps of low time and a 9 ps pulse; lane pulse widths in the README's results (`make lane`); over corners the pulse leaves 15–22 ps (doc/notes/041), for the corners issue |
| B4 | DAC step error larger than one LSB | cmp DAC: 6 bits + sign, top 3 thermometer | pending: offset bench (largest step error) not built |
| B5 | a 254-bit window misses wire assignments | channel model (toril/channel.py, tests/test_channel.py); lane bench window of 381 bits (three PRBS7 periods) | channel: `make channel`, loss 2.47 to 2.54 dB at 6.4 GHz per line, `pytest tests/test_channel.py` passed (the ladder's pulse against the FFT of the scikit-rf S21); lane at tt (`signoff sim signoff/toril.toml lane --corner tt`): 0 of 381 bits wrong after alignment |
