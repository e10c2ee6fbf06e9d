# 019 tx_digital_check: the last symbol of a short run counted as an error

**Failure.** The first `python3 bench/tx_phase.py --corner tt --jobs 2` reported 1 error in 27 symbols at three
of its eight points (ph3 = 99.0 and 177.1 ps, and ph1 = 230 ps), with no error at the points between them.

**Cause.** In each case the error was the last ck6g4 edge of the run: tx_digital_check.analyse samples the symbol
half a UI after the edge plus the clock-to-out delay, which lay past the run's stop time, so it saw the state
unchanged (a repeat) and counted it. The 11.5 ns tx_digital run never showed it because its last edges carry bits
past the end of the PRBS, outside the compared stretch.

**Fix.** analyse drops the ck6g4 edges within 120 ps of the run's end. The same waveforms, analysed again
(`python3 bench/tx_phase.py --corner tt --reuse`), give 0 errors at all eight points.
