# Rowtick: build, tests and sign-off
PYTHON ?= python3
CORNER ?= tt

.PHONY: all setup cosim layout layout-images test unit rtl-test signoff channel model-law trim-law plots crossings mismatch-zero results flow gates clean

all: cosim layout

# Python packages, and a check that the machine's EDA tools and kit are there
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp klayout openroad yosys signoff; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }
	@test -f "$${FLOW_HOME:-}/Makefile" || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }

cosim: build/sar_ctrl_cosim

build/sar_ctrl_cosim: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

build/tb_sar_ctrl: tests/rtl/tb_sar_ctrl.sv tests/rtl/model_law.svh rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -I tests/rtl -o $@ tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv

# drawn blocks, from the kit's PCells in batch KLayout
DRAWN = charge_cell boost_amp
KLAYOUT = KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/draw.py
	mkdir -p build/layout
	$(KLAYOUT) -rd cell=$* -rd out=$@ -r layout/draw.py

# datasheet pictures, kept in doc/
layout-images:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
		$(KLAYOUT) -rd cell=$$cell -rd out=build/layout/$$cell.gds -rd image=doc/$${cell}_layout.png -r layout/draw.py || exit 1; \
	done

# the README's test command
test: setup
	$(MAKE) unit rtl-test signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl-test: build/tb_sar_ctrl
	vvp -n build/tb_sar_ctrl

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# one whole-channel run at a corner, while designing
channel: setup all
	signoff sim signoff/rowtick.toml channel --corner $(CORNER)

# the RTL testbench's code law, written from the model bench's run at tt
MODEL_RUN = build/signoff/rowtick.sim.model/spec/model/tt
model-law: setup all
	signoff sim signoff/rowtick.toml model --corner tt
	$(PYTHON) -m rowtick.model_law $(MODEL_RUN) "the model bench's run at tt (cell and boost amplifier extracted, other blocks schematic)" > tests/rtl/model_law.svh

# the trim mirror's ratio at every code at tt, from which the trim
# procedure's table in rowtick/trim.py is written
trim-law: setup all
	signoff sim signoff/trim_law/rowtick.toml trim_law --corner tt --out build/trim_law

# datasheet plots, from what the benches left in one signoff run folder
PLOT_RUN ?= build/signoff/rowtick
PLOT_LABEL ?= $(PLOT_RUN)
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUN) "$(PLOT_LABEL)"

# outside CI: each block's short bench at the crossings of the ranges that
# the sign-off corners leave out, and the zero code with mismatch at ff_cold.
# A bench that fails still leaves its row in doc/results.md, as a failure.
CROSSINGS = ss_cold_fast_passives,ff_hot_low_supply,ff_cold_slow_passives
CROSSING_BENCHES = ramp boost startup window offset kickback window_charge trim_reach
JOBS ?= 2
VALUES ?= build/signoff/rowtick/spec/values.csv

crossings: setup all
	-signoff sim signoff/crossings/rowtick.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	$(PYTHON) doc/results.py record crossings "make crossings" build/crossings/spec/values.csv $(CROSSING_BENCHES)

mismatch-zero: setup all
	-signoff sim signoff/mismatch/rowtick.toml zero --corner ff_cold --samples 10 -j $(JOBS) --out build/mismatch
	$(PYTHON) doc/results.py record mismatch "make mismatch-zero" build/mismatch/spec/values.csv zero

# outside CI: the logic through the stock OpenROAD flow into build/flow, and
# the RTL testbench on its synthesised and final netlists with the kit's cell
# models. A failed testbench is still recorded in doc/results.md.
FLOW_WORK = build/flow
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/sar_ctrl/base
FLOW_NETLISTS = 1_2_yosys 6_final
CELL_MODELS = $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: rtl/sar_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/corner_slack.tcl flow/run.sh
	flow/run.sh $(FLOW_WORK)

build/gates/sg13g2_stdcell.v: flow/cell_models.py
	$(PYTHON) flow/cell_models.py $(CELL_MODELS)/sg13g2_stdcell.v $@

gates: $(FLOW_RESULTS)/6_final.v build/gates/sg13g2_stdcell.v
	@status=0; for netlist in $(FLOW_NETLISTS); do \
		iverilog -g2012 -I tests/rtl -o build/gates/tb_$$netlist tests/rtl/tb_sar_ctrl.sv $(FLOW_RESULTS)/$$netlist.v \
			build/gates/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v || exit 1; \
		vvp -n build/gates/tb_$$netlist > build/gates/$$netlist.log 2>&1 || status=1; \
		tail -n 3 build/gates/$$netlist.log; \
	done; \
	$(PYTHON) doc/results.py gates "make gates on commit $$(git rev-parse --short HEAD)" \
		$(FLOW_NETLISTS:%=build/gates/%.log) || exit 1; \
	exit $$status

# doc/results.md from the last clean-clone CI run's values
results:
	$(PYTHON) doc/results.py record ci "$(RUN)" $(VALUES)

clean:
	rm -rf build
