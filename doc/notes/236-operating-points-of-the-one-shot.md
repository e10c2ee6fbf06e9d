# 236 operating points with the new one-shot: no point, or its mid-rail point

**Failure.** With the one-shot of doc/notes/220-224 and the hold of 235 (schematic, transistors):
- `python3 bench/model.py --corner ss_hot` stopped in the blocks' cmp_walk_op: "no operating point under any of
  its options" (KLU, Sparse, rshunt 1e8: each "Timestep too small").
- `python3 bench/rx_timing.py --corner C`, its operating point solved alone at the default tolerances before the
  transient: one nominal copy found no point at tt with KLU and at ss_cold with Sparse ("trouble with node
  iin_0"); all 30 copies in one deck took more than 7 minutes at ff_hot and ff_cold; and at ff_hot and ff_cold the
  nominal copy's point was rck 0.35 V, rckk 0.41-0.44 V, m 0.56 V, so every copy started mid-pulse: the first
  pulses were 9-15 ps wide and the run counted 2 rdat and 4 divider errors that were the start's.

**Cause.** tdd's loop rck -> m -> rst -> rck is three inversions with a DC point near mid-rail beside its rest
state (doc/notes/223). An `op` analysis does not take the cell's `.ic v(rckk)`, so gmin and source stepping
either fail near it or land on it. The 8-stack input diode adds nodes that gmin stepping moves slowly.

**Fix.** Every `op` that holds tdd has rckk held at vdd by a source, the rest state: bench/blocks.py REST in
cmp_walk_op, the lane's logic pre-run (bench/lane.py, checked at ff_cold and ss_hot: rck 0.0 / 0.013 V, rckk and m
at vdd), and rx_timing's nominal copy. rx_timing solves bias_rx alone, then one nominal copy from it, then each
copy in a deck of its own from the nominal point, and checks that every copy is at rest (rck under 0.1 vdd, rckk
over 0.9 vdd) before its transient starts from those points by .ic. With it, `.ci/run` on a clean clone of 1cc755c
ran every model, lane and rx_timing bench at five corners (rx_timing 29.2 CPU minutes over the five).
