supply sensitivity at fixed codes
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

* plain variables keep their values across analyses, vectors stay with their plot
set worst = 0
foreach code 0 16 31
  alterparam code=$code
  * code 0 at ss runs near 4.5 MHz: 24 periods after the 4.5 us start need 10 us
  set tstop = 7.5u
  if $code = 0
    set tstop = 10u
  end
  set fmin = 1e30
  set fmax = 0
  foreach supply 1.6 1.95
    alterparam vdd=$supply
    reset
    tran 0.5n $tstop
    meas tran tspan trig v(clk_out) val=0.8 td=4.5u rise=1 targ v(clk_out) val=0.8 td=4.5u rise=25
    let f = 24 / tspan
    echo "code $code at $supply V: $&f Hz"
    if f < $fmin
      set fmin = "$&f"
    end
    if f > $fmax
      set fmax = "$&f"
    end
  end
  let change = 100 * ($fmax - $fmin) / $fmin
  echo "f_change_code$code = $&change"
  if change > $worst
    set worst = "$&change"
  end
end
echo "f_change_pct = $worst"
.endc
.end
