CONFIG := signoff/lna.toml
BUILD := build

.PHONY: all system test signoff crossings calibration-yield logic layout extracted picture plots clean flow iip3

all: logic layout extracted

# Compiles the calibration logic; the system bench builds its own copy for d_cosim.
logic: $(BUILD)/cal_logic.vvp

$(BUILD)/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# Draws the LNA core from the kit's device generators.
layout: $(BUILD)/layout/lna_core.gds

$(BUILD)/layout/lna_core.gds: layout/lna_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# The core's resistance and capacitance extraction, reduced for the whole-circuit benches: fingers merged,
# each device group's terminals joined at hubs, and the wiring between hubs and pins replaced by its
# exact equivalent network.
extracted: $(BUILD)/extracted/lna_core_reduced.spice

$(BUILD)/extracted/lna_core_reduced.spice: $(BUILD)/layout/lna_core.gds layout/reduce_extraction.tcl signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core
	tclsh layout/reduce_extraction.tcl $(BUILD)/extracted/lna_core.spice $@ $(BUILD)/extracted/reduction

# Picture of the drawn core for doc/layout.md, from KLayout's LayoutView.
picture: doc/lna_core.png

doc/lna_core.png: $(BUILD)/layout/lna_core.gds layout/lna_core_png.py
	klayout -zz -r layout/lna_core_png.py -rd gds=$< -rd png=$@ \
		-rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# The datasheet's curves, from the run folders of the last whole `signoff run signoff/lna.toml`.
# matplotlib is installed from PyPI into a virtual environment under build/.
plots:
	test -f $(BUILD)/signoff/lna/report.json || { echo "no whole run in $(BUILD)/signoff/lna"; exit 1; }
	test -x $(BUILD)/plotenv/bin/python || python3 -m venv $(BUILD)/plotenv
	$(BUILD)/plotenv/bin/python -c "import matplotlib" 2>/dev/null || $(BUILD)/plotenv/bin/pip install -q matplotlib
	$(BUILD)/plotenv/bin/python scripts/datasheet_plots.py $(BUILD)/signoff/lna doc/plots

# The whole-circuit benches simulate the drawn core's extraction, so it is made first.
system: extracted
	signoff sim $(CONFIG) system --corner tt --samples 0

test:
	tclsh tests/all.tcl

# The stock OpenROAD flow on cal_logic under build/flow, with the routing violations and the slack of each corner.
flow:
	tclsh benches/flow.tcl

# Two-tone intercept at tt on the extracted core; the figures go to doc/iip3.md.
iip3: extracted
	mkdir -p $(BUILD)
	signoff sim $(CONFIG) iip3 --corner tt --samples 0 --out $(BUILD)/signoff/iip3 > $(BUILD)/iip3.log 2>&1 \
		|| { cat $(BUILD)/iip3.log; exit 1; }
	cat $(BUILD)/iip3.log
	tclsh scripts/iip3_doc.tcl $(BUILD)/signoff/iip3 doc/iip3.md

signoff:
	signoff run $(CONFIG)

# Every row at the corners and the four crossings, outside CI; the table goes to doc/crossings.md.
crossings:
	mkdir -p $(BUILD)
	signoff run crossings/lna.toml 2>&1 | tee $(BUILD)/crossings.log
	tclsh scripts/crossings_doc.tcl $(BUILD)/crossings.log $(BUILD)/signoff/lna-crossings/spec/table.md \
		$(BUILD)/signoff/lna-crossings/spec/values.csv doc/crossings.md

# Calibration on the real-number model over 1,000 mismatch draws a corner, outside CI; the record goes to
# doc/calibration_yield.md. The spreads come from 8 mismatch samples of the system and detector benches and
# the parameters from the nominal model bench. By default both are simulated here; RUN=FOLDER takes them from
# the folder of a whole `signoff run signoff/lna.toml` instead (build/signoff/lna after CI). signoff sim exits
# non-zero when a row misses, which these runs may record, so its status is ignored here; the script fails on
# any run that printed no figures. YIELD_JOBS sets how many simulations run at once.
YIELD_JOBS ?= 1
RUN ?=

calibration-yield: extracted
ifeq ($(RUN),)
	mkdir -p $(BUILD)/calibration_yield
	-signoff sim $(CONFIG) detector system --corner tt,ss_cold,ff_hot --samples 8 -j $(YIELD_JOBS) \
		--out $(BUILD)/calibration_yield/samples
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(YIELD_JOBS) \
		--out $(BUILD)/calibration_yield/model
	tclsh scripts/calibration_yield.tcl $(BUILD)/calibration_yield/samples $(BUILD)/calibration_yield/model \
		doc/calibration_yield.md
else
	tclsh scripts/calibration_yield.tcl $(RUN) $(RUN) doc/calibration_yield.md
endif

clean:
	rm -rf $(BUILD)
