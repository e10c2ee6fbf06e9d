# ======================================================================================================
# Makefile: the lane's benches, tests and sign-off
# ======================================================================================================
# Needs ngspice (with OSDI), the ASAP7 kit under $(PDK_ROOT) and the sign-off command `signoff` on PATH.
# Python packages go into a venv here (.venv).
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PY := $(VENV)/bin/python
# Benches and signoff call python3: the venv's comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt

.PHONY: all venv lane lane-supplies lane-tt-tx735-rx665 lane-tt-tx665-rx735 test pytest signoff channel channel-cost tables
.PHONY: benches drv-channel tdd-cw-ccw enc-window crossings clean model logic lane-race flow

all: lane

# ---- venv -------------------------------------------------------------------------------------------

$(VENV)/.done: requirements.txt
	@echo "venv: installing the packages of requirements.txt into $(VENV), about a minute" >&2
	python3 -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# ---- lane -------------------------------------------------------------------------------------------

# The lane at one corner (the typical by default), transistors, PRBS7 through the bundle's channel between two
# neighbours sending from the same die (FEXT, datasheet section 16.4); prints its figures.
# This is signoff's lane bench run by hand (run folder build/run/lane-$(CORNER)); `signoff sim signoff/toril.toml
# lane --corner tt` runs the same bench and judges its rows. It says on stderr which phase it is in.
lane: venv
	$(PY) bench/lane.py --corner $(CORNER)

# The lane at tt with the two dies on different supplies (design review R4), each end at the other's extreme:
# TX 0.735 V with RX 0.665 V, and TX 0.665 V with RX 0.735 V; prints each run's figures (make -j2: side by side).
lane-supplies: lane-tt-tx735-rx665 lane-tt-tx665-rx735
lane-tt-tx735-rx665: venv
	mkdir -p build/run
	$(PY) bench/lane.py --corner tt --vdd-tx 0.735 --vdd-rx 0.665 --out build/run/$@ > build/run/$@.txt; \
		s=$$?; echo "== $@"; cat build/run/$@.txt; exit $$s
lane-tt-tx665-rx735: venv
	mkdir -p build/run
	$(PY) bench/lane.py --corner tt --vdd-tx 0.665 --vdd-rx 0.735 --out build/run/$@ > build/run/$@.txt; \
		s=$$?; echo "== $@"; cat build/run/$@.txt; exit $$s

# ---- the lane among its neighbours ------------------------------------------------------------------

# The lane between two neighbours (datasheet section 16), by hand: each run's figures in build/run/ARRANGEMENT/
# CORNER.txt. lane-fext and lane-alone: the victim between two FEXT neighbours and the lane alone on the same supply
# network at $(BUNDLE_CORNERS) (about 10-25 CPU minutes a run; make -j2). lane-next: the neighbours sending from the
# receive die (NEXT) at ss_hot and ff_hot. lane-cost: FEXT and alone at $(CORNER) started together (make -j2
# lane-cost), then the ratio of their simulator CPU seconds.
BUNDLE_CORNERS ?= tt ss_hot ss_cold ff_hot ff_cold
LANE_FEXT := $(addprefix lane-fext-,$(BUNDLE_CORNERS))
LANE_ALONE := $(addprefix lane-alone-,$(BUNDLE_CORNERS))
LANE_NEXT := lane-next-ss_hot lane-next-ff_hot
.PHONY: lane-fext lane-alone lane-next lane-cost lane-cost-fext lane-cost-alone $(LANE_FEXT) $(LANE_ALONE) $(LANE_NEXT)
lane-fext: $(LANE_FEXT)
lane-alone: $(LANE_ALONE)
lane-next: $(LANE_NEXT)
$(LANE_FEXT) $(LANE_ALONE) $(LANE_NEXT): venv
	@a=$$(echo $@ | cut -d- -f2); c=$$(echo $@ | cut -d- -f3-); mkdir -p build/run/$$a; \
	echo "lane: $$a at $$c (build/run/$$a/$$c)" >&2; \
	$(PY) bench/lane.py --corner $$c --arrangement $$a --out build/run/$$a/$$c > build/run/$$a/$$c.txt; \
	s=$$?; echo "== $@ (exit $$s)"; cat build/run/$$a/$$c.txt; exit $$s
lane-cost: lane-cost-fext lane-cost-alone
	@f=$$(sed -n 's/^sim_cpu_s = //p' build/run/cost/fext-$(CORNER).txt); \
	a=$$(sed -n 's/^sim_cpu_s = //p' build/run/cost/alone-$(CORNER).txt); \
	test -n "$$f" -a -n "$$a" || { echo "lane-cost: a run gave no sim_cpu_s" >&2; exit 1; }; \
	echo "sim_cpu_s_fext = $$f"; echo "sim_cpu_s_alone = $$a"; \
	echo "cpu_ratio = $$(python3 -c "print(round($$f / $$a, 3))")"
