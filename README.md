# bandtrim-clock

bandtrim-clock is hard IP in SKY130 for the sensor clock of a passive UHF RFID temperature tag that
monitors switchgear and busbars. It is a 12 MHz Schmitt-trigger relaxation clock whose trigger runs
from a pseudo-supply built of replicas of its own switching pair, so that both trip points track the
transistor thresholds and the hysteresis is left to a resistor drop. At enable it counts its own
cycles against a 1.5 MHz reference and trims a 5-bit current DAC by binary search, then raises done.
The supply range is 1.6 to 1.95 V and the temperature range -20 to 110 C.

```
 EN ---------+------------------------------+
             v                              v
       +-----------+   IB   +---------------------------+
       | bias_ref  |------->| core                      |
       +-----------+        |  pseudo_supply  relax_core|  OUT  +---------------+
             | IDAC         |  (VCLK)                   |------>| level_shifter |---+--> CLK_OUT
             v              +---------------------------+       +---------------+   |
       +-----------+  CHG      ^    | PH, PHB                                       |
       | trim_dac  |-----------+    |                                               |
       |           |<---------------+                                               |
       +-----------+                                                                |
             ^ CODE[4:0]    +---------------+                                       |
             +--------------| bandtrim_cal  |<-------- clk_osc ---------------------+
                            |    (logic)    |<-------- CLK_REF, 1.5 MHz
                            +-------+-------+
                                    +--> DONE
```

The trigger compares its input devices with fixed replica currents: in the charging phase a PMOS
twin of the replica against four replica NMOS currents, in the discharging phase an NMOS twin
against six replica PMOS currents. Both trip points are then fixed offsets from the replica's own
levels, and the hysteresis is IB Rb less n UT ln 6. C1 discharges through Rd into a diode of eight
trigger NMOS units. The pseudo-supply and the relaxation core form one drawn cell, `core`
(`layout/core.py`, 74.1 x 90.1 um, 6678 um2), with the replica and trigger pairs in two
common-centroid rows.

## Results

Figures from `bash .ci/run` in a fresh clone of commit 4174208 with an empty HOME on this 8-core
machine (2026-12-22, 18 minutes, exit 0). Every row of `signoff/bandtrim_clock.toml` ran on
the extracted core with the other blocks as schematics. Verdicts: `SIGNOFF OPEN` for bandtrim_clock
(every failure stands in `signoff/pending`), `SIGNOFF PASS` for bandtrim_core. Only `SIGNOFF PASS`
is signed off, so the clock as a whole is not.

| row | limit | result | status |
|---|---|---|---|
| cal (after calibration) | 3 % | 1.35 % tt (code 12), 0.81 % sf, 1.42 % ss (code 31), 0.32 % ff (code 3), 0.06 % fs | met |
| cal_slow_hot, cal_fast_cold, cal_fast_warm | 3 % | 0.16 % (ss, 1.6 V, 110 C, code 28), 0.10 % (ff, 1.95 V, -20 C, code 2), 0.51 % (ff, 1.8 V, 90 C, code 2) | met |
| cal_mismatch (8 samples) | 3 % | 0.19 to 0.91 % (codes 9 to 27) | met |
| settle | 50 us | 47.1 us at every corner (done rises once the clock is within 3 %) | met |
| idd (tt) | 6 uA | 5.49 uA at code 12 | met |
| idd_mismatch (own row, 8 samples) | 6 uA | 5.07 to 6.16 uA | open |
| drift (tt, code 13) | 5 % | 2.82 % | met |
| supply | 3 % | 0.98 % ff, 1.60 % tt, 1.64 % sf, 1.73 % fs, 1.96 % ss | met |
| untrimmed (code 16) | 20 % | tt, sf and fs at -20 C within 4.7 %, ss 14.8 to 16.7 %, ff 26.2 to 29.2 %; no steady clock at fs, 110 C | open (design review R4) |
| untrimmed_mismatch (16 samples) | 20 % | 10.55 to 13.55 MHz, worst 12.9 % | met |
| startup | 2 us | 1.28 us ff, 1.35 us tt, 1.75 us fs, 4.67 us ss, 5.65 us sf | open |
| loop_margin (extracted core) | 45 deg | 51.4 ff, 58.1 fs, 69.6 tt, 70.0 sf, 74.8 deg ss | met in both configurations |
| jitter (stretch) | 0.3 % | 0.41 to 0.44 % | stretch, missed |
| logic, flow | | logic bench passes; flow setup slack 17.19 ns, hold slack 0.154 ns (fast), no violations | met |
| model_fit, drift_model | | the model is not built yet | open |

Calibration keeps the highest code that counts 96 or less in twelve reference periods, so it ends
up to one DAC step below 12 MHz. The DAC's base of 28 units keeps that step at most 2.6 % of
frequency at the low codes where ff trims (design notes, trim DAC).

