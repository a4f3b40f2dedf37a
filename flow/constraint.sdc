current_design dr_seq

# CLOCK
create_clock -name CLK -period 2.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS
# READY comes from dr_bias's xor2_1, and the tester's signals from the chip's buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n test start code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__xor2_1 -pin X [get_ports ready]

# The comparators' output buffers (2 um pfet, 1 um nfet) are about an inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp0 cmp1}]

# LOADS
# Each STEP bit drives the input inverter of its dr_step bit, whose 2 um long pfet doubles in width
# with the bit: 5 fF on STEP0 to 37 fF on STEP3 (charge over a full swing at tt), plus 10 fF of wire.
set_load 0.015 [get_ports {step[0]}]
set_load 0.020 [get_ports {step[1]}]
set_load 0.030 [get_ports {step[2]}]
set_load 0.050 [get_ports {step[3]}]

# COUNT and DONE leave the macro for the chip's test bus: a route to its edge and a buffer.
set_load 0.020 [get_ports {count[*] done}]

# PORT DELAYS
# Port delays count from the registers' mean clock arrival (a -reference_pin once the tree is
# built). The comparators take CLK at the macro's pin (cmp1 behind one inv_2) ahead of this tree, so
# their decisions come earlier than counted here: pessimistic for setup, and hold has about half a
# period to spare.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# Comparator decisions, clock edge to output at 5 mV overdrive (cmp_block bench): 0.77 ns at
# ss_hot is the slowest and 0.41 ns at ff_hot the fastest. cmp0 is decided on the rising edge
# and cmp1 on the falling edge, each captured on the opposite edge.
set_input_delay {*}$outside -max 0.77 [get_ports cmp0]
set_input_delay {*}$outside -min 0.41 [get_ports cmp0]
set_input_delay {*}$outside -clock_fall -max 0.77 [get_ports cmp1]
set_input_delay {*}$outside -clock_fall -min 0.41 [get_ports cmp1]

# START, TEST, READY and RST_N are asynchronous to CLK and may change at any phase. START, TEST
# and READY enter two-stage synchronisers. RST_N clears every register directly, and is released
# while START is low: every register then either holds its next value or is a synchroniser's first
# stage or a comparator sample that is ignored until a launch, so a release near an edge is harmless.
# Half a period bounds the wire from each pin to its registers, and their hold and removal checks
# are dropped because an asynchronous input has no phase to hold against.
set asynchronous [get_ports {start test ready rst_n}]
set_input_delay {*}$outside -max 1.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous
set_false_path -hold -from $asynchronous

# CODE is held by the tester while a window can launch. A launch follows START through its two
# synchroniser stages, so CODE, set no later than START, has two periods to reach code_held.
set_input_delay {*}$outside -max 1.0 [get_ports {code[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {code[*]}]
set_multicycle_path -setup 2 -from [get_ports {code[*]}]
set_multicycle_path -hold 1 -from [get_ports {code[*]}]

# STEP must reach dr_step within the cycle that launched it, because the count window is timed
# from the following edges. COUNT and DONE are read by the tester cycles after the window, so they
# need only settle within the cycle too.
set_output_delay {*}$outside -max 0.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
