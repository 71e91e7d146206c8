# INUWEL build

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V  := $(STDCELL)/verilog/sg13g2_stdcell.v
UDP_V    := $(STDCELL)/verilog/sg13g2_udp.v
CELLS_SP := $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD       := build
COUNTER_RTL := rtl/inuwel_counter.sv

# Give each KLayout run a temporary folder of its own, because the kit's PCell library writes
# each preprocessed module there and deletes it after loading, so two runs at once can delete each other's file.
KLAYOUT = mkdir -p $(abspath $(BUILD))/tmp/$(basename $(notdir $@)) && TMPDIR=$(abspath $(BUILD))/tmp/$(basename $(notdir $@)) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRIVER_GDS := $(BUILD)/layout/inuwel_driver.gds
SENSOR_GDS := $(BUILD)/layout/inuwel_sensor.gds
MODEL_OSDI := $(BUILD)/model/inuwel.osdi

.PHONY: all counter counter-tb model layout rules screenshot run test calibrate crossings settling ramps assist-depth ring-fit calibration-check model-curves plots clean

all: counter spice/inuwel_array.spice spice/inuwel_column.spice layout model

# regular netlists typed out by a script
spice/inuwel_array.spice spice/inuwel_column.spice &: scripts/array_netlist.tcl
	tclsh $< spice/inuwel_array.spice spice/inuwel_column.spice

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
# Take the clock-gate and buffer models alone, because Icarus rejects the specify blocks of other kit cells.
$(BUILD)/kit_cells.v: $(CELLS_V) | $(BUILD)
	awk '/^module (sg13g2_lgcp_1|sg13g2_buf_1) /,/^endmodule/' $< > $@
	test $$(grep -c '^module' $@) -eq 2

$(BUILD)/inuwel_counter.vvp: $(COUNTER_RTL) $(BUILD)/kit_cells.v $(UDP_V)
	iverilog -g2012 -s inuwel_counter -o $@ $^

# RTL testbench
$(BUILD)/inuwel_counter_tb.vvp: rtl/inuwel_counter_tb.sv $(COUNTER_RTL) $(BUILD)/kit_cells.v $(UDP_V)
	iverilog -g2012 -s inuwel_counter_tb -o $@ $^

counter-tb: $(BUILD)/inuwel_counter_tb.vvp
	vvp -n $< | tee $(BUILD)/inuwel_counter_tb.log
	grep -q '^failures = 0$$' $(BUILD)/inuwel_counter_tb.log

# behavioural model for ngspice
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/inuwel.va model/ring_fit.vams
	mkdir -p $(dir $@)
	openvaf $< -o $@
	test -s $@

# driver and sensor layouts from the kit's PCells
layout: $(DRIVER_GDS) $(SENSOR_GDS)

$(DRIVER_GDS): layout/inuwel_driver.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/inuwel_driver.py -rd output=$@
	test -s $@

$(SENSOR_GDS): layout/inuwel_sensor.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/inuwel_sensor.py -rd output=$@
	test -s $@

# own measure of LU.b and the wide-metal spacing on the drawn driver and sensor
rules: $(DRIVER_GDS) $(SENSOR_GDS)
	$(KLAYOUT) -r layout/rule_check.py -rd gds=$(DRIVER_GDS) -rd top=inuwel_driver
	$(KLAYOUT) -r layout/rule_check.py -rd gds=$(SENSOR_GDS) -rd top=inuwel_sensor

# pictures of the drawn driver and sensor for the datasheet
screenshot: $(DRIVER_GDS) $(SENSOR_GDS)
	$(KLAYOUT) -r layout/screenshot.py -rd gds=$(DRIVER_GDS) -rd output=doc/inuwel_driver_layout.png
	$(KLAYOUT) -r layout/screenshot.py -rd gds=$(SENSOR_GDS) -rd output=doc/inuwel_sensor_layout.png

# main job at the typical corner
# Follow the testbench's log, because signoff prints a command testbench's output only when it ends.
# Remove the last run's log first, so that tail shows only this run's.
RUN_LOG := $(BUILD)/signoff/inuwel.sim.system/spec/system/tt/command.log

run: all
	@rm -f $(RUN_LOG)
	@signoff sim signoff/inuwel.toml system --corner tt > $(BUILD)/run.log 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid $(RUN_LOG) 2> /dev/null; \
	wait $$pid; status=$$?; \
	cat $(BUILD)/run.log; \
	exit $$status

# unit tests, then sign-off of every configuration
# The drawn blocks' configurations run beside the whole circuit's, whose last runs leave cores idle, so that the
# sensor's long ring runs do not follow it; their output follows its own. Any failure fails the target.
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/inuwel.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

test: all
	tclsh tests/run.tcl
	$(MAKE) counter-tb
	$(MAKE) rules
	@mkdir -p $(BUILD)/test
	@for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f $(BUILD)/test/$$name.status; \
	    (signoff run $$config > $(BUILD)/test/$$name.log 2>&1; echo $$? > $(BUILD)/test/$$name.status) & \
	done; \
	status=0; echo "signoff run $(MAIN_CONFIG)"; signoff run $(MAIN_CONFIG) || status=1; wait; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); echo "signoff run $$config"; cat $(BUILD)/test/$$name.log; \
	    [ "$$(cat $(BUILD)/test/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# held-equivalent depth of the assist mode from the column bench at every corner, both temperatures and both VDD ends,
# rewrites tcl/assist_depth.tcl and doc/assist_depth_record.txt
assist-depth: all
	tclsh scripts/assist_depth.tcl

# calibration sweep at the five corners, rewrites tcl/calibration.tcl
calibrate: all
	tclsh scripts/calibrate.tcl

# each block's shortest testbench at the crossings of the ranges, rewrites every group's section of doc/crossings.rst
crossings: all
	tclsh scripts/crossings.tcl

# ring counts of the model fitted to the rings over process, temperature and supply, rewrites model/ring_fit.vams
ring-fit: all
	tclsh scripts/fit_rings.tcl
	$(MAKE) model

# model level curves over temperature and both supply ranges, rewrites doc/model_curves_record.txt
model-curves: all
	tclsh scripts/model_curves.tcl

# fuse codes over a fine grid of process and temperature from the model, rewrites doc/calibration_check.txt
calibration-check: all
	tclsh scripts/calibration_check.tcl

# datasheet curves from the last signoff run of signoff/inuwel.toml and the ring fit record
plots:
	tclsh scripts/plots.tcl

# word-line settling into 64, 128 and 256-cell rows at ss, rewrites doc/settling_record.txt
settling: all
	tclsh scripts/settling.tcl

# word line while VSM ramps alone in 10 ns, 100 ns and 1 us, at ss, -40 C and sf, 125 C, rewrites doc/powerup_ramp_record.txt
ramps: all
	tclsh scripts/powerup_ramps.tcl

clean:
	rm -f $(BUILD)/inuwel_counter.v $(BUILD)/inuwel_counter.spice $(BUILD)/inuwel_counter.vvp
	rm -f $(BUILD)/inuwel_counter_tb.vvp $(BUILD)/inuwel_counter_tb.log $(BUILD)/inuwel_counter.synth.log
	rm -f $(BUILD)/kit_cells.v $(DRIVER_GDS) $(SENSOR_GDS) $(MODEL_OSDI)
	rm -rf $(BUILD)/tmp
