# 026 bench/o2_driver.sp: no operating point at ss_cold

**Failure.** `python3 -m toril.spicerun bench/o2_driver.sp --corner ss_cold` stopped at the transient's operating
point ("Transient op failed, timestep too small", "trouble with node iin") after 34 s. The same deck ran at ss_hot
(v_diff_min_mv = 91.7, 172 s).

**Cause (not yet shown).** The symptom is note 024's: the three comparators' decision stages and the TX bias and
CM loop move together in the stepping homotopies; the nodesets of note 024 hold at tt and ss_hot but not at
ss_cold.

**Fix (next, not done).** Try `.options rshunt=1e9` (note 031) in bench/o2_driver.py's deck before changing the
nodesets.
