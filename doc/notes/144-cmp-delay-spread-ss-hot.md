# 144 cmp: delay spread at ss_hot still over the plan's 8 ps

**Failure.** With the headroom restored (doc/notes/140) the delay no longer depends on the common mode (the 28
cases at CM 0.15 and 0.30 V differ by under 2 ps), but the spread over the 28 cases of bench/cmp_delay.sp at ss_hot
stays over 8 ps. Schematic, `python3 -m toril.spicerun bench/cmp_delay.sp --corner ss_hot`:

| cut | loads, N3/N4 | Np3/Np4 | sign switch | worst (ps) | best (ps) | spread (ps) | power (mW) |
|---|---|---|---|---|---|---|---|
| before (30-fin tail, 16-fin pair at gm/ID 10) | 12 | 11 | 16 | 35.9 | 20.0 | 15.9 | 0.182 |
| 1 (bench counted from 0 V) | 16 | 8 | 16 | 36.6 | 18.9 | 17.7 | 0.160 |
| 2 | 12 | 7 | 6 | 32.4 | 21.2 | 11.2 | 0.159 |
| 3 (the cell) | 16 | 10 | 6 | 34.5 | 22.2 | 12.3 | 0.161 |

Cut 2 was the fastest but its trip moved 9 mV with the common mode (doc/notes/142).

**Cause.** What is left scales with the preamp's time constant: the overdrive (75 against 150 mV: 4-5 ps), the
start state (a full swing recovers from -150 mV, a half case starts 8 mV from the trip: ~5 ps) and the two paths
to x (out falling runs through N3 and Np3/Np4: ~2 ps). At gm/ID ~17.5 the pair's fT is ~125 GHz against 218 at
gm/ID 10, and the comparator draws 0.16 mW of the 0.35 mW allowed.

**Fix.** Not found in this cut. Next levers: more current at the same sizes (a base cell of 1.5-2 uA from bias_rx,
tail current up with it, LSB kept by the ratio), and a decision stage with both paths through the same number of
mirrors (doc/notes/033).
