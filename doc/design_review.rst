TORIL design review
===================

The plan was reviewed before any circuit by readers who had no part in it and were given only the requirements
and the plan. A second reading of the plan followed, then a review of the first-cut lane once it carried PRBS7 at
tt, and a review of the blocks whose architecture changed in the corners work (tdd, sdly, enc), by a reader given
only the specification, the plan and those three cells. Each finding below has its failing case, its severity
(high: data errors or a stuck lane at a corner the specification allows; medium: a margin below a budget of the
plan; low: a cost or a documentation fault), the fix or the reason for none, the test or run that covers it, and
its last result. Figures are schematic (transistors) unless marked model, and name the command that made them.

1. Review of the plan
---------------------

O: ordinary operation, M: limits, errors and mode changes, B: against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - O1
     - Nothing placed the sampling edge: the first divider edge came 10-25 ps after rck while rdat moves 5-15 ps
       after it, so the 1:2 latches closed on a changing rdat.
     - high
     - A sampling delay between rck and the first divider. Since the one-shot tdd (D1-D5) sdly is three inverters
       after rck's fall, so tdd's own capacitor-timed pulse places the edge.
     - lane bench ``sample_delay_min_ps``/``_max_ps``; bench/tdd_pulse.sp; own rows sample_after_rdat_min/max
     - Lane at the five corners (``python3 bench/lane.py --corner C``) in the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone): the edge comes 20.88 ps (ff_cold) to 34.06 ps (ss_hot) after rdat settles, own rows 17.9 and 37 ps met, and 0 of 381 bits are wrong at each corner.
   * - O2
     - A switch on the falling wire made the falling step larger than the rising one, current left the bundle on
       every edge and a common-mode dip rang at the open star.
     - high
     - drv is current-mode on all three wires (+2/-1/-1 mA) with a common-mode loop; term's series R-C at rs.
     - bench/drv_channel.sp (``make drv-channel``; named o2_driver.sp before)
     - ss_cold and ss_hot, ``python3 -m toril.spicerun bench/drv_channel.sp --corner C``: smallest difference between the high and a low wire 98.2 and 91.7 mV, sum of the pad currents through an edge 723 and 358 µA, drive delay 50.6-57.5 ps (over its 20 ps budget, a latency; doc/notes/025).
   * - O3
     - The model's superposition assumed one fixed network while the termination switched every symbol.
     - medium
     - Current-mode TX, so one fixed network; crossing-time agreement row added.
     - rows eye_model_agreement, crossing_model_agreement (bench lane)
     - Model on the lane's own bits in the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone) (datasheet section 11): eye height within 2.2-6.8 %, decision times within 1.32-2.55 ps rms at the five corners.
   * - O4
     - The tdd equations, written as a sum of W_next times WW_prev, read as counter-clockwise: every bit inverted.
     - high
     - The six terms written out in tdd.
     - bench/tdd_cw_ccw.sp through bench/tdd_cw_ccw_check.py (``make tdd-cw-ccw``, tests/test_tdd_cw_ccw.py; named o4_tdd.sp and o4_check.py before); signoff's fault swap_cw_ccw
     - tt, ``python3 bench/tdd_cw_ccw_check.py``: tdd_cw_ccw ok (6 cw pulses on cw, 6 ccw on ccw, none on the wrong output). The planted swap is signoff's fault item.
   * - O5
     - de and do cannot both be stable 100 ps around the encoder's edges; at most 39 ps each side.
     - high
     - Setup and hold per signal at its closing edge, 30 ps each side. With the junction areas that window was too
       small (doc/notes/016): do is retimed in enc at the ck6g4 fall, together with de (D-row review, enc).
     - bench/enc_window.py at each corner (``make enc-window``; named o5_ser_enc.py before)
     - ``python3 bench/enc_window.py --corner C`` at the five corners, on the cells of doc/notes/167 (do retimed with de at the fall): 0 of 121 bits wrong, smallest window 53.3 ps (do hold at the fall, ff_cold), datasheet section 6.
   * - M1
     - During calibration the comparators chatter at their trip points, tdd fires runt pulses and the recovered
       domain takes false edges.
     - medium
     - wta hold; div and des reset; rx_rst holds the recovered domain; FIFO re-centred at ALIGN.
     - bench/tdd_pulse.sp (no rck pulse while hold); logic bench case ``fifo_fill_every_phase``
     - tt to ff_cold, ``python3 -m toril.spicerun bench/tdd_pulse.sp --corner C``: 0 rck pulses during hold at
       each of the five corners. ``python3 bench/logic.py``: FIFO fill 4 words after ALIGN at each of 16 start
       phases of rck1g6, no flag; rx_rst and the recovered side's reset held until rck1g6 is seen running.
   * - M2
     - One wrong winner or one missed transition slips the framing for every later word, with no way back.
     - high
     - A slip in LINK_UP returns to ALIGN and counts.
     - logic bench case ``bit_slip_in_link_up``
     - ``python3 bench/logic.py``: a bit inserted and a bit deleted in LINK_UP, slip found after 22 words,
       relock within 188 words (bound 400), slip counter +1 on those lanes only.
   * - M3
     - The trim's input-referred size drifts with temperature while the threshold offset stays.
     - medium
     - DAC unit current from the input pair's bias; stretch row residual_offset_drift.
     - offset bench ``residual_drift_mv``
     - ``python3 bench/offset.py --corner C``, 100 samples, in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone): 6.24 mV tt, 4.56 ss_hot, 5.00 ss_cold, 6.89 ff_hot, 10.25 ff_cold, against the stretch row's 8 mV: missed at ff_cold, listed (signoff/pending: residual_offset_drift_stretch). The trim's LSB follows the pair's gm/ID (R9, K1).
   * - M4
     - Calibration tied the inputs to rs, which only the far die's driver sets.
     - high
     - cal ties inp and inn to vcal, a local level made by bias_rx.
     - offset bench, trim found with the far transmitter off against on
     - ``python3 bench/offset.py --corner C``, 100 samples: the code found with the pads at 0 V is the same or one code away on every sample at the five corners (``cal_far_tx_off_code_diff`` 0 or 1). The earlier 2-code finding came from the bench, which held the pads 30 mV apart (doc/notes/082); with the code kept on the low side of the toggle, a sample at balance no longer ends one code either side.
   * - M5
     - The first read after cal rises is stale, so half the comparators step the wrong way.
     - high
     - Wait 8 cycles, direction from three settled reads, stop on a toggle seen twice.
     - logic bench case ``stale_first_read``; the offset bench replays the algorithm on the transistor
       comparator's reads; planted fault cal_first_read
     - ``python3 bench/logic.py``: with every comparator's last data decision opposing its offset, all 24 codes
       equal toril.offset.calibrate()'s and lie within one code of the ideal. The planted first-read slip fails
       this case and the eight lanes' training.
   * - B1
     - Sampling 0.5 UI after rdat leaves about 14 ps on the setup side at the shortest UI at 1e-12.
     - high
     - Sampling 25 ps after rdat settles (16-37 ps at every corner); the model takes the setup side from two
       crossings.
     - row timing_margin (model); lane ``sample_delay_*``
     - ``python3 bench/model.py --corner C`` in the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone): setup side 18.59 ps (ss_hot) to 29.42 ps (ff_cold); timing margin 0.238 UI (ss_hot) to 0.272 UI (tt), met at every corner.
   * - B2
     - Superposition with a switched TX end gives a falling wire the rising shape: eye 25-35 % off.
     - medium
     - As O2 and O3.
     - rows eye_model_agreement, crossing_model_agreement
     - as O3.
   * - B3
     - With D up to 50 ps, the rck low time at the shortest UI is about 6 ps at ss_cold and a TSPC stage needs
       about 10 ps.
     - high
     - Pulse designed for 15-22 ps at every corner (own row rclk_width_divider); divider low-time need measured.
     - rows rclk_width_min/max, rclk_width_divider; bench/div_char.sp
     - In the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone): lane (``python3 bench/lane.py --corner C``) pulses 16.72 (ff_cold) to 20.21 ps (ss_hot) over the five corners; under mismatch (``python3 bench/rx_timing.py --corner C``) 16.38 to 21.40 ps; model (``python3 bench/model.py --corner C``) the divider's low time at the shortest interval exceeds its need by 22.99 ps (ss_hot) to 35.09 ps (ff_cold).
   * - B4
     - A near-weak-inversion unit source has about 34 % current spread, so binary major-carry steps reach 5-9 mV.
     - medium
     - LSB 1.0 mV, 6 bits + sign, top 3 bits thermometer, unit spread at most 5 %.
     - offset bench ``dac_step_error_mv``
     - ``python3 bench/offset.py --corner C``, 100 samples, the step into each code found, in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone): largest error 0.74 mV tt, 0.98 ss_hot, 0.69 ss_cold, 0.67 ff_hot, 0.48 ff_cold (LSB 0.92-1.21 mV); residual 1.29-3.26 mV within 8.
   * - B5
     - A 254-bit window shows each 7-bit history on two of the three wires only.
     - medium
     - Check window of three PRBS7 periods, 381 bits.
     - row bit_errors over 381 bits
     - 0 of 381 bits wrong at the five corners (``python3 bench/lane.py --corner C``).