The core (`layout/core.py`) is 74.1 x 90.1 um, 6678 um2, with Magic DRC clean, netgen LVS matched
and both planted faults caught (bandtrim_core). In the CI run each whole-clock run (clock bench,
one ngspice thread, EN through calibration to 52 us) took 242 to 305 s of ngspice analysis time
with eight runs sharing the eight cores, within the budget of 8 minutes a run, and the whole of CI
took 18 minutes against the 30 we aim at. The terms of the period at every corner and temperature
are in `doc/design_notes.rst`; they were taken before the discharge rework and have not been rerun
on it.

## Setting up and testing

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH=$PWD/build/venv/bin:$PATH
make all
make check
```

`make check` runs the unit tests (pytest) and then `signoff run` whole on every configuration in
`signoff/` (`bandtrim_clock.toml` of kind models, `bandtrim_core.toml` of kind analog for the drawn
core). The configurations run side by side, each into `build/check/NAME.log`, and the logs are
printed once both have ended. `bash .ci/run` does both from a fresh clone and prints `signoff/pending`.

The project needs these tools on the machine: `signoff` (the sign-off command; the last line of its
output is the verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with its XSPICE code
models and Icarus support for `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`,
OpenROAD-flow-scripts in `FLOW_HOME`, Magic, Netgen and KLayout for the sign-off of the drawn core,
and the SKY130 kit in `PDK_ROOT`. Python packages are listed in `requirements.txt` (gdstk draws the
core).

## Commands

| command | what it does |
|---|---|
| `make tables` | sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at L of 0.35 um and more into gm/ID, fT and inverter-delay tables in `tables/` (tt at 27 C, ss at -20 C, ff at 110 C) |
| `make tb CORNER=ss VDD=1.6 TEMP=-20` | runs the whole clock on transistors (the extracted core) with the logic in d_cosim, from enable through calibration to about 4 us after done, and prints frequency, final code, settling time and current |
| `make layout` | writes `build/gds/core.gds`, runs `signoff run signoff/bandtrim_core.toml` (Magic and KLayout DRC, netgen LVS, capacitance extraction, the loop bench on the extracted core at every corner) and then the untrimmed bench on the extracted core at tt |
| `make crossings` | runs each block's shortest bench once, outside CI, at the crossings (ss at -20 C with passives high and low, ff at 110 C at 1.6 V with passives low, ff at 110 C with passives high) and writes `doc/crossings.rst` |
| `make logic` | runs the logic's self-checking Icarus bench |
| `make flow` | takes the logic through the stock OpenROAD flow on sky130hd and prints slack and violations |
| `make plots` | draws the core's layout (`doc/core_layout.png`, KLayout with the kit's colours) and the calibration plots from the clock-bench waveforms of the last sign-off run |
| `make model`, `make sweep`, `make datasheet` | not built yet; each stops with an error and is listed in `signoff/pending` |

`signoff sim signoff/bandtrim_clock.toml terms --corner ss` runs the terms bench, the designers'
instrument: the core with its bias and DAC at code 16, read after settling at -20, 27 and 110 C,
printing IB, the DAC current, V_H, V_L, VCLK, T1, T2, both decision delays, the overshoot and the
undershoot. There is no VLOW in this design.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | EN must be low while VDD ramps |
| EN | input | VDD | high runs the clock and the calibration; low powers every block down to leakage and returns the code to 16 |
| CODE4 to CODE0 | input | VDD | DAC code, driven by bandtrim_cal |
| CLK_OUT | output | VDD | the clock, also the logic's clk_osc; the figures assume the logic's clock-gate input (dlclkp_1) and 20 fF, and more load adds C VDD f to the supply current |

| logic port | direction | function |
|---|---|---|
| clk_ref | input | 1.5 MHz reference |
| clk_osc | input | CLK_OUT |
| en | input | EN |
| code[4:0] | output | DAC code, 16 at reset |
| done | output | high once the fifth decision is acknowledged |

| core port | function |
|---|---|
| VDD, VSS, EN | supply and enable |
| IB | bias current in from bias_ref |
| VCLK | the pseudo-supply, for the level shifter and the DAC's steering gates |
| VG | the pass gate, a pin so that the loop bench can break the loop on the extracted core |
| CHG | the timing capacitor, charged by trim_dac |
| PH, PHB | the phase: PH high while C1 discharges |
| OUT | the clock in the VCLK domain, high while C1 charges |

`benches/blocks/` holds a plain deck for each of bias_ref, trim_dac and level_shifter on its own.
They run with `signoff sim` from working configurations that are not committed, and in
`make crossings`; they are not part of the sign-off run.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the core's second cut, and the run that
  covers each finding.
- `doc/design_notes.rst`: each design failure met, with its cause and fix, the terms of the period,
  the drift balance, the simulation budget and the attempts at the rows still open.
- `doc/crossings.rst`: each block's shortest bench at the crossings (generated by `make crossings`).
- `doc/core_layout.png`: the drawn core.
- `signoff/pending`: every row not met yet, with its figure, and every part not built yet.
