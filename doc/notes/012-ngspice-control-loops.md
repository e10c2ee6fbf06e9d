# 012 bench: latch setup/hold sweep in ngspice's control language

**Failure.** bench/ser_char.sp's first setup/hold sweep printed nonsense or errors: `let` vectors vanished after
`reset`/`run`, `a1 > hv` in a `let` wrote a file named hv, `alterparam ts = $v\p` read a variable `v\p`, and a
linear 1 ps scan over 60 values took over 20 minutes (each run ~15 s).

**Cause.** `let` vectors belong to the current plot and each run makes a new one; `>` and `<` are output
redirections in control lines; variable names are not ended by a backslash; measure names equal to node names
(e1, c1) clash with the node vectors of the new plot.

**Fix.** Loop state in `set` variables, values passed through `let m = ...` and `set x = $&m` in the same plot,
comparisons with `gt`/`lt`, parameters set in seconds, measure names prefixed `r_`, and a bisection (8 runs for
all four needs at once, 0.3 ps) instead of the scan.
