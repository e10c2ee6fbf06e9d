# 036 Trim LSB differs between the two signs (open)

Symptom: python3 -m toril.spicerun bench/cmp_trim.sp --corner tt: LSB 1.00 mV for codes steered into d1
(sgn = 0) and 1.18 mV into d2 (sgn = 1): range +63.5 / -74.3 mV, least-squares LSB 1.08 mV, INL 3.6 LSB
against one line; the step error stays 0.20 LSB (thermometer carries included), and the cal flip code
equals the one predicted from the table.

Cause (suspected, not proven): the two load currents reach x through different paths. d2 pulls x down
through N4 directly; d1 pulls x up through N3 and the Np3/Np4 mirror, whose ratio at the trip point is
not exactly 1 (the Vds of Np3 and Np4, and of N3 and N4, differ with x at the inverter's threshold).
A current injected at d1 is weighted by that ratio, one injected at d2 is not.

Fix: not done in the first cut. Either a symmetric decision stage (also the cure of note 033), or steering
the DAC into the other node of each pair (inject at p for sgn = 0). Calibration is unaffected (it steps codes
until the output toggles); the residual budget uses the larger step (1.18 mV).
