drift at the code found at 27 C
.param t_enable=0.2u code=16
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
save v(clk_out)

* SEARCH AT 27 C
* keep a bit while the clock stays below 97 counts in 8 us, as the calibration logic does;
* plain variables keep their values across analyses, vectors stay with their plot
option temp=27
set code = 0
set bit = 16
foreach step 1 2 3 4 5
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code=$trial
  reset
  tran 0.5n 7.5u
  meas tran tspan trig v(clk_out) val=0.8 td=4.5u rise=1 targ v(clk_out) val=0.8 td=4.5u rise=25
  let f = 24 / tspan
  echo "trial code $trial: $&f Hz"
  if f < 97 / 8u
    set code = "$trial"
  end
  let half = $bit / 2
  set bit = "$&half"
end

* TEMPERATURE SWEEP AT THAT CODE
alterparam code=$code
reset
tran 0.5n 7.5u
meas tran tspan trig v(clk_out) val=0.8 td=4.5u rise=1 targ v(clk_out) val=0.8 td=4.5u rise=25
let f = 24 / tspan
set f27 = "$&f"
set worst = 0
foreach celsius -20 0 55 85 110
  option temp=$celsius
  tran 0.5n 7.5u
  meas tran tspan trig v(clk_out) val=0.8 td=4.5u rise=1 targ v(clk_out) val=0.8 td=4.5u rise=25
  let f = 24 / tspan
  let change = 100 * abs(f / $f27 - 1)
  echo "at $celsius C: $&f Hz, $&change %"
  if change > $worst
    set worst = "$&change"
  end
end
let f27_mhz = $f27 / 1e6
echo "code = $code"
echo "f27_mhz = $&f27_mhz"
echo "drift_pct = $worst"
.endc
.end
