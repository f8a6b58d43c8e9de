CONFIG := signoff/lna.toml
BUILD := build

.PHONY: all system test signoff logic layout clean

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

system:
	signoff sim $(CONFIG) system --corner tt

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
