.subckt clock_load VDD VSS CLK
* the logic's gated clock input, a sky130_fd_sc_hd__dlclkp_1 clock pin held disabled
xgate CLK gate_low VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1
rgate gate_low VSS 1
cwire CLK VSS 20f
.ends clock_load