lane-cost-fext lane-cost-alone: venv
	@a=$$(echo $@ | cut -d- -f3); mkdir -p build/run/cost; \
	$(PY) bench/lane.py --corner $(CORNER) --arrangement $$a --out build/run/cost/$$a-$(CORNER) \
		> build/run/cost/$$a-$(CORNER).txt

# ---- model, logic and flow --------------------------------------------------------------------------

# The statistical model at one corner: the blocks measured on transistors, then the model's figures.
model: venv
	$(PY) bench/model.py --corner $(CORNER)

# The logic bench: cocotb on Icarus, every case, `failures = N`.
logic: venv
	$(PY) bench/logic.py

# The logic through the stock ORFS flow on asap7 (flow/), routed slack at both corners and DRC; run folder
# build/run/flow. FLOW_HOME names the ORFS flow folder.
flow: venv
	$(PY) bench/flow.py

# ---- design review benches --------------------------------------------------------------------------

# Second review, case 4: one lane at tt with wire A 8 ps late at the receiver and the seeded comparator mismatch
# (the race of the false winner on transistors; not in CI). Prints the lane's figures.
lane-race: venv
	mkdir -p build/run
	$(PY) bench/lane.py --corner tt --skew-ps 8 --out build/run/lane-race-tt > build/run/lane-race-tt.txt; \
		s=$$?; cat build/run/lane-race-tt.txt; exit $$s

# Each block's short bench at the crossed corners (toril/crossings.py); writes doc/crossings.md.
crossings: venv
	$(PY) bench/crossings.py --jobs 4

# ---- tests and sign-off -----------------------------------------------------------------------------

# The project's tests, then the whole sign-off (every bench at every corner, and the planted faults).
test: pytest signoff

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	signoff run signoff/toril.toml

# ---- channel and tables -----------------------------------------------------------------------------

# The channel model: writes model/channel.sp, the bundle's ladders model/channel_bundle_{shielded,dense}.sp and
# doc/plots/channel_loss.png, prints the losses and the bundle's crosstalk (about 1.5 CPU min).
channel: venv
	$(PY) -m toril.channel --report

# CPU of a 20 ns transient of the bundle's ladder against the lone ladder, two runs side by side (about 40 CPU s).
channel-cost: venv
	$(PY) -m toril.channel --cost

# gm/ID and delay tables of the kit (doc/tables/).
tables: venv
	for c in tt ss_cold ff_hot; do $(PY) bench/gmid.py --corner $$c || exit 1; done
	for c in tt ss_cold ss_hot ff_hot; do $(PY) bench/delay.py --corner $$c || exit 1; done

# ---- doubled wire loads -----------------------------------------------------------------------------

# Doubled wire loads (wscale 2; design review R11): the lane, the offset bench and the model at every corner, by
# hand (not in CI: about 40 minutes on 8 cores with make -j8). Each run's figures in build/run/doubled/BENCH-CORNER.txt;
# doc/datasheet.md section 12 sets them beside the sign-off's wscale-1 figures.
DOUBLED_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
DOUBLED := $(foreach b,lane offset model,$(addprefix doubled-$(b)-,$(DOUBLED_CORNERS)))
.PHONY: doubled $(DOUBLED)
doubled: $(DOUBLED)
	@for f in $(DOUBLED); do echo "== $$f"; cat build/run/doubled/$${f#doubled-}.txt; done
$(DOUBLED): doubled-%: venv
	@mkdir -p build/run/doubled
	@b=$$(echo $* | cut -d- -f1); c=$$(echo $* | cut -d- -f2-); \
	echo "doubled: $$b at $$c, wscale 2 (build/run/doubled/$*)" >&2; \
	$(PY) bench/$$b.py --corner $$c --wscale 2 --out build/run/doubled/$* > build/run/doubled/$*.txt; \
	s=$$?; echo "doubled: $$b at $$c ended, exit $$s" >&2; exit $$s

# ---- short benches ----------------------------------------------------------------------------------

# The design review's lane findings, each on its short bench at $(CORNER).
benches: drv-channel tdd-cw-ccw enc-window
drv-channel: venv
	$(PY) -m toril.spicerun bench/drv_channel.sp --corner $(CORNER)
tdd-cw-ccw: venv
	$(PY) bench/tdd_cw_ccw_check.py
enc-window: venv
	$(PY) bench/enc_window.py --corner $(CORNER)

# des's stage-2 and stage-3 latches on div x3 and a PRBS7, the lane's seeded mismatch, at $(CORNER) and wire-load
# multiple $(WSCALE) (design review R14; about 2 CPU minutes a run; by hand, not in CI).
WSCALE ?= 1
.PHONY: des-keep
des-keep: venv
	$(PY) bench/des_keep.py --corner $(CORNER) --set wscale=$(WSCALE) --out build/run/des_keep-$(CORNER)-w$(WSCALE)

# ---- clean ------------------------------------------------------------------------------------------

clean:
	rm -rf build
