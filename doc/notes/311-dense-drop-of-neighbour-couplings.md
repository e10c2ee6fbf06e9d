# 311 Dense bundle: the couplings between the two neighbours cannot all be dropped

**Failure.** The first bundle ladders left out all nine line pairs between neighbour 1 and neighbour 2 in both
layouts (27 of 36 pairs coupled). In the dense layout the ngspice pulse test put the FEXT into the victim from
neighbour 2's a 16.6 % of that term's peak (0.032 mV) off, 18.0 % of it from the drop alone (the network with
those pairs zeroed). Measured against the largest crosstalk of the dense bundle (neighbour 1's c, 0.84 mV) it is
0.6 %, which is how the first choice had been judged.

**Cause.** Neighbour 2 reaches the victim directly across the victim's ground line, and also through
neighbour 1: by the small couplings from neighbour 2 to neighbour 1 (inductive coefficient 0.002 to 0.005, through
the plane), then from neighbour 1's c into the victim's a, which in the dense layout lie side by side with no
ground between (0.23, as strong as within a lane). The direct FEXT is small (in one dielectric FEXT is only what
the loss and the pads leave), so the path through neighbour 1 is a large part of it. In the shielded layout that
path crosses a ground line once more, and dropping all nine pairs costs 2.0 % at most.

**Fix.** The drop rule is held per term: every victim-from-aggressor pulse (each of the six aggressor wires and
their sum, NEXT and FEXT) within DROP_BUDGET = 2.5 % of its own peak on the network, leaving the rest of 5 % to
the ladder's fit, which the ngspice test then holds at 5 %. `python3 -m toril.channel --drops` chooses the pairs
weakest first: all nine neighbour pairs in the shielded layout, only neighbour 1's a with neighbour 2 (three
pairs) in the dense one. The dense ladder keeps 33 of 36 pairs (8,274 elements against 7,272 shielded).