2. Second reading of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - C1
     - The plan charged the latch's setup and hold to the wrong sides of the sampling edge, so a failing margin
       passed (0.26 UI was really 0.13 UI).
     - high
     - Sampling edge placed on the corrected sides; own row sample_after_rdat_min = 15.6 ps plus the des latch's
       setup (2.3 ps at tt, bench/des_latch.sp).
     - lane ``sample_delay_min_ps``; model hold side (edge after rdat less the latch's setup)
     - as O1; with des's latches rebalanced (window 10 -> 3 ps, doc/notes/130) the model's hold side is 19.57 ps (ff_hot) to 23.23 ps (ss_hot) in the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone).
   * - C2
     - Slip detection in LINK_UP relied on PRBS lock, which user data breaks at once.
     - high
     - A slip check on user data by an alignment marker; PRBS lock in test mode only; the far TX resends training
       while its peer is in ALIGN.
     - logic bench cases ``bit_slip_in_link_up``, ``user_data_no_false_slip``, ``two_ended_links``
     - ``python3 bench/logic.py``: marker 16'hE549 in one word of 32, slips found on user data; 10,172 words of
       user data a lane on eight lanes with no false slip; the far end sends training while its peer is in ALIGN.
   * - C3
     - A 35 ps pulse and an 18 ps divider need leave 3 ps at the shortest UI.
     - high
     - Pulse 15-22 ps at every corner, capacitor-timed one-shot (D1); own row rclk_width_divider.
     - rows rclk_width_min/max, rclk_width_divider
     - as B3.
   * - C4
     - No bench or model term shows the false-winner slip (A falls to within cca's offset of C before B rises).
     - medium
     - A race term in the timing margin and one skewed, mismatched transistor run.
     - model race term; one lane run with skew and mismatch (``make lane-race``)
     - Model in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone): with every rising wire 8 ps late and every trip at 8 mV the wrong comparator switches 80.7 ps or more after the decision at the five corners; with the run's residuals it switches at ss_hot only (149.4 ps). ``make lane-race`` (tt, wire A 8 ps late, seeded mismatch, codes from offset_cal, on the cells before doc/notes/140-166): 0 of 381 bits wrong, eye 117.8 mV.
   * - C5
     - No timing agreed where des hands q to the logic.
     - medium
     - des changes q on rck1g6's falling edge; the flow's input constraints take the measured delays.
     - lane ``q_delay_*``; own row q_after_rck1g6_fall
     - q 19.5 to 67.5 ps after rck1g6's fall over the five corners (``python3 bench/lane.py --corner C``) in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone), own row 250 ps met. The flow takes 19.6 to 63.9 ps, the q delays of an earlier lane run, as q's input delays (flow/toril.sdc), so the SDC's latest q is 3.6 ps earlier than the lane's at ss_hot; routed, the logic meets them with flow_setup +19.24 ps and flow_hold +14.73 ps in the same run.

