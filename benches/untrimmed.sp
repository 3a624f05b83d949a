untrimmed clock at mid code
.param t_enable=0.5u code=16
.include $ROOT/benches/drive.spice
.include $ROOT/spice/bandtrim_clock.spice
.include $ROOT/benches/clock_load.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dlclkp_1.spice

vdd vdd 0 {vdd}
xen 0 en enable_drive
xcode 0 c4 c3 c2 c1 c0 code_drive
xdut vdd 0 en c4 c3 c2 c1 c0 clk_out bandtrim_clock
xload vdd 0 clk_out clock_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(xdut.chg) v(xdut.ph)
tran 0.5n 7.5u
let clk_out = v(clk_out)
let chg = v(xdut.chg)
let ph = v(xdut.ph)
wrdata oscillator.dat clk_out chg ph
.endc
.end
