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
# built).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# COMPARATORS
# Decision times in ns, from the comparator's clock edge to its output, from benches/cmp_block.sp
# at each corner: 1 mV beyond its trip point with the output rising and falling
# (decision_1mv_rise_ns, decision_1mv_fall_ns), and the fastest of all its cases, 1 to 100 mV
# (decision_fast_ns).
#
#   corner    1 mV rise  1 mV fall  fastest
#   tt        0.558      0.489      0.394
#   ss_cold   0.818      0.703      0.553
#   ss_hot    0.837      0.736      0.593
#   ff_hot    0.430      0.382      0.322
#
# cmp0 is decided on CLK's rising edge, and cmp1 on its falling edge behind one inv_2. Each output
# is captured on the next edge of its own kind, a whole period after the decision, because the
# comparator's SR latch holds it until then. The comparators take CLK at the macro's pin, ahead
# of this tree, so their delays count from CLK at the pin (no reference pin) and the tree's
# latency to the capture registers is timed as it is.
# The maximum delays are the slowest decision at 1 mV, 0.84 ns (ss_hot), and for cmp1 the inv_2's
# 0.16 ns more (ss_n40C_1v60 Liberty, CLK falling in 0.15 ns, 8 fF).
# The minimum delays are the fastest decision at the analog corners of the Liberty corner's
# process, because the comparators and this logic share the die: 0.55 ns (ss_cold) at an ss
# Liberty corner and 0.32 ns (ff_hot) otherwise, which covers the flow's session with its three
# corners. No analog corner lies at -40 C. At the rate from ss_hot to ss_cold, the 40 C below
# ss_cold take about 0.02 ns off, and ff_hot's 140 C above -40 C about 0.03 ns. The inv_2 adds
# 0.05 ns at ss_100C_1v60 and 0.03 ns at ff_100C_1v95 (CLK falling in 0.05 ns, 3 fF).
set libraries [lsort -unique [lmap library [get_libs *] {get_name $library}]]
if {[llength $libraries] == 1 && [string match *__ss_* $libraries]} {
  set fastest 0.55
  set inverter 0.05
} else {
  set fastest 0.32
  set inverter 0.03
}
set_input_delay -clock CLK -max 0.84 [get_ports cmp0]
set_input_delay -clock CLK -min $fastest [get_ports cmp0]
set_input_delay -clock CLK -clock_fall -max 1.00 [get_ports cmp1]
set_input_delay -clock CLK -clock_fall -min [expr {$fastest + $inverter}] [get_ports cmp1]

# START, TEST, READY and RST_N are asynchronous to CLK and may change at any phase. START, TEST
# and READY enter two-stage synchronisers. RST_N clears the reset synchroniser's two registers at
# once, and its release reaches the other registers through them on CLK, so those are timed as
# any other path. Half a period bounds the wire from each pin to its registers, and their hold
# and removal checks are dropped because an asynchronous input has no phase to hold against.
set asynchronous [get_ports {start test ready rst_n}]
set_input_delay {*}$outside -max 1.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous
set_false_path -hold -from $asynchronous

# CODE is held by the tester while a window can launch. A launch follows START through its two
# synchroniser stages and the edge register, so CODE, set no later than START, has two periods
# to reach code_held.
set_input_delay {*}$outside -max 1.0 [get_ports {code[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {code[*]}]
set_multicycle_path -setup 2 -from [get_ports {code[*]}]
set_multicycle_path -hold 1 -from [get_ports {code[*]}]

# STEP must reach dr_step within the cycle that launched it, because the count window is timed
# from the following edges. COUNT and DONE are read by the tester cycles after the window, so they
# need only settle within the cycle too.
set_output_delay {*}$outside -max 0.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
