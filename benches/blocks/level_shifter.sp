level_shifter block bench
.param vclk=1.1
.param fclk=12e6
.param tr=1n
VSUP vdd 0 {vdd}
VCLKS vclk 0 {vclk}
VEN enr 0 pwl(0 0 0.5u 0 0.502u {vdd} 3.7u {vdd} 3.702u 0)
REN enr en 1k
VIN inr 0 pulse(0 {vclk} 1u {tr} {tr} {0.5/fclk-tr} {1/fclk})
RIN inr in 2k
XDUT vdd 0 vclk en in out level_shifter
* clock wire and the logic's clock input
COUT out 0 25f

* gear integration: trapezoidal rings in currents taken through sources on capacitive nodes
.option method=gear

.control
set num_threads=1
save v(in) v(out) v(vclk) v(vdd) i(vsup) i(vclks)
tran 0.1n 4.2u
* count edges at mid-swing on the input and the output
let nrise = 0
let nfall = 0
let inrise = 0
let infall = 0
let half = v(vdd)[0]/2
let halfclk = v(vclk)[0]/2
let vo = v(out)
let vi = v(in)
let above = 0
let inabove = 0
let k = 0
let n = length(vo)
let tv = time
* edges while EN is high
while tv[k] < 3.6u
  if vo[k] > half
    if above = 0
      let nrise = nrise + 1
      let above = 1
    end
  else
    if above = 1
      let nfall = nfall + 1
      let above = 0
    end
  end
  if vi[k] > halfclk
    if inabove = 0
      let inrise = inrise + 1
      let inabove = 1
    end
  else
    if inabove = 1
      let infall = infall + 1
      let inabove = 0
    end
  end
  let k = k + 1
end
let edges_out = nrise + nfall
let edge_errors = abs(nrise - inrise) + abs(nfall - infall)
echo "edges_out = $&edges_out"
echo "edge_errors = $&edge_errors"
meas tran tin trig at=0 targ v(in) val=$&halfclk rise=10
meas tran tout trig at=0 targ v(out) val=$&half rise=10
meas tran tinf trig at=0 targ v(in) val=$&halfclk fall=10
meas tran toutf trig at=0 targ v(out) val=$&half fall=10
let delay_rise_ns = (tout - tin)*1e9
let delay_fall_ns = (toutf - tinf)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
meas tran qdd integ i(vsup) from=1.5u to=3.5u
meas tran qclk integ i(vclks) from=1.5u to=3.5u
let idd_ua = -qdd/2u*1e6
let iclk_ua = -qclk/2u*1e6
echo "idd_ua = $&idd_ua"
echo "iclk_ua = $&iclk_ua"

* EN low: OUT held low, no static current while IN keeps toggling
meas tran qoff integ i(vsup) from=3.9u to=4.2u
meas tran out_off_max max v(out) from=3.9u to=4.2u
let idd_off_na = -qoff/0.3u*1e9
echo "idd_off_na = $&idd_off_na"
echo "out_off_max = $&out_off_max"
.endc
.end
