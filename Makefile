CONFIG := signoff/lna.toml
BUILD := build

.PHONY: all system test signoff logic layout picture clean

all: logic layout

# Compiles the calibration logic; the system bench builds its own copy for d_cosim.
logic: $(BUILD)/cal_logic.vvp

$(BUILD)/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# Draws the LNA core from the kit's device generators.
layout: $(BUILD)/layout/lna_core.gds

$(BUILD)/layout/lna_core.gds: layout/lna_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# Picture of the drawn core for doc/layout.md, from KLayout's LayoutView.
picture: doc/lna_core.png

doc/lna_core.png: $(BUILD)/layout/lna_core.gds layout/lna_core_png.py
	klayout -zz -r layout/lna_core_png.py -rd gds=$< -rd png=$@ \
		-rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

system:
	signoff sim $(CONFIG) system --corner tt

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
