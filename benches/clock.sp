clock calibrating itself against the 1.5 MHz reference
.param t_enable=1u
.include $ROOT/benches/drive.spice
.include $ROOT/spice/bandtrim_clock.spice
.include $ROOT/benches/clock_load.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dlclkp_1.spice

* SUPPLY, ENABLE AND REFERENCE
* the supply is up before enable; the reference comes through 1 kOhm with 2 ns edges
vdd vdd 0 {vdd}
xen 0 en enable_drive
vref ref_src 0 pulse(0 {vdd} 100n 2n 2n 331.333n 666.667n)
rref ref_src clk_ref 1k
cref clk_ref 0 5f

* CLOCK
xdut vdd 0 en c4 c3 c2 c1 c0 clk_out bandtrim_clock
xload vdd 0 clk_out clock_load

* CALIBRATION LOGIC
* the logic's outputs drive the code pins through 1 kOhm, as a small gate would
abridge_in [en clk_out clk_ref] [d_en d_osc d_ref] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [d_en d_osc d_ref] [d_done d_c4 d_c3 d_c2 d_c1 d_c0] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bandtrim_cal.vvp"] delay=100p
abridge_out [d_done d_c4 d_c3 d_c2 d_c1 d_c0] [done s4 s3 s2 s1 s0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
rc4 s4 c4 1k
rc3 s3 c3 1k
rc2 s2 c2 1k
rc1 s1 c1 1k
rc0 s0 c0 1k
cdone done 0 5f

.control
set num_threads=1
* ngspice lowers trtol to 1 in any deck with XSPICE devices; 3 takes 18 % off the run and keeps the
* calibrated frequency within 0.1 % of it at tt and ff, while 7 moved it 0.12 % at tt
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(clk_out) v(en) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
* done rises about 48.1 us in, and the calibrated clock is read over the last 3.9 us
tran 0.5n 52u
rusage time
let clk_out = v(clk_out)
let en = v(en)
let done = v(done)
let code4 = v(c4)
let code3 = v(c3)
let code2 = v(c2)
let code1 = v(c1)
let code0 = v(c0)
let idd = -i(vdd)
wrdata clock.dat clk_out en done code4 code3 code2 code1 code0 idd
.endc
.end