3. Review of the first-cut lane
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - R1
     - No device carried junction areas, so no drain had junction capacitance and every delay was optimistic.
     - high
     - Per-fin areas from the kit's geometry on every device of every cell and bench (doc/junction.md).
     - tests/test_junction.py; every cell's figures re-measured
     - Applied to every transistor of spice/ and bench/ (``python3 -m toril.junction --check``); with them the first-cut TX lost bits at tt (doc/notes/016, 074) and tdd's pulse grew (doc/notes/046); both blocks were changed and the lane closes at the five corners.
   * - R2
     - d0..d7 came from ideal voltage sources.
     - low
     - Each data input behind 5.4 kohm (the kit's DFFHQNx1 output inverter at tt) with a 10 ps ramp and its wire
       load; the TX benches behind 2 kohm with 15 ps edges.
     - the lane bench's deck (bench/lane.py)
     - tt, the first-cut cells: every figure within 0.05 ps and 0.03 mV of the ideal sources (doc/notes/073).
   * - R3
     - ser works only in a window of bench-clock phases; the sources stay put over corners while the buffers slow.
     - high
     - bench/tx_phase.py prints the window at each corner; the lane's phases (ck3g2i +125 ps, ck1g6i +185 ps) sit
       inside it.
     - ``python3 bench/tx_phase.py --corner C``
     - ``python3 bench/tx_phase.py --corner C`` at the five corners: every point passes at tt; the lane's phases have at least 52 ps to the nearest failing point at tt and ff and 26 ps at ss.
   * - R4
     - The TX and RX are separate dies with separate supplies; vcal follows the RX supply while the crossing level
       follows the TX's.
     - medium
     - Lane runs with the two supplies at opposite ends (``make lane-supplies``); the offset bench calibrates
       against the crossing levels the driver sets.
     - ``make lane-supplies``; offset bench
     - tt, ``make -j2 lane-supplies``: see the datasheet, section 5. The offset bench's residual is at both crossing levels: 1.29-3.26 mV over the five corners in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone) (datasheet, section 7).
   * - R5
     - A test applied the planted swap_cw_ccw patch and ran its check, which is signoff's own fault check.
     - low
     - The test was removed; signoff run makes the check.
     - signoff run's fault item swap_cw_ccw
     - tests/test_tdd_cw_ccw.py keeps only the bench passing on the project.

4. Review of the blocks changed for the corners
-----------------------------------------------

tdd's recovered clock became a one-shot timed by a capacitor that a mirror of the bench-derived bias discharges;
sdly became three inverters after rck's fall; enc retimes do at the ck6g4 fall. The reader was given only the
specification, the plan and the three cells, ran nothing, and found no fault in enc.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - D1
     - The rck width has little room: 15.3 ps at ff_cold against the 15 ps floor and 21.7 ps at ss_hot against the
       22 ps own row; a bias mismatch of the single dbias diode moves D by about 1.2 ps per sigma.
     - high
     - None yet: the corners already carry the capacitor spread (cfac 0.9 at ff, 1.1 at ss), and a larger
       capacitor moves ss_hot over 22 ps. About half the width is still logic (doc/notes/046, three attempts).
     - bench/tdd_pulse.sp at five corners; lane rows rclk_width_min/max, rclk_width_divider
     - bench/tdd_pulse.sp on the cells of that review: 15.2-15.3 ps at ff_cold, 21.4-21.5 ps at ss_hot. Fixed later by R6 and R13: in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone) the lane gives 16.75-20.00 ps and the mismatch run 16.40-21.27 ps.
   * - D2
     - In a run of one direction at the shortest interval (56 ps), the WW hold (63.6 ps at ss_hot) may still be
       high when the wire after next wins, so the opposite term fires with the right one and rdat settles late.
     - medium
     - Not made: the hold's window (40 to 62 ps at ss_hot) is to be centred with the model's shortest interval;
       listed with the model's timing margin.
     - model (pending); a same-direction run at the 56 ps interval in bench/tdd_pulse.sp (not built)
     - Covered later by R14, the model's hold-race term: in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone) the hold race is 0.318 UI or more at wscale 1 and 0.182 UI at ss_hot with doubled wires, and the mismatch run has no rdat error at any corner. The same-direction run in bench/tdd_pulse.sp was not built.
   * - D3
     - The sampling edge sits 63 ps after the rck rise at ss_hot; with the next rdat change no sooner than 56 ps
       plus its settling, the setup side holds 15.6 ps only if the des latch's setup is at most 5 ps there.
     - medium
     - Not made: the des latch's setup at ss_hot and the setup side come with the model's timing margin.
     - bench/des_latch.sp at five corners; model (pending)
     - des latch at ss_hot (``python3 -m toril.spicerun bench/des_latch.sp --corner ss_hot``): setup 6.6 ps, hold 0.6 ps; the lane's edge comes 24.9 ps or more after rdat there, so 18.3 ps stays above the setup. The model's setup side, since built, is 18.59 ps at ss_hot in the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone).
   * - D4
     - tdd's 60 fF decoupling capacitor on dbias went to node 0, not to vss, so vss bounce on the RX die moved the
       mirror currents.
     - low
     - Capacitor moved to vss.
     - spice/tdd.sp
     - fixed (in the benches and the lane vss is node 0, so no figure moves).
   * - D5
     - The plan of record still describes rck = cw + ccw, sdly as a replica delay cell and enc's do taken at the
       rise.
     - low
     - The cells' comments, the datasheet (section 3) and this table describe the built blocks; the plan of record
       is not the project's file.
     - reading
     - the datasheet describes the one-shot, sdly and the retiming.

