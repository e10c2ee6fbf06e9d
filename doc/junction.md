# TORIL junction areas of the transistors

Every transistor of the cells and benches carries its source and drain junction area and perimeter (asej, adej,
psej, pdej). The ASAP7 model cards set bulkmod = 1 and no junction parameters of their own, so BSIM-CMG's defaults
apply (CJS = 5e-4 F/m², CJSWS = 5e-10 F/m, CJSWGS = 0, PBS = 1 V), and a junction exists only where the instance
gives its geometry. The kit's cell netlists leave the areas out because their layout extraction adds the drain
capacitance; this pre-layout design has no extraction, so the areas come from the rule below.

## 1. Geometry

The figures come from the model card (tfin, hfin) and from the kit's design rule manual ("ASAP7 PDK Design Rule
Manual", release 1p7, section 3.3 "FIN Design Rules" and section 3.4 "GATE Design Rules").

| quantity | value | source |
|---|---|---|
| fin width tfin | 6.5 nm | model card |
| fin height hfin | 32 nm | model card |
| fin pitch | 27 nm | FIN.S.1 |
| gate pitch | 54 nm | GATE.S.1 |
| gate width | 20 nm | GATE.W.1 |
| source/drain length between two gates, L_sd | 54 − 20 = 34 nm | GATE.S.1, GATE.W.1 |
| active past the last gate | ≥ 25 nm | GATE.ACTIVE.EX.2 |

An outer source or drain is taken as long as an inner one (34 nm): in a cell row the active ends under the next
gate, a diffusion break one gate pitch away, which is more than the 25 nm minimum.

## 2. The rule

The junction of a fin's source or drain with the well lies at the fin's base, where the fin leaves the shallow
trench isolation. Its footprint is tfin × L_sd. The fin's walls above the isolation, hfin high, face the gate, the
spacer and the raised epitaxy rather than the well, so they add no junction. The edge under the gate is the
model's gate-side term (CJSWGS × Weff0 × NFIN, with Weff0 = 2·hfin + tfin), which is zero in this kit. Fins are
separated by isolation at their base, so area and perimeter scale with the fin count. The rule per fin is this.

| source or drain | area per fin | perimeter per fin |
|---|---|---|
| alone (one device) | tfin · L_sd = 2.21e-16 m² | 2·L_sd + tfin = 74.5 nm |
| shared by two devices of a series stack, each device's share | tfin · L_sd / 2 = 1.105e-16 m² | L_sd = 34 nm |

A node is a shared diffusion when it joins the source or drain of exactly two transistors of one polarity and
the same multiplier, and nothing else but wire load; a subcircuit port or a supply is never shared. Each device
of the stack carries half of the region at its own fin count. The fin count is nfin·nf; the multiplier m is
applied by the simulator.

At zero bias a 2-fin inverter's output carries 0.15 fF of junction capacitance (two drains of 2 fins, 149 nm of
perimeter each); the junction area adds under 1 aF, so the perimeter sets it.

## 3. Where it is applied

toril/junction.py holds the rule and writes it onto every transistor line (`python3 -m toril.junction --write
FILE`); bench/delay.py passes its generated deck through it. tests/test_junction.py checks the rule's per-fin
figures and that every transistor line of spice/ and bench/ carries it (`python3 -m toril.junction --check`).

With the areas, tdd's delay element D at tt went from 22.5 to 27.8 ps (`python3 -m toril.spicerun
bench/tdd_pulse.sp --corner tt`, schematic, the first-cut cell before and after).
