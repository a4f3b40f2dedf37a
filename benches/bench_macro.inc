* MACRO WITH TEST MODE OFF
* TEST, START and CLK stay low, so the sequencer holds STEP low. Each logic pin is driven through a
* resistor, and each logic output drives a kit buffer as the next stage would.
.subckt bench_macro RAIL VDDIO GND EN_SOURCE
Rdrive_en EN_SOURCE en 1k
Cpin_en en GND 5f
Vibias_supply ibias_supply GND {vdd}
Iibias ibias_supply ibias 10u
Rtest test GND 10k
Rclk clk GND 100
Rstep3 step3 GND 500
Rstep2 step2 GND 500
Rstep1 step1 GND 500
Rstep0 step0 GND 500
Rvth vth RAIL 1k
xmacro RAIL VDDIO GND en test ibias clk vth step3 step2 step1 step0 ready cmp0 cmp1 sense dipless_rail
xready ready GND GND RAIL RAIL ready_buffered sky130_fd_sc_hd__buf_2
xload0 cmp0 GND GND RAIL RAIL cmp0_buffered sky130_fd_sc_hd__buf_2
xload1 cmp1 GND GND RAIL RAIL cmp1_buffered sky130_fd_sc_hd__buf_2
.ends