5. Review of the lane at five corners, the model and the logic
--------------------------------------------------------------

The sign-off was run on a clean clone, and cases the project had never run were added (other comparator seeds,
another pattern, a channel with more coupling, doubled wire loads); they stay unnamed. The model's figures are
estimates at 1e-12 with 1 ps rms on each crossing; the others are the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - R6
     - Timing closed with no room: timing_margin 0.179 UI at ss_hot (setup side 14.0 ps), rck 15.07 ps at ff_cold
       and 21.92 ps at ss_hot, the sampling edge 18.01 ps after rdat at ff_cold; the spread of rck's delay over
       the transition kinds (9.9 ps at ss_hot) and the comparator's delay spread (16 ps at ss) took the interval.
     - high
     - wta's reset stacks reordered so no mid node loads the rising winner (doc/notes/160) and its set delay
       matched for either later comparator (165): rck's delay spread 9.9 to 2.9 ps at ss_hot; div's q pull-up
       rvt (161); tdd's start pulse ends before the reset, so rck's fall no longer fights it (164); the
       comparator's input stage with headroom (140).
     - model bench at five corners; lane rows rclk_width_min/max, rclk_width_divider, sample_after_rdat_min/max
     - In the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone), benches model, lane and rx_timing: timing_margin 0.272 (tt), 0.238 (ss_hot), 0.270 (ss_cold), 0.251 (ff_hot), 0.252 UI (ff_cold), model; 0.204 UI or more with every trip at 8 mV. Lane: 0 of 381 bits wrong at every corner, rck 16.72 (ff_cold) to 20.21 ps (ss_hot), sampling edge 20.88 to 34.06 ps after rdat. Under mismatch rck keeps the 1 ps aimed at inside 15-22 ps except at ss_hot (21.40 ps, signoff/pending then: rck_width_room, closed by R16 in section 8), and its lowest peak is 0.934 of vdd at ss_hot, which meets the row rx_timing_rck_peak.
   * - R7
     - The model's residual offsets (0.8-1.8 mV) were a third to a half of the offset bench's (2.6-7.0 mV): its
       mismatch run had no DAC step mismatch and no change of offset between vcal and the crossings.
     - medium
     - Modelled: the trip at vcal, the full and the half crossing, each with its own sensitivity to every device,
       and each trim device counted only at the codes that switch it on; offset_cal runs at vcal and the residual
       is the worse crossing (doc/notes/155). The margin with every trip at 8 mV is printed beside it.
     - model bench (residual_offset_max_mv, timing_margin_r_limit_ui); tests/test_model.py, tests/test_blocks.py
     - Worst residual, model against the offset bench (``python3 bench/model.py --corner C``; ``python3 bench/offset.py --corner C``, 100 samples): in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone): tt 1.85 / 1.97, ss_hot 2.82 / 3.26, ss_cold 1.68 / 1.79, ff_hot 2.52 / 2.58, ff_cold 1.37 / 1.29 mV, within 14 % at every corner; on the comparator before R8 it was 4.74 / 4.04 mV at tt and 7.33 / 6.96 mV at ss_hot (doc/notes/155).
   * - R8
     - The comparator's PMOS pair left its tail about 0.1 V at 0.665 V and CM 0.30 V: the tail current fell by
       a third, the delay spread was 16 ps at ss, and the offset moved with the common mode (7.93 mV at the
       full-swing crossing at ss_hot on unseen seeds).
     - high
     - A 40-fin slvt pair in weak inversion (Vgs about −0.24 V) on a tail of 112 DAC base cells; 16-fin loads so
       the pair keeps its Vsd at CM 0.15 V (doc/notes/140, 142). A cut with 60 % more current was tried for the
       delay spread and not kept (145).
     - offset bench at five corners; bench/cmp_delay.sp (now counted from each comparator's own trip, 143)
     - Offset bench at the five corners in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone): residual 1.29-3.26 mV (at least 4.7 mV under 8, ss_hot the worst), raw σ 9.10-10.08 mV; tail Vsd 0.161 V at ss_hot and CM 0.30 V (0.094 V before), trip within -1.5 to +0.6 mV over CM 0.15-0.30 V at ss_hot (doc/notes/140, 142).
   * - R9
     - The trim LSB was a fixed current over the pair's gm (0.79-1.67 mV over the corners), so the smaller end of
       the range covered 3.1 σ of the raw offset at ff_cold; about one link in ten would stop in CAL_RANGE there.
     - high
     - Each DAC base cell is a copy of the tail's cells on the same line, so LSB = 2 / (112 gm/ID) follows only
       the pair's gm/ID; the larger pair and loads cut the raw offset (doc/notes/141).
     - offset bench: trim_range_mv and trim_range_sigma at five corners
     - Trim range, smaller end, against raw σ, in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone): tt 53.5 mV (5.8 σ), ss_hot 53.8 (5.3), ss_cold 46.9 (5.2), ff_hot 63.5 (6.5), ff_cold 48.1 (5.2); LSB 0.92-1.21 mV (0.79-1.67 before); no comparator flagged at any corner.
   * - R10
     - A comparator beyond the trim range made the offset bench ask for code -64 and stop with no figure.
     - medium
     - A flagged comparator is measured at its end code; cal_flagged and its residual are printed and the
       residual counts in the worst (doc/notes/150).
     - tests/test_offset.py (a log with one sample flagged at each end); ``python3 bench/offset.py --corner tt
       --samples 6 --beyond-range 3:110`` by hand
     - tests pass; the forced run flags sample 3 at -63 and prints residual_offset_mv 22.63 (the row fails, as it
       must); the sign-off's run (no option) prints the same figures as before on 10 samples at tt.
   * - R11
     - Doubled wire loads break the transmitter at ss_hot (179 of 381 bits wrong at wscale 2).
     - high
     - enc's bits are flopped at the ck6g4 fall and its state loop is a look-ahead flop with a whole period (the
       state two symbols on from both bits; the symbol between outside the loop); rst sets latches A and B and
       is released with the bits; ser's 4:2 stage is 2 fins (doc/notes/167). With the transmitter mended, the
       receiver's back end at ss_hot lost a one-UI winner's hold in tdd; its hold pull-ups are 2 fins
       (doc/notes/168).
     - ``python3 bench/enc_window.py --corner C --wscale 2``; ``python3 bench/model.py --corner ss_hot --wscale
       2``; ``make doubled`` (the lane, the offset bench and the model at wscale 2 at five corners)
     - o5 at wscale 2: 0 of 121 bits wrong at all five corners, state loop slack 41.8 ps at ss_hot (it did not
       close before), de/do windows 54 ps or more. The model at ss_hot, wscale 2: 0.152 UI (no figure before).
       The lane at wscale 2 (``make doubled``): 0 of 381 bits wrong at tt, ss_cold, ff_hot and ff_cold, 6 of 381
       at ss_hot (179 before), tdd's hold race on the lane's own edges (doc/notes/168); the pulse at ss_cold
       22.96 ps, over the project's 22 ps. Later, in the release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone), the model at wscale 2 gives 0.174 UI or more, and the lane at wscale 2 on the cells of 1cc755c gets 0 of 381 wrong at ss_hot and ss_cold (datasheet section 12). Open: signoff/pending doubled_wires_lane_ss_hot, doubled_wires_rck_width_ss_cold.
   * - R12
     - Documents lagged the design: the bathtub plot, datasheet section 13, an 80.65 ps skew in doc/crossings.md,
       notes that named work items.
     - low
     - Plots remade from the runs the datasheet cites; section 13 rewritten; the ss_hot_rc row run again
       (enc_out_skew_ps 3.80 ps, doc/notes/093); the notes reworded, every figure kept. bias_tx and bias_rx carry
       a wire load on iin; bench/des_latch.sp gave the same setup and hold with Sparse as with KLU at tt and
       ss_hot; bench/cmp_delay.sp starts every case from the comparator's own trip.
     - reading; ``python3 bench/crossings.py --blocks enc_window --corners ss_hot_rc``
     - done.

