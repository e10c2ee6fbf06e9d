# 271 bench/des_keep.py: four seeded copies in one deck had not ended after 18 CPU minutes

**Failure.** bench/des_keep.py runs div x3 + des under seeded mismatch, any number of copies side by side in one
deck (`--copies N`). Four copies in one deck had not ended after 18 CPU minutes.

**Cause.** Not measured further. One copy of div x3 + des takes about 2 CPU minutes at ss_hot.

**Fix.** One copy a deck (`--copies 1`, the default, with `--first K` for copy K's seeds). This was kept as a
line of the script's opening comment until its comments were cut to labels.
