CORNER ?= tt
BENCH ?= ring
BEHAVIOURAL ?=
VENV := .venv
PYTHON_BASE ?= python3.11
SIM := build/signoff/octant.sim
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: loop model noise-plots vco spur sim ring-alone crossings model-crossings plots logic logic-synth flow flow-plot test pytest signoff venv \
	ring-stage ring-stage-plot ring-ctl ring-layout ring-build datasheet sweeps

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# whole loop at one corner, then its lock plot
loop: venv ring-build
	-OCTANT_BEHAVIOURAL="$(BEHAVIOURAL)" signoff sim signoff/octant.toml loop --corner $(CORNER) \
		--out $(SIM).loop.$(CORNER)
	python3 -m octant.plot_lock $(SIM).loop.$(CORNER)/spec/loop/$(CORNER)/loop_trace.csv \
		doc/plots/lock_$(CORNER).png

# the blocks measured at one corner, the loop model fitted to them, its jitter and the logic's lock
# times, then the phase noise by source
model: venv ring-build
	signoff sim signoff/octant.toml model --corner $(CORNER) --out $(SIM).model.$(CORNER)
	python3 -m octant.plot_noise $(SIM).model.$(CORNER)

# the phase noise plots again from a model run's folder, e.g. make noise-plots RUN=/tmp/model-tt
noise-plots: venv
	python3 -m octant.plot_noise $(RUN)

# tuning curves of all bands at one corner, then their plot
vco: venv ring-build
	OCTANT_BANDS=all signoff sim signoff/octant.toml vco --corner $(CORNER) --out $(SIM).vco.$(CORNER)
	python3 -m octant.plot_vco $(SIM).vco.$(CORNER)/spec/vco/$(CORNER)/vco_curves.csv \
		doc/plots/tuning_$(CORNER).png

# the reference spur at one corner
spur: venv ring-build
	signoff sim signoff/octant.toml spur --corner $(CORNER) --out $(SIM).spur.$(CORNER)

# one bench at one corner while designing, e.g. make sim BENCH=bank CORNER=ss
sim: venv ring-build
	signoff sim signoff/octant.toml $(BENCH) --corner $(CORNER) --out $(SIM).$(BENCH).$(CORNER)

# the drawn ring's sign-off bench at one corner: the ring alone, free at codes 63 and 0 (signoff/ring.toml)
ring-alone: venv ring-build
	signoff sim signoff/ring.toml ring_alone --corner $(CORNER)

# the ring-side and PLL blocks at the crossings the sign-off corners leave out (outside CI)
crossings: venv
	signoff sim sweeps/crossings.toml crossing --out build/signoff/crossings
	signoff sim sweeps/crossings.toml pll_crossing --out build/signoff/crossings_pll

# the model bench at the four crossings (about 10 minutes a crossing, outside CI; doc/crossings.md)
model-crossings: venv
	signoff sim sweeps/crossings.toml model_crossing --out build/signoff/crossings_model

# the logic's cocotb bench around the behavioural plant (no corner)
logic: venv
	python3 -m octant.logic
	python3 -m octant.plot_logic build/logic/lock_trace.csv doc/plots/logic_lock.png \
		"make logic at $$(git rev-parse --short HEAD)"

# the logic through generic synthesis: fails on a latch or any other problem check finds
logic-synth:
	yosys -q -p "read_slang rtl/*.sv --top octant_logic; synth -top octant_logic; check -assert; stat"

# the logic through OpenROAD-flow-scripts to a routed GDS (sky130hd, slow and fast corners), then its
# timing, DRC, LVS and antenna checks; everything into build/flow
flow:
	NUM_CORES=2 flow/flow.sh

# the routed logic's picture (the flow's own) from the last make flow
flow-plot:
	convert build/flow/reports/sky130hd/octant_logic/base/final_all.webp.png -resize 450x450 -colors 64 \
		PNG8:doc/plots/logic_layout.png

# bank curves, the injection ramp and vtune in lock from the newest runs of the bank, release and spur benches
plots: venv
	python3 -m octant.plot_ring build/signoff doc/plots
	python3 -m octant.plot_spur doc/plots/spur_vtune.png $(SIM).spur.tt/spec/spur/tt \
		$(SIM).spur.ss/spec/spur/ss $(SIM).spur.ff/spec/spur/ff

# the drawn ring's stage cells (stage 1, stages 2 and 3, stage 4): Magic, Magic and KLayout DRC,
# netgen LVS against their lines of blocks/octant_ring.spice, into build/layout/
ring-stage:
	layout/ring_stage.sh build/layout