6. Review of the comparator's new input stage and trim
------------------------------------------------------

The comparator's input stage and trim DAC changed (R8, R9). The reader was given only the specification, the plan
and the two cells (spice/cmp.sp, spice/bias_rx.sp), ran nothing, and worked each case from the cells' figures.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - K1
     - The LSB follows the pair's gm/ID, which falls as the temperature rises (0.92 to 1.11 mV from ss_cold to
       ss_hot, 0.93 to 1.21 mV from ff_cold to ff_hot): a code found at one end of 0-105 °C misses by a fifth to
       a third of the offset at the other.
     - medium
     - None yet: a unit current set by a replica pair's gm and a fixed voltage would hold the LSB. The drift is
       the stretch row residual_offset_drift (signoff/pending); the calibration runs at the lane's own
       temperature.
     - offset bench: residual_drift_mv
     - residual_drift_mv 4.56-10.25 mV over the five corners in the sign-off run of 1cc755c (``signoff run signoff/toril.toml`` by ``.ci/run`` on a clean clone), over 8 mV at ff_cold only (stretch row; signoff/pending: residual_offset_drift_stretch).
   * - K2
     - The delay spread is over the plan's budget: 7.7 ps at tt and 12.3 ps at ss_hot against 4 ps per comparator
       and 8 ps of wire-to-wire skew.
     - medium
     - Three cuts of the current and sizes (doc/notes/144, 145) reached 11.2 ps at ss_hot at the cost of the
       trim range; the cell keeps 12.3 ps. The model takes the comparator's measured delays on its own pad waves,
       so the spread is inside the timing margin it reports.
     - bench/cmp_delay.sp at five corners; model bench
     - ``python3 -m toril.spicerun bench/cmp_delay.sp --corner C``: spread 7.7 (tt), 12.3 (ss_hot), 10.0 (ss_cold), 8.1 (ff_hot), 6.2 ps (ff_cold); the model's timing margin with these delays is in finding R6 (signoff/pending: cmp_delay_budget).
   * - K3
     - vcal follows the receiver's supply while the crossings follow the far transmitter's: with the dies at
       opposite extremes vcal sits 63-67 mV from a crossing instead of 37.5 mV.
     - medium
     - The offset bench takes the transmitter's supply by hand (--vdd-tx) so the residual is measured there.
     - ``python3 bench/offset.py --corner tt --vdd-tx 0.735 --vdd-rx 0.665`` and with 0.665 / 0.735
     - Residual 1.98 mV (TX 0.735 V, RX 0.665 V) and 2.01 mV (TX 0.665 V, RX 0.735 V) against 1.89 mV at equal supplies, 100 samples each, the worse crossing 59.5 mV from vcal (doc/notes/151).
   * - K4
     - Comments in the cell: the DAC base cell called deep weak inversion, a thermometer unit's current, the pass
       switch's gate drive at 0.665 V, and the plan's spread budget, were wrong.
     - low
     - Comments corrected.
     - reading
     - done.

