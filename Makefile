CONFIG := signoff/lna.toml
BUILD := build

.PHONY: all system test signoff crossings logic clean

all: logic

# Compiles the calibration logic; the system bench builds its own copy for d_cosim.
logic: $(BUILD)/cal_logic.vvp

$(BUILD)/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

system:
	signoff sim $(CONFIG) system --corner tt --samples 0

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# Every row at the corners and the four crossings, outside CI; the table goes to doc/crossings.md.
crossings:
	mkdir -p $(BUILD)
	signoff run crossings/lna.toml 2>&1 | tee $(BUILD)/crossings.log
	tclsh scripts/crossings_doc.tcl $(BUILD)/crossings.log $(BUILD)/signoff/lna-crossings/spec/table.md doc/crossings.md

clean:
	rm -rf $(BUILD)
