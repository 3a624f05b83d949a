"""Phase margin of the pseudo-supply loop, with the core held in each of its two phases.

Inside the trigger's hysteresis both phases are valid operating points, so a plain .op lands in
either. The bench reaches each phase by a transient, then starts the operating point of the
AC runs from that transient's last values, given as a nodeset on every node.
"""

import os
import re
import sys
from pathlib import Path

from bandtrim import measure

# IB follows the reference's own law: a res_high_po like its Rs, and (T/300 K)^1.55 for its
# departure from PTAT, which gives 149 nA at tt, 27 C and 107 to 231 nA over the corners
IB_GAIN = 0.818
# Each copy is held inside the hysteresis, as a share of it counted from V_L. Near either trip point
# the trigger turns slowly at ss and sf (a copy held 20 mV inside V_H at ss, -20 C flips within 2 us),
# so the charging copy sits at 40 % and the discharging copy at 60 %; the droop run crosses V_H.
CHARGING_SHARE = 0.4
DISCHARGING_SHARE = 0.6

FIXTURE = """vsup vdd 0 {vdd}
ven en 0 {vdd}
vrs rsa 0 0.1
xrs rsa rsb 0 sky130_fd_pr__res_high_po_0p35 l=552
vrm rsb 0 0
"""

# one core with its IB source, bench loads and the two injection points; CHG from a source
COPY = """
bib{n} 0 ib{n} I=i(vrm)*{gain}*((temper+273.15)/300.15)**1.55
cib{n} ib{n} 0 20f
xcore{n} vdd 0 en ib{n} vclk{n} vg{n} chg{n} ph{n} phb{n} out{n} core
vchg{n} chgs{n} 0 {source}
rchg{n} chgs{n} chg{n} 1k
cph{n} ph{n} 0 6f
cphb{n} phb{n} 0 6f
cout{n} out{n} 0 4f
cwire{n} vclk{n} 0 8f
iinjv{n} 0 vclk{n} dc 0 ac 0
iinjg{n} 0 vg{n} dc 0 ac 0
"""

TRIP = """loop bench: trip points from a slow triangle on CHG
.include {header}
.include {netlist}
{fixture}{copy}
.control
set num_threads=1
tran 5n 22u
let half = 0.5*v(vclk1)
meas tran vh find v(chg1) when v(out1)=half fall=1
meas tran vl find v(chg1) when v(out1)=half rise=1
echo "v_high = $&vh" > trip.txt
echo "v_low = $&vl" >> trip.txt
.endc
.end
"""

# copy 1 comes down into the discharging phase, copy 2 up into the charging phase, copy 3 then
# crosses V_H at the charging slope for the droop figure; the state is taken at the last point
STATES = """loop bench: each phase reached from its own side
.include {header}
.include {netlist}
{fixture}{copies}
.control
set num_threads=1
set filetype=ascii
tran 0.5n 4u 3.3u
write state.raw
let half = 0.5*v(vclk3)
meas tran tcross when v(out3)=half fall=1
let tpre = tcross - 20n
let tpost = tcross + 60n
meas tran vpre find v(vclk3) at=tpre
meas tran vmin min v(vclk3) from=tcross to=tpost
let droop = (vpre - vmin)*1000
echo "droop_mv = $&droop" > droop.txt
.endc
.end
"""

AC = """loop bench: loop gain in each phase
.include {header}
.include {netlist}
{fixture}{copies}
{nodesets}
.control
set num_threads=1
op
let state1 = v(ph1)/v(vclk1)
let state2 = v(ph2)/v(vclk2)
let vclk_v = v(vclk2)
let headroom_v = v(vdd) - v(vclk2)
echo "state1 = $&state1" > ac.txt
echo "state2 = $&state2" >> ac.txt
echo "vclk_v = $&vclk_v" >> ac.txt
echo "headroom_v = $&headroom_v" >> ac.txt
foreach k 1 2
  alter iinjv$k acmag = 1
  alter iinjg$k acmag = 0
  ac dec 20 1k 1g
  let h1 = v(vg$k)/v(vclk$k)
  set p1 = $curplot
  alter iinjv$k acmag = 0
  alter iinjg$k acmag = 1
  ac dec 20 1k 1g
  let h2 = v(vclk$k)/v(vg$k)
  alter iinjg$k acmag = 0
  let lg = -{{$p1}}.h1*h2
  let lg_db = db(lg)
  let lg_ph = 180/pi*cph(lg)
  meas ac fc when lg_db=0 fall=1
  meas ac phc find lg_ph at=fc
  meas ac gain find lg_db at=1k
  let margin = 180 + phc
  if margin > 180
    let margin = margin - 360
  end
  echo "margin$k = $&margin" >> ac.txt
  echo "crossover$k = $&fc" >> ac.txt
  echo "gain$k = $&gain" >> ac.txt
end
.endc
.end
"""


