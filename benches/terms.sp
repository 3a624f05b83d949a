terms of the period at a fixed code, at -20, 27 and 110 C
.param t_enable=0.3u code=16
.include $ROOT/benches/drive.spice
.include $ROOT/spice/bandtrim_clock.spice
.include $ROOT/benches/clock_load.spice
.include $ROOT/build/kit/sky130_fd_sc_hd__dlclkp_1.spice

vdd vdd 0 {vdd}
xen 0 en enable_drive
xcode 0 c4 c3 c2 c1 c0 code_drive

* RUNNING CLOCK
xdut vdd 0 en c4 c3 c2 c1 c0 clk_out bandtrim_clock
xload vdd 0 clk_out clock_load

* HELD COPY
* the same blocks with CHG held through 1 kOhm, first below V_L in the charging phase, then on a
* slow triangle for the trip points; IB and IDAC pass through 1 kOhm each, so their currents are read
xbias vdd 0 en ibs idacs bias_ref
rib ibs ib 1k
ridac idacs idac 1k
xcore vdd 0 en ib vclk vg chg ph phb out core
xdac vdd 0 en idac c4 c3 c2 c1 c0 ph phb chg trim_dac
xshift vdd 0 vclk en out clk_held level_shifter
cheld clk_held 0 20f
vchg chgs 0 pwl(0 0.3 3u 0.3 3.2u 0.35 4u 0.35 6u 1.1 8u 0.3)
rchg chgs chg 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.ph) v(xdut.chg) v(xdut.vclk) v(chg) v(chgs) v(out) v(vclk) v(ibs) v(ib) v(idacs) v(idac)
foreach celsius -20 27 110
  reset
  option temp=$celsius
  tran 0.5n 8u
  let held_chg = v(chg)
  let held_source = v(chgs)
  let held_out = v(out)
  let held_vclk = v(vclk)
  let ib_held = (v(ibs) - v(ib))/1000
  let idac_held = (v(idac) - v(idacs))/1000
  let run_ph = v(xdut.ph)
  let run_chg = v(xdut.chg)
  let run_vclk = v(xdut.vclk)
  wrdata terms_$celsius run_ph run_chg run_vclk held_chg held_source held_out held_vclk ib_held idac_held
end
.endc
.end
