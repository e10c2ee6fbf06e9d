# 040 wta: slow set and a keeper fight in the first latches

**Failure.** The first wta (two cross-coupled inverters per wire, set stacks pulling nX low, reset stacks pulling
the old winner's output low against its 1-fin output pmos, one shared hold footer) took 30-40 ps to hand over
(`wta_set_ps` 29-39 ps in bench/tdd_pulse.sp at tt): the reset stacks fought the output pmos, and the fight
current through the shared footer weakened every stack. The second cut (outputs as state nodes, pmos set and nmos
reset 2-stacks, shared header/footer) still took 15-21 ps: its 1-fin rvt keeper inverters were as strong as the
3-series stacks, and the header added a third series device.

**Cause.** Ratioed writes: every handover had to overpower a full-strength device.

**Fix.** Keepers are 2-stacks of 1-fin rvt (~10 uA against ~60 uA stacks); hold moved into the comparator copies
(c_h = NOR2(c, hold), c_d = not c_h), so the stacks are 2 high; the reset stacks see each comparator one gate
before the set stack does, which keeps break-before-make without a fight on the new winner; tdd buffers its
inputs so each wta output carries 4 gate fins. Now 10.9-14.5 ps, two winners 0 ps, none 3-5 ps.

**Open.** The budget is 10 ps. The slow path is NOR2 (4 ps) then the 2-stack into ~0.8 fF of mostly its own
drains (~6-8 ps). Next: an output buffer after a lighter state node, or fewer stacks on each output.
