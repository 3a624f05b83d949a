start-up from the zero-current state
.param t_enable=0.2u code=16
.include $ROOT/benches/drive.spice
.include $ROOT/spice/bandtrim_clock.spice
.include $ROOT/benches/clock_load.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dlclkp_1.spice

* the operating point is taken with EN low, where every block is off
vdd vdd 0 {vdd}
xen 0 en enable_drive
xcode 0 c4 c3 c2 c1 c0 code_drive
xdut vdd 0 en c4 c3 c2 c1 c0 clk_out bandtrim_clock
xload vdd 0 clk_out clock_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(en)
tran 0.5n 6u
let clk_out = v(clk_out)
let en = v(en)
wrdata startup.dat clk_out en
.endc
.end