# the drawn ring's top cell: both subcells and octant_ring into build/layout, Magic's drc(full)
# (hierarchical and flattened), the kit's KLayout deck, netgen against blocks/octant_ring.spice less its
# cwire lines; fails on any DRC error or on anything but a unique match
ring-layout:
	layout/ring_top.sh
	layout/extract.sh

# the same build without judging it (the sign-off's DRC and LVS judge it): the GDS and the merged
# extraction that signoff/ring.toml and signoff/octant.toml name
ring-build:
	RING_JUDGE=0 layout/ring_top.sh
	layout/extract.sh

# the stage cell's picture from the last ring-stage build
ring-stage-plot:
	$(PYTHON_EXE) layout/plot_layout.py build/layout/octant_ring_stage.gds doc/plots/ring_stage.png

# doc/datasheet.md from the last sign-off runs' tables (make signoff or make test first)
datasheet: venv
	python3 -m octant.datasheet --chip build/signoff/octant --ring build/signoff/ring --out doc/datasheet.md

# long runs outside CI: the loop, ring, release and model benches at ss and -40 C, at ff and 125 C, and on
# a grid of supply and temperature at tt, every failure recorded in doc/sweeps.md (several hours on 8 cores)
SWEEP := build/signoff/sweeps
sweeps: venv ring-build
	-signoff sim signoff/octant.toml loop ring release model --corner ss --at temp=-40 --out $(SWEEP)/ss_cold
	-signoff sim signoff/octant.toml loop ring release model --corner ff --at temp=125 --out $(SWEEP)/ff_hot
	-signoff sim signoff/octant.toml loop ring release model --corner tt --at vdd=1.71,1.8,1.89 \
		--at temp=-40,27,125 --out $(SWEEP)/tt_grid
	python3 -m octant.sweeps --out doc/sweeps.md --commit $$(git rev-parse --short HEAD) \
		$(SWEEP)/ss_cold $(SWEEP)/ff_hot $(SWEEP)/tt_grid

pytest: venv
	python3 -m pytest -q tests

# both configurations at once: the drawn ring's is short and takes two cores beside the chip's; each
# verdict is printed whole, and the target fails if either fails. The chip's runs nine benches at a time
# on eight cores: signoff gives each of the three planted faults a third of them, so each fault reruns
# its bench at all three corners at once (with eight, two corners and then the third).
SIGNOFF_JOBS ?= 9
signoff: venv ring-build
	@mkdir -p build
	signoff run signoff/ring.toml -j 2 > build/signoff_ring.log 2>&1 & ring=$$!; \
		signoff run signoff/octant.toml -j $(SIGNOFF_JOBS); chip=$$?; \
		wait $$ring; drawn=$$?; \
		cat build/signoff_ring.log; \
		test $$chip -eq 0 && test $$drawn -eq 0

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# the drawn ring's control cell: built into build/layout, then Magic's full DRC, the kit's KLayout
# deck and netgen's LVS against the cell's lines of blocks/octant_ring.spice; fails on any DRC error or
# on anything but a unique match
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ring-ctl:
	rm -rf build/layout/ctl_* build/layout/octant_ring_ctl*
	mkdir -p build/layout
	$(MAGIC) layout/octant_ring_ctl.tcl > build/layout/octant_ring_ctl.build.log 2>&1
	@grep SIZE build/layout/octant_ring_ctl.build.log
	CELL=octant_ring_ctl $(MAGIC) layout/check_cell.tcl > build/layout/octant_ring_ctl.magic.log 2>&1
	@grep "^drc:" build/layout/octant_ring_ctl.magic.log || true
	@n=$$(sed -n 's/^MAGIC_DRC_COUNT //p' build/layout/octant_ring_ctl.magic.log); \
		echo "magic drc(full) errors: $$n"; test "$$n" = 0
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
		-rd input=$(CURDIR)/build/layout/octant_ring_ctl.gds \
		-rd report=$(CURDIR)/build/layout/octant_ring_ctl.klayout.xml \
		-rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 > build/layout/octant_ring_ctl.klayout.log 2>&1
	@n=$$(grep -c "<item>" build/layout/octant_ring_ctl.klayout.xml); \
		echo "klayout sky130A_mr.drc errors: $$n"; test "$$n" = 0
	sh layout/lvs_ref.sh
	cd build/layout && netgen -batch lvs "octant_ring_ctl_lay.spice octant_ring_ctl" \
		"octant_ring_ctl_ref.spice octant_ring_ctl" \
		$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl octant_ring_ctl.lvs.out \
		> octant_ring_ctl.netgen.log 2>&1
	@grep -A2 "^Final result" build/layout/octant_ring_ctl.lvs.out
	@grep -q "^Final result: Circuits match uniquely.$$" build/layout/octant_ring_ctl.lvs.out
	@! grep -q "Property errors were found" build/layout/octant_ring_ctl.lvs.out
