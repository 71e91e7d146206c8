# INUWEL build

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V  := $(STDCELL)/verilog/sg13g2_stdcell.v
UDP_V    := $(STDCELL)/verilog/sg13g2_udp.v
CELLS_SP := $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD       := build
COUNTER_RTL := rtl/inuwel_counter.sv

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRIVER_GDS := $(BUILD)/layout/inuwel_driver.gds

.PHONY: all counter counter-tb layout rules screenshot run test calibrate crossings clean

all: counter spice/inuwel_array.spice layout

# regular netlist typed out by a script
spice/inuwel_array.spice: scripts/array_netlist.tcl
	tclsh $< $@

counter: $(BUILD)/inuwel_counter.v $(BUILD)/inuwel_counter.spice $(BUILD)/inuwel_counter.vvp

$(BUILD):
	mkdir -p $@

# gate netlist
# Run abc with a short TMPDIR, because it hangs where TMPDIR is long.
$(BUILD)/inuwel_counter.v: $(COUNTER_RTL) scripts/synth.tcl | $(BUILD)
	LIBERTY=$(LIBERTY) NETLIST=$@ TMPDIR=/tmp yosys -q -l $(BUILD)/inuwel_counter.synth.log -c scripts/synth.tcl

$(BUILD)/inuwel_counter.spice: $(BUILD)/inuwel_counter.v scripts/netlist_to_spice.tcl
	tclsh scripts/netlist_to_spice.tcl $< $(CELLS_SP) $(CELLS_V) $@

# RTL for d_cosim
# Take the clock-gate model alone, because Icarus rejects the specify blocks of other kit cells.
$(BUILD)/sg13g2_lgcp_1.v: $(CELLS_V) | $(BUILD)
	awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $< > $@
	test -s $@

$(BUILD)/inuwel_counter.vvp: $(COUNTER_RTL) $(BUILD)/sg13g2_lgcp_1.v $(UDP_V)
	iverilog -g2012 -s inuwel_counter -o $@ $^

# RTL testbench
$(BUILD)/inuwel_counter_tb.vvp: rtl/inuwel_counter_tb.sv $(COUNTER_RTL) $(BUILD)/sg13g2_lgcp_1.v $(UDP_V)
	iverilog -g2012 -s inuwel_counter_tb -o $@ $^

counter-tb: $(BUILD)/inuwel_counter_tb.vvp
	vvp -n $< | tee $(BUILD)/inuwel_counter_tb.log
	grep -q '^failures = 0$$' $(BUILD)/inuwel_counter_tb.log

# driver layout from the kit's PCells
layout: $(DRIVER_GDS)

$(DRIVER_GDS): layout/inuwel_driver.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/inuwel_driver.py -rd output=$@
	test -s $@

# own measure of LU.b and the wide-metal spacing on the drawn driver
rules: $(DRIVER_GDS)
	$(KLAYOUT) -r layout/rule_check.py -rd gds=$(DRIVER_GDS) -rd top=inuwel_driver

# picture of the drawn driver for the datasheet
screenshot: $(DRIVER_GDS)
	$(KLAYOUT) -r layout/screenshot.py -rd gds=$(DRIVER_GDS) -rd output=doc/inuwel_driver_layout.png

# main job at the typical corner
run: all
	signoff sim signoff/inuwel.toml system --corner tt

# unit tests, then sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

test: all
	tclsh tests/run.tcl
	$(MAKE) counter-tb
	$(MAKE) rules
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# calibration sweep at the five corners, rewrites tcl/calibration.tcl
calibrate: all
	tclsh scripts/calibrate.tcl

# each block's shortest testbench at the crossings of the ranges, rewrites doc/crossings.rst
crossings: all
	tclsh scripts/crossings.tcl

clean:
	rm -f $(BUILD)/inuwel_counter.v $(BUILD)/inuwel_counter.spice $(BUILD)/inuwel_counter.vvp
	rm -f $(BUILD)/inuwel_counter_tb.vvp $(BUILD)/inuwel_counter_tb.log $(BUILD)/inuwel_counter.synth.log
	rm -f $(BUILD)/sg13g2_lgcp_1.v $(DRIVER_GDS)