def last_point(path):
    """Node voltages at the last time point of an ASCII raw file."""
    text = Path(path).read_text(errors="replace")
    header, _, data = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+voltage", header, re.M)
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    numbers = data.split()
    if not names or len(numbers) < count + 1:
        raise measure.MeasurementError(f"{path}: no usable data")
    # each point is an index followed by one value per variable (the first is time)
    point = numbers[-(count + 1):]
    columns = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header, re.M)
    state = dict(zip(columns, (float(x) for x in point[1:])))
    nodes = {re.sub(r"^v\((.*)\)$", r"\1", name): state[name] for name in names if name in state}
    return {name: value for name, value in nodes.items() if "#" not in name}


def margin(folder, header, netlist):
    fixture = FIXTURE
    triangle = "dc 0.5 pwl(0 0.3 2u 0.3 12u 1.0 22u 0.3)"
    measure.ngspice(TRIP.format(header=header, netlist=netlist, fixture=fixture, copy=COPY.format(n=1, source=triangle, gain=IB_GAIN)),
        folder, "trip")
    trip = measure.values(Path(folder) / "trip.txt", ["v_high", "v_low"])
    v_high, v_low = trip["v_high"], trip["v_low"]
    if not 0.1 < v_low < v_high:
        raise measure.MeasurementError(f"trip points {v_low:.3f} and {v_high:.3f} V make no hysteresis")

    low = v_low + DISCHARGING_SHARE * (v_high - v_low)
    high = v_low + CHARGING_SHARE * (v_high - v_low)
    # each copy passes through both phases first, so it reaches its own phase by a trip; the
    # excursions go 0.25 V past the trip points, because 0.1 V below V_L at ss, -20 C the trigger can
    # rest in a middle state with VCLK low
    over, under = v_high + 0.25, max(v_low - 0.25, 0.1)
    sources = {
        1: f"dc {low} pwl(0 {under} 0.5u {under} 1u {over} 1.5u {over} 3u {low})",
        2: f"dc {high} pwl(0 {over} 0.5u {over} 1u {under} 1.5u {under} 3u {high})",
        3: f"pwl(0 {over} 0.5u {over} 1u {under} 1.5u {under} 3u {high} 3.5u {high} 3.6u {v_high + 0.3})",
    }
    copies = "".join(COPY.format(n=n, source=source, gain=IB_GAIN) for n, source in sources.items())
    measure.ngspice(STATES.format(header=header, netlist=netlist, fixture=fixture, copies=copies), folder, "states")
    droop = measure.values(Path(folder) / "droop.txt", ["droop_mv"])["droop_mv"]

    state = last_point(Path(folder) / "state.raw")
    nodesets = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in state.items()
                         if not name.split(".")[0].endswith("3"))
    held = "".join(COPY.format(n=n, source=f"dc {level}", gain=IB_GAIN) for n, level in ((1, low), (2, high)))
    measure.ngspice(AC.format(header=header, netlist=netlist, fixture=fixture, copies=held, nodesets=nodesets), folder, "ac")
    result = measure.values(Path(folder) / "ac.txt", ["state1", "state2", "vclk_v", "headroom_v", "margin1", "margin2"])
    if result["state1"] < 0.5 or result["state2"] > 0.5:
        raise measure.MeasurementError(f"the operating point left its phase (PH over VCLK {result['state1']:.2f} "
                                       f"discharging, {result['state2']:.2f} charging)")
    return {
        "phase_margin_deg": min(result["margin1"], result["margin2"]),
        "margin_discharging_deg": result["margin1"],
        "margin_charging_deg": result["margin2"],
        "vclk_v": result["vclk_v"],
        "headroom_v": result["headroom_v"],
        "droop_mv": droop,
        "v_high_v": v_high,
        "v_low_v": v_low,
    }


def main():
    return measure.command("loop", lambda: margin(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                                  os.environ["SIGNOFF_NETLIST"]))


if __name__ == "__main__":
    sys.exit(main())
