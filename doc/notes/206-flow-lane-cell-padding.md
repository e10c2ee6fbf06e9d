# 206 flow: padding the lane's cells leaves more violations after the first routing pass

**Failure.** The lane's detailed router leaves 719 violations after its first pass and needs six more passes to
reach 0; those six took 6.5 of the 25.3 CPU min of its step (datasheet section 10.9). With one site of padding on
each side of every cell in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, PLACE_DENSITY 0.74 so that the padded cells fit: 72.7 % of the core; `make
-C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=build/run/lane-pad NUM_CORES=1 generate_abstract`, one thread, stopped in
the second pass), pin access took 50 s of CPU against 3 min 21 s without padding, but the first pass left 887
violations and took 8 min 46 s of CPU, against 719 and 7 min 23 s at four threads without padding.

**Cause.** The same cells and nets in the same 34.56 µm square: the padding spreads the cells' pins but packs the
white space, so the wires meet the same congestion on M2 and M3 with less room between the cells.

**Fix.** Not kept: the lane is placed without padding as before. What the padding saves in pin access (about 2.5 CPU
min) the first pass gives back, and it leaves 168 more violations to the passes after it.