7. Review of the receiver with room, the doubled wires and the flow
-------------------------------------------------------------------

The sign-off of 7cfa419 was run on a clean clone and cases the project had never run were added again (mismatch
on the receiver's timing blocks, other seeds, another pattern, more coupling, doubled wire loads). Findings R13
(the one-shot that makes rck under mismatch), R14 (the lane at ss_hot with doubled wires) and R15 (the sign-off's
cost) are below; what is still unmet of them stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result
   * - R13
     - The one-shot that makes rck had never seen mismatch: D's current came from iin through three mirror
       pairs, the last a 2-fin diode, about 20 % sigma; the receive timing path under the specification's
       mismatch (30 seeded copies) gave rck 11.69-29.71 ps over the corners, sigma 2.2-3.5 ps, and rck peaked at
       77-79 % of vdd. The lane mismatched only its comparators.
     - high
     - One 8-stack mirror pair from iin to D (bias_rx's input diode, tdd's Nmc), D's current steered rather
       than switched, m's capacitance an rvt gate (it does not ride the passive +-10 %), the keeper's pull-up
       released by rst (doc/notes/220-224). The lane deck carries seeded mismatch on every receiver block, des's
       35 latches each a copy of its own; the sign-off runs the mismatch run bench/rx_timing.py at five corners
       with its rows (width 15-22 ps, rck peak 90 % of vdd, no rck, rdat or divider error).
     - ``python3 bench/rx_timing.py --corner C`` (30 seeded copies); the lane at five corners in the sign-off
     - The release sign-off of a41e470 (``signoff run signoff/toril.toml --release``, empty HOME, clean clone): rck
       16.38-21.40 ps over the five corners under mismatch (sigma 0.31-0.36 ps; datasheet section 6.1), no rck,
       rdat or divider error; the lanes with every receiver block seeded 0 of 381 wrong, rck 16.72-20.21 ps. rck's
       lowest peak is 0.934 of vdd at ss_hot, over the 90 % asked, and ss_hot keeps 0.60 ps, not 1 ps, under
       22 ps (signoff/pending then: rck_width_room, closed by R16 in section 8).
   * - R14
     - With doubled wire loads at ss_hot the lane got 6 of 381 bits wrong while the model's stretch row read
       0.152 UI, met: the model had no term for the hold of the old winner. At ss_cold with doubled wires rck
       reached 22.96 ps.
     - medium
     - tdd's hold pull-ups 4 fins into 0.8 fF; the blocks bench reads the shortest win at which the hold still
       works and the model's margin takes the hold race (doc/notes/231-234). The lane's waves, with every
       receiver block seeded, put the wrong bits in des's second stage, not in tdd (doc/notes/230): des's first
       latches of stages 2 and 3 written in lvt (doc/notes/240-242).
     - ``python3 bench/model.py --corner ss_hot --wscale 2``; ``python3 bench/lane.py --corner C --wscale 2``
     - The model with the old cell: 0.024 UI at ss_hot and -0.123 UI at ss_hot with doubled wires, both rows
       failing with the lane; with the merged cells 0.238 and 0.174 UI (release sign-off of a41e470).
       The lane with doubled wires on the cells of 1cc755c (``python3 bench/lane.py --corner C --wscale 2``): 0 of 381 wrong at ss_hot and ss_cold, rck up to 21.46 ps; not run at tt, ff_hot and ff_cold on these cells (signoff/pending: doubled_wires_lane_ss_hot, doubled_wires_rck_width_ss_cold).
   * - R15
     - The sign-off cost about 450 CPU minutes and 82-94 minutes on 8 cores against the landing's hard 120
       minutes, so no further case fits and a machine with fewer cores would not land.
     - high
     - The blocks' measurement (doc/notes/190-197), the offset bench (200-204) and the flow's placement settings
       (205-209) cut; every bench prints its own CPU time and bench/cost_table.py makes the cost table; the flow's
       planted SDC fault aimed at a synthesis bench of minutes instead of a second whole flow (210). Every bench,
       corner, sample count, bit count, wire-load case and fault kept.
     - ``.ci/run`` on a clean clone (datasheet section 14)
     - 46 minutes and 276.5 CPU minutes on 1cc755c with the rx_timing bench added (51 and 298.8 on d0a0b5f, 82.2 and about 450 before), SIGNOFF OPEN on the row rx_timing_rck_peak; the release sign-off of a41e470 53.3 minutes and 288.6 CPU minutes on a machine that other runs shared, SIGNOFF PASS; the 45 minutes and
       250 CPU minutes are missed (signoff/pending: ci_wall_time, blocks_measurement_cpu, flow_cpu,
       lane_deck_time). The flow's detailed router was not made cheaper.

8. Review of the one-shot under mismatch, the cheaper sign-off and the release
-------------------------------------------------------------------------------

The sign-off of 339ecd5 was run on a clean clone (SIGNOFF PASS, 28 of 28, faults 4 of 4) and cases the project
had never run were added (unseen seeds on every receiver block, doubled wire loads). Findings R16 (the one-shot
and the divider with doubled wires), R17 (the flow's promise on q) and R18 (bench names and an ideal drive) are
below; what is still unmet of them stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result
   * - R16
     - With doubled wire loads the one-shot had no room: the receive timing mismatch run at ss_hot with doubled
       wires gave rck 20.48-23.02 ps and 8 divider errors, and the lane at ss_hot with doubled wires on unseen
       seeds rck up to 21.74 ps, 0.26 ps inside the project's 22 ps.
     - medium
     - The divider errors were the bench's count, not the divider: q toggles about 71.5 ps after rck rises (the
       pulse, sdly, then clock-to-q), and in three copies the next rck rise came 67.6-71.1 ps later, so the
       toggle fell into the next rck window (one window 0, the next 2). The count now takes one q toggle between
       each rising edge of the divider's own clock (rckd) and the next, which still counts a missed or double
       toggle, and prints the divider's latency (doc/notes/290). The width: at ss with doubled wires the start
       pulse outlasted the reset, and one mismatched 1-fin device spread its end over 18.6-25.8 ps; tdd's
       start-delay pull-down became a 2-stack of 2 fins, its set devices 18 fins, its rst inverter and reset
       device 24 fins (doc/notes/291, 293).
     - ``python3 bench/rx_timing.py --corner C`` and ``--wscale 2`` at ss_hot and ss_cold (30 seeded copies);
       ``python3 bench/lane.py --corner C`` and ``--wscale 2``
     - rx_timing with doubled wires: 19.08-21.54 ps at ss_hot (0.46 ps inside 22, not the 1 ps aimed at) and
       18.52-20.41 ps at ss_cold, no rck, rdat or divider error; at wscale 1 16.13-20.30 ps over the five
       corners, lowest peak 0.920 of vdd (ss_hot), no error. The lane with doubled wires at ss_hot 0 of 381
       wrong, rck 19.32-20.77 ps. Three attempts on the width at ss_hot with doubled wires are recorded
       (signoff/pending: doubled_wires_rck_width_ss_cold).
   * - R17
     - flow/toril.sdc promised des's q at most 63.9 ps after rck1g6's fall, but the lane gives 67.5 ps at ss_hot
       and 83.3 ps with doubled wires, so the routed logic's setup slack was taken against a promise the analog
       side did not keep.
     - medium
     - q's input delays from the lane's own extremes with doubled wires and 20 % room: 15.6 ps (19.5 ps at
       ff_cold) and 100.0 ps (83.35 ps at ss_hot with doubled wires), the reasons beside each number; the hardened
       lane's SDC (flow/lane/lane.sdc) the same (doc/notes/300).
     - flow bench; flow_synth bench
     - ``python3 bench/flow_synth.py``: +23.75 ps; ``python3 bench/flow.py --cores 3``: setup +19.24 / +153.23 ps
       (slow / fast), hold +43.23 / +14.73 ps, 0 detailed-route violations; q's own paths +89.50 ps of setup at
       the slow corner. The planted ck1g6 period in ns still gives -298.45 ps.
   * - R18
     - Benches carried the first review's case names (o2_driver, o4_tdd, o5_ser_enc); the receive timing mismatch
       run drove wta from ideal sources; tests/test_faults.py repeated signoff's own check that each planted patch
       applies.
     - low
     - The benches named for what they measure: drv_channel, tdd_cw_ccw (with tdd_cw_ccw_check.py, the fault
       swap_cw_ccw's command) and enc_window, with make targets of the same names; each copy's wta in the
       mismatch run driven by three stand-ins of cmp's output stage (its 4-fin lvt inverter and the out net's
       wire load) on 30 ps ramps (doc/notes/292); tests/test_faults.py removed.
     - ``python3 bench/tdd_cw_ccw_check.py`` on the project and on a copy with swap_cw_ccw.patch;
       ``python3 bench/enc_window.py --corner tt``; ``make pytest``
     - tdd_cw_ccw ok on the project, "cw and ccw swapped" with the patch; enc_window 0 of 121 bits wrong at tt.

9. Review of the bundle plan: crosstalk, repair and rate modes
---------------------------------------------------------------

The plan's section "Beyond the specification" (TORIL lane architecture) was read once by one reviewer hunting
faults of all three kinds, and revised (N1-N5). The bundle's crosstalk is built (datasheet section 16); lane
repair (N4) and the rate modes (N3) come after it, in the plan's order, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - ID
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result
   * - N1
     - The first crosstalk budget (10 mV at each comparator input) could take 20 mV from a comparator's
       difference with both neighbours acting on it, against an eye that keeps 13.7 mV over 75 at ss_hot; the
       same crosstalk on the two low wires adds to the 8 mV residual in the false-winner race, which no row
       gated; a random aggressor pattern meets the worst alignment only by chance.
     - high
     - The model superposes each neighbour's measured driver current through the bundle's victim-from-aggressor
       terms (toril/channel.py bundle network, toril/model.py), finds the worst history of each neighbour by a
       dynamic programme over its states and the worst phase; own rows xtalk_fext (<= 6 mV on a comparator's
       difference, shielded, FEXT), timing_margin_next (>= 0.2 UI) and false_winner (margin at 1e-12 >= 0); the
       specification's timing row reads the margin with FEXT neighbours. The transistor lane's neighbours send
       the bits and phase that toril.model.aggressor_stimulus finds worst.
     - model bench at five corners; lane bench (the middle lane of three) at five corners
     - Model (``python3 bench/model.py --corner C``): crosstalk 0.31-0.55 mV shielded FEXT (NEXT 0.32-0.51),
       6.1-11.2 mV in the dense layout (not used); timing margin with FEXT 0.237 UI at ss_hot (0.238 alone),
       with NEXT 0.237; false-winner margin 76.7 ps or more. Lane with neighbours (``make lane-fext``,
       schematic): 0 of 381 wrong at every corner, eye 88.1 mV at ss_hot (88.5 alone on the lone channel).
   * - N2
     - The lane deck's supplies were ideal sources, so no aggressor's ripple could reach the victim; a
       driver-only aggressor leaves out the clock buffers, serialiser and encoder that make ripple.
     - medium
     - Each die's supply through a stated network in every lane deck, the lane alone too (model/supply.sp:
       bumps 12.5 mOhm and 25 pH, the bundle's 200 pF decap with 50 mOhm, each lane's own 1 Ohm grid with 10 pF
       and 0.5 Ohm); the neighbours are whole transmitters on their own grid branches of the same die node; the
       energy row is the victim's own branch. The model says it carries no supply path
       (supply_path_modelled = 0).
     - lane bench alone and among neighbours (FEXT and NEXT) on the same network
     - The victim's vdd_tx moves by at most 0.29 mV with FEXT neighbours and its vdd_rx by 0.34 mV with NEXT
       ones (ff_hot); the victim's energy by 0.001 pJ/bit at most (datasheet 16.2, 16.4, 16.5).
   * - N3
     - In a slower mode the sampling edge stays a fixed 20-23 ps after rdat, so a 0.2 UI row fails at every
       corner; changing the receiver's bias with the mode would move the trims and the one-shot.
     - medium
     - The plan's fix (slower modes' timing rows in ps, the receiver's bias the same in every mode) is kept;
       the rate modes are not built yet.
     - —
     - not built.
   * - N4
     - A dead receiver never reaches ALIGN, so the lane that needs repair is never marked; a map inverted before
       word alignment would cross recovered clocks; time-outs in cycles stretch in slower modes.
     - high
     - The plan's fix (mark on a missing recovered clock, the map inverted after the FIFOs, time-outs in time)
       is kept; lane repair is not built yet.
     - —
     - not built.
   * - N5
     - The CI budget could not hold the new rows: the slower modes' lanes at every corner add 250-760 CPU
       minutes, and the neighbours' cost was a guessed 1.6 times.
     - medium
     - The deck with neighbours timed first against the lane alone, side by side at tt: 958.4 against 490.0
       CPU s, 1.96 times (datasheet 14.1); the bundle's ladder keeps 27 of 36 line pairs, the nine between the
       two neighbours dropped within the pulse test's 5 % (doc/notes/311).
     - ``make -j2 lane-cost CORNER=tt``; ``.ci/run`` on a clean clone (datasheet section 14)
     - See section 14 for the whole CI with the neighbours.
