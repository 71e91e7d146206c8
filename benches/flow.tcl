# Counter through the OpenROAD flow

lappend auto_path [file join [pwd] tcl]
package require inuwel

set root [pwd]
set folder [inuwel::run_folder flow]
set flow_home [file normalize $::env(FLOW_HOME)]

# Clocks and ports
set clock_period 8.0
set input_fraction 0.25
set input_hold_fraction 0.05
set output_fraction 0.25
# Fastest ring periods less 10%, from make ring-fit at ff over -40 to 125 C and VDD 0.95 to 1.05 V on the
# extracted rings behind the header (584.2 MHz at 25 C and 435.0 MHz at 125 C, both at 1.05 V, doc/ring_fit_record.txt)
set ring_n_period 1.54
set ring_p_period 2.07

# Flow settings
set cores 2
set seed 7
set route_iterations 64
set hold_margin 0.1
set setup_margin 0.05

# Clear the last run's results
file mkdir $folder
foreach part {logs objects reports results} {
    file delete -force [file join $folder $part]
}

# Write the constraints
set constraints [string map [list \
    @CLOCK_PERIOD@ $clock_period \
    @RING_N_PERIOD@ $ring_n_period \
    @RING_P_PERIOD@ $ring_p_period \
    @INPUT_FRACTION@ $input_fraction \
    @INPUT_HOLD_FRACTION@ $input_hold_fraction \
    @OUTPUT_FRACTION@ $output_fraction \
] {# Counter constraints
current_design inuwel_counter

# clocks
set clock_period @CLOCK_PERIOD@
create_clock -name clk -period $clock_period [get_ports clk]
create_clock -name ro_n -period @RING_N_PERIOD@ [get_ports ro_n]
create_clock -name ro_p -period @RING_P_PERIOD@ [get_ports ro_p]

# ripple clocks
# Put a combinational clock on each ring gate's output as the master of its dividers, since OpenSTA otherwise takes their latency through the gate's enable register.
# Each divided clock sits on the kit buffer after its stage, because the clock-tree builder crashes on one at a flip-flop's own output.
set ring_clocks {}
foreach ring {n p} {
    set source [get_pins ring_count_$ring.ring_gate/GCLK]
    set master ro_${ring}_gated
    create_generated_clock -name $master -combinational -source [get_ports ro_$ring] $source
    lappend ring_clocks ro_$ring $master
    for {set i 0} {$i < 8} {incr i} {
        set pin [get_pins "ring_count_$ring.stage_clock\\\[$i\\\].buffer/X"]
        set name ro_${ring}_div[expr {2 << $i}]
        create_generated_clock -name $name -divide_by 2 -source $source -master_clock $master $pin
        lappend ring_clocks $name
        set source $pin
        set master $name
    }
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester ports
set inputs [get_ports {start shift rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 $outputs

# Time the release of rst_n at the reset synchroniser like the other inputs, because the tester drives it on clk.
set_input_delay -clock clk -max [expr {@INPUT_FRACTION@ * $clock_period}] $inputs
set_input_delay -clock clk -min [expr {@INPUT_HOLD_FRACTION@ * $clock_period}] $inputs
set_output_delay -clock clk -max [expr {@OUTPUT_FRACTION@ * $clock_period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# power-down request
# Bound pd into its 2-flop synchroniser by one clk period and drop its hold check, because it may change at any time.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay $clock_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# crossings into the rings
# Bound each path from clk into a ring domain by one ring period and drop its hold check.
# The gate enters through a 2-flop synchroniser, and the reset and the count clear change only while the ring or its gate is stopped.
foreach ring {n p} {
    set targets [get_clocks ro_${ring}*]
    set_max_delay [get_property [get_clocks ro_$ring] period] -ignore_clock_latency -from [get_clocks clk] -to $targets
    set_false_path -hold -from [get_clocks clk] -to $targets
}

# crossings out of the rings
# Bound the counts and the synchronised gates into clk by one clk period and drop their hold checks.
# The counts stand still from a few ring edges after the gate closes until the load four clk cycles later.
set_max_delay $clock_period -ignore_clock_latency -from [get_clocks $ring_clocks] -to [get_clocks clk]
set_false_path -hold -from [get_clocks $ring_clocks] -to [get_clocks clk]
}]
inuwel::write_file [file join $folder constraint.sdc] $constraints

# Lay the tracks of Metal1 to Metal5 on the cells' grid, which the platform's own tracks miss.
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
inuwel::write_file [file join $folder make_tracks.tcl] $tracks

# Take 30% off each layer's capacity for the global router
inuwel::write_file [file join $folder fastroute.tcl] [join {
    {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
    {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
    {}
} \n]

# Write the flow configuration
set config [string map [list \
    @FOLDER@ $folder \
    @RTL@ [file join $root rtl inuwel_counter.sv] \
    @ABC_PERIOD@ [expr {round(1000 * min($ring_n_period, $ring_p_period))}] \
    @SETUP_MARGIN@ $setup_margin \
    @HOLD_MARGIN@ $hold_margin \
    @CORES@ $cores \
    @SEED@ $seed \
    @ITERATIONS@ $route_iterations \
] {export DESIGN_NAME = inuwel_counter
export DESIGN_NICKNAME = inuwel_counter
export PLATFORM = ihp-sg13g2
export WORK_HOME = @FOLDER@

export VERILOG_FILES = @RTL@
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @FOLDER@/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = @ABC_PERIOD@

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = @SETUP_MARGIN@
export HOLD_SLACK_MARGIN = @HOLD_MARGIN@

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = @FOLDER@/make_tracks.tcl
export FASTROUTE_TCL = @FOLDER@/fastroute.tcl

# Keep each clock buffer within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, because the flow places fill after detailed routing and only plain fillers stay clean there.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = @CORES@
export OR_SEED = @SEED@
export DETAILED_ROUTE_END_ITERATION = @ITERATIONS@
}]
set config_file [file join $folder config.mk]
inuwel::write_file $config_file $config

# Run abc with a short TMPDIR, because it hangs where TMPDIR is long.
set ::env(TMPDIR) /tmp

# Run the flow a stage at a time
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    flush stdout
    set log [file join $folder make_$stage.log]
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=$config_file FLOW_HOME=$flow_home $stage >& $log}]} {
        puts stderr [exec tail -n 20 $log]
        error "the flow failed at $stage; see $log"
    }
}

# Stop on any port or endpoint that the constraints leave out
set problems [inuwel::setup_warnings [file join $folder logs ihp-sg13g2 inuwel_counter base 2_1_floorplan.log]]
if {[llength $problems]} {
    error "the constraints are incomplete: [join $problems {, }]"
}

# Read the routing and the final timing
set reports [file join $folder reports ihp-sg13g2 inuwel_counter base]
set final [file join $reports 6_finish.rpt]
set violations [inuwel::drc_violations [file join $reports 5_route_drc.rpt]]
set corners [inuwel::report_corners $final]
if {$corners ne {fast slow}} {
    error "$final names the corners '$corners', not fast and slow"
}
foreach {check delay} {setup max hold min} {
    dict for {corner slack} [inuwel::corner_slacks $final $delay] {
        puts "worst $check path at the $corner corner: $slack ns"
    }
}

# Print the figures
inuwel::report [dict create \
    drc_violations $violations \
    setup_slack_ns [inuwel::worst_slack $final max] \
    hold_slack_ns [inuwel::worst_slack $final min]]
