# 053 in a .control block, vdd is the node, not the header's parameter

**Failure.** bench/div_char.sp's first run judged every case failed: its swing test `qmax gt 0.9*vdd` made a
whole vector, not a number, and its measures with `val={vdd/2}` stopped with "cannot evaluate right hand side".

**Cause.** Inside .control, a bare name resolves to a vector of the current plot: `vdd` is v(vdd), the supply
node's waveform. The header's `.param vdd` is not visible there, and braces are not expanded in control lines.

**Fix.** The deck copies the parameter with `.csparam vddc={vdd}` and the control code uses `vddc` (or a `set`
variable made from it, since vectors do not survive a change of plot such as `linearize` or a new `tran`).
The same applies to every bench that reads the corner's supply in .control (des_latch, rx_back).
