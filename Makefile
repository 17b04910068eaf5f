# Rowtick: build, tests and sign-off
PYTHON ?= python3
CORNER ?= tt

.PHONY: all setup cosim layout layout-images test unit rtl-test signoff channel plots crossings mismatch-zero results clean

all: cosim layout

# Python packages, and a check that the machine's EDA tools and kit are there
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp klayout signoff; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }

cosim: build/sar_ctrl_cosim

build/sar_ctrl_cosim: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

build/tb_sar_ctrl: tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv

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

# datasheet plots, from the ramp and boost benches and the linearity samples at typical
plots: setup all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/rowtick.toml ramp --corner tt
	signoff sim signoff/rowtick.toml boost --corner tt
	signoff sim signoff/rowtick.toml linearity --corner tt --samples 10 -j $(JOBS)
	$(PYTHON) doc/plots.py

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

# doc/results.md from the last clean-clone CI run's values
results:
	$(PYTHON) doc/results.py record ci "$(RUN)" $(VALUES)

clean:
	rm -rf build
