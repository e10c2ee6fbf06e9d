# 126 lint: a loop variable hidden after inlining

**Failure.** `verilator --lint-only -Wall` on toril_logic (with every submodule) stopped on two VARHIDDEN warnings
in afifo.sv and prbs_chk.sv: their functions' `for (int i ...)` hid `unnamedblk1.i` of lane_logic, although each
module alone linted clean.

**Cause.** lane_logic's trim override loop (`always_comb for (int i ...)`) declared an unnamed block variable `i`,
and Verilator reports it against the functions of the submodules that it inlines into the same scope.

**Fix.** The loop variable in lane_logic is `k`. Every rtl/ file now lints clean on its own and as part of
toril_logic (the lint cases of bench/logic.py).
