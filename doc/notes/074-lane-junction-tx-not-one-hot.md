# 074 Lane with the junction areas: the transmitter's wires were not one-hot

Seen: the tt lane on the cells with junction areas (spice/ as of 08:53 that day, bench phases ck3g2i +27 ps
and ck1g6i +87 ps) put two wires high, or none, for whole UIs (57-77 ps) from 0.80 ns on, at 13 places in the
first 6 ns. The eye was not measured ("not one wire high for 75 ps from t = 0.805 ns") and 180 of 381 bits were
wrong (`python3 bench/lane.py --corner tt --out build/run/lane-tt-jn0`, the slow deck, ideal data sources). The
same happened with the data behind 5.4 kohm (`python3 bench/lane.py --corner tt --words 8`, KLU deck).

Cause: the cells, not the bench. The same bench on the cells before the junction areas (git HEAD's spice/, the
same phases and sources) sends every symbol: 0 of 381 bits wrong, eye 124.8 mV (note 073). The junction areas
slowed every gate by about a quarter, so ser's and enc's windows against the fixed bench phases moved (the
contract in spice/ser.sp's header).

Fix: the bench phases were moved (ck3g2i +125 ps, ck1g6i +185 ps) while this was seen. With them
and the same cells, both `make -j2 lane-supplies` runs at tt (TX and RX at 0.735 / 0.665 V and the reverse)
sent all 381 bits right (eye 125.4 and 114.5 mV; note 075 for the second run's last point).

The contract with the lane bench, once in spice/ser.sp's header, is now in datasheet section 3.2.
