# bandtrim-clock

bandtrim-clock is hard IP in SKY130 for the sensor clock of a passive UHF RFID temperature tag that
monitors switchgear and busbars. It is a 12 MHz Schmitt-trigger relaxation clock whose trigger runs
from a pseudo-supply built of replicas of its own switching pair, so that both trip points track the
transistor thresholds and the hysteresis is left to a resistor drop. At enable it counts its own
cycles against a 1.5 MHz reference and trims a 5-bit current DAC by binary search, then raises done.
The supply range is 1.6 to 1.95 V and the temperature range -20 to 110 C.

```
 EN ---------+------------------+-----------+
             v                  v           v
       +-----------+   IB   +---------------+
       | bias_ref  |------->| pseudo_supply |
       +-----------+        +---+-------+---+
             | IDAC        VCLK |       | VLOW
             v                  v       v
       +-----------+  CHG   +---------------+  OUT  +---------------+
       | trim_dac  |------->|  relax_core   |------>| level_shifter |---+--> CLK_OUT
       |           |<PH,PHB-|               |       +---------------+   |
       +-----------+        +---------------+                           |
             ^ CODE[4:0]                                                |
             |              +---------------+                           |
             +--------------| bandtrim_cal  |<-------- clk_osc ---------+
                            |    (logic)    |<-------- CLK_REF, 1.5 MHz
                            +-------+-------+
                                    +--> DONE
```

## Results

RESULTS_TABLE

## Setting up and testing

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH=$PWD/build/venv/bin:$PATH
make check
```

`make check` runs the unit tests (pytest) and then `signoff run` whole on every configuration in
`signoff/`. `bash .ci/run` does both steps from a fresh clone and prints `signoff/pending`.

The project needs these tools on the machine: `signoff` (the sign-off command; the last line of its
output is the verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with its XSPICE code
models and Icarus support for `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`,
OpenROAD-flow-scripts in `FLOW_HOME`, and the SKY130 kit in `PDK_ROOT`. Python packages are listed
in `requirements.txt`.

## Commands

| command | what it does |
|---|---|
| `make tables` | sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at L of 0.35 um and more into gm/ID, fT and inverter-delay tables in `tables/` (tt at 27 C, ss at -20 C, ff at 110 C) |
| `make tb CORNER=ss VDD=1.6 TEMP=-20` | runs the whole clock on transistors with the logic in d_cosim, from enable through calibration to 10 us after done, and prints frequency, final code, settling time and current |
| `make logic` | runs the logic's self-checking Icarus bench |
| `make flow` | takes the logic through the stock OpenROAD flow on sky130hd and prints slack and violations |
| `make layout`, `make model`, `make sweep`, `make datasheet` | not built yet; each stops with an error and is listed in `signoff/pending` |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | EN must be low while VDD ramps |
| EN | input | VDD | high runs the clock and the calibration; low powers every block down to leakage and returns the code to 16 |
| CODE4 to CODE0 | input | VDD | DAC code, driven by bandtrim_cal |
| CLK_OUT | output | VDD | the clock, also the logic's clk_osc |

| logic port | direction | function |
|---|---|---|
| clk_ref | input | 1.5 MHz reference |
| clk_osc | input | CLK_OUT |
| en | input | EN |
| code[4:0] | output | DAC code, 16 at reset |
| done | output | high once the fifth decision is acknowledged |

## Documents

- `doc/design_review.rst`: the review of the plan and the run that covers each finding.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet, with its figure, and every part not built yet.
