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

All figures below come from one run of `bash .ci/run` in a fresh clone of commit ed382d2 on
2026-12-20 (`signoff run signoff/bandtrim_clock.toml`, report in
`build/signoff/bandtrim_clock/report.json`). Every block is a schematic with estimated wire loads;
no layout is drawn yet. Later commits changed only `signoff/pending`, the `make tb` target, the README
and the documents.
The clock calibrates itself within 3 % at tt, ss, ff and sf, and at the crossings ss at 110 C and
ff at -20 C. It does not at fs, where the trigger's low trip is too slow; that and every other row
not met are listed with their figures in `signoff/pending`.

| corner | f after calibration | code | enable to settled | supply current | start-up | supply change | loop margin | jitter (estimate) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 11.853 MHz | 12 | 47.10 us | 5.49 uA | 3.18 us | 6.1 % | 57.4 deg | 0.62 % |
| ss, 1.6 V, -20 C | 11.857 MHz | 18 | 47.77 us | 4.57 uA | 4.63 us | 27.1 % | 60.8 deg | 0.64 % |
| ff, 1.95 V, 110 C | 11.884 MHz | 1 | 47.10 us | 8.35 uA | 2.66 us | 1.6 % | 55.3 deg | 0.57 % |
| sf, 1.8 V, 27 C | 11.872 MHz | 5 | 47.10 us | 5.88 uA | 2.51 us | 1.6 % | 57.6 deg | 0.66 % |
| fs, 1.8 V, 27 C | 3.871 MHz | 31 | not settled | 4.27 uA | not measured | not measured | 56.1 deg | 0.18 % |
| ss, 1.6 V, 110 C | 12.003 MHz | 12 | 47.10 us | 6.54 uA | | | | |
| ff, 1.95 V, -20 C | 11.980 MHz | 31 | 47.10 us | 4.89 uA | | | | |

![Calibration at tt](doc/calibration_tt.png)

The plots of the calibration at tt and at ss (`doc/calibration_ss.png`) are drawn by
`tools/plot_calibration.py` (`make plots`) from the clock-bench waveforms of the same run. At tt the search ends at
code 12, one step below code 13 (11.97 MHz), which the logic cleared at the threshold of 97 counts.

The supply change at tt and ss and the drift include start-up: the short benches read the clock from
3 us, before it has settled at 1.6 V and -20 C (see `doc/design_notes.rst`). The supply current rows
of the specification hold at tt only. The sign-off table of the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| calibrated frequency error from 12 MHz, whole clock on transistors with the logic in d_cosim (extracted core once drawn) | at most 3 | 1.2248 | % | tt | 1.2248 | 1.2248 | met on the schematic |
| calibrated frequency error from 12 MHz at every corner, on transistors (extracted core once drawn) | at most 3 | 67.74 | % | fs | 0.97117 | 67.74 | missed on the schematic |
| calibrated frequency error with device mismatch, fixed seeds | at most 3 | 0.85175 | % | tt sample 6 | 0.034587 | 0.85175 | met on the schematic |
| enable, with the supply up, to done with the final code applied, on transistors | at most 50 |  | us |  |  |  | not measured |
| supply current after calibration with the logic idle, averaged over a transient, on transistors | at most 6 | 5.4883 | uA | tt | 5.4883 | 5.4883 | met on the schematic |
| stretch: supply current below 3 uA | at most 3 | 5.4883 | uA | tt | 5.4883 | 5.4883 | missed on the schematic (stretch) |
| frequency error from 12 MHz at mid code before trim, on transistors | at most 20 |  | % |  |  |  | not measured |
| frequency error at mid code before trim with device mismatch, fixed seeds | at most 20 | 20.776 | % | tt sample 4 | 0.93589 | 20.776 | missed on the schematic |
| largest frequency change at a fixed code (0, 16 and 31) from 1.6 to 1.95 V, on transistors | at most 3 |  | % |  |  |  | not measured |
| drift over -20 to 110 C at the code found at 27 C, on transistors | at most 5 | 12.306 | % | tt | 12.306 | 12.306 | missed on the schematic |
| drift over -20 to 110 C at the code found at 27 C, from the model | at most 5 |  | % |  |  |  | not measured |
| model prediction of the untrimmed frequency against transistors | at most 2 |  | % |  |  |  | not measured |
| enable to a running clock within 1% of its final frequency, from the zero-current state, on transistors | at most 2 |  | us |  |  |  | not measured |
| phase margin of the pseudo-supply feedback loop loaded by the Schmitt trigger, on transistors | at least 45 | 55.299 | deg | ff | 55.299 | 60.845 | met on the schematic |
| stretch: cycle-to-cycle jitter, rms, an estimate from .noise | at most 0.3 | 0.66414 | % | sf | 0.17711 | 0.66414 | missed on the schematic (stretch) |
| failed checks of the self-checking bench and the reset test with unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic over the slow and fast corners | at least 0 | 17.191 | ns | tt | 17.191 | 17.191 | met |
| worst hold slack of the routed logic over the slow and fast corners | at least 0 | 0.154 | ns | tt | 0.154 | 0.154 | met |
| routing violations of the logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| calibrated frequency error at ss, 1.6 V, 110 C, on transistors | at most 3 | 0.02829 | % | ss temp=110 | 0.02829 | 0.02829 | met on the schematic |
| calibrated frequency error at ff, 1.95 V, -20 C, on transistors | at most 3 | 0.16999 | % | ff temp=-20 | 0.16999 | 0.16999 | met on the schematic |


## Setting up and testing

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH=$PWD/build/venv/bin:$PATH
make check
```

`make check` runs the unit tests (pytest) and then `signoff run` whole on every configuration in
`signoff/`. `bash .ci/run` does both steps from a fresh clone and prints `signoff/pending`. A whole
run takes about 80 minutes on 8 cores, longer than the 30 minutes we aim at, because each of the 15
whole-clock runs (EN to 10 us after done, with the logic in d_cosim) takes about 25 minutes of
ngspice on one core.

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

`benches/blocks/` holds a plain deck for each block on its own (bias_ref, trim_dac, level_shifter,
and the pseudo-supply with the relaxation core). They were run with `signoff sim` from working
configurations that are not committed, and are not part of the sign-off run.

## Documents

- `doc/design_review.rst`: the review of the plan and the run that covers each finding.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet, with its figure, and every part not built yet.
