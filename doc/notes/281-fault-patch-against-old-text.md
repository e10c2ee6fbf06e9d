# 281 faults: dac_sign_swap no longer applied after cmp.sp's comments were restyled

**Failure.** `.ci/run` on a clean clone of 82f3bbb ended with exit 2 after 2677 s: the sign-off's faults part
reported `error dac_sign_swap: patch exited with 1: 1 out of 1 hunk FAILED` on spice/cmp.sp, so no fault run
took place and SIGNOFF FAIL was printed. The spec part passed 28 of 28.

**Cause.** tests/faults/dac_sign_swap.patch was made against cmp.sp's text before the house-style pass. The pass
changed only comments, but it rewrote the three comment lines the hunk carries as context and moved the hunk by
15 lines, so patch found no place for it. tests/faults/swap_cw_ccw.patch still applied to spice/tdd.sp, with
fuzz 1 at an offset of -15 lines, for the same reason. Nothing ran the patches before the sign-off did.

**Fix.** Both patches made again against the files as they stand, with the same devices or ports swapped and
the same opening lines. tests/test_faults.py applies every patch of tests/faults/ to the project with
`patch -p1 --dry-run --fuzz=0` in `make pytest`, which CI runs before the sign-off, so a patch whose context has
moved fails in the first minutes of CI.

**Later.** tests/test_faults.py was removed again: signoff's fault item itself fails on a patch that does not
apply (as it did here), so the test repeated a check the sign-off makes. A moved patch now shows in the fault
item's error, as it first did.
