Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix we took.
Figures name the bench and corner that gave them.

Current reference
-----------------

- **Slow start.** bias_ref first started in 2.7 us: the start-up injection pinned GN near 0.9 V while
  GP discharged slowly. A weak pull-down on GP during start-up, a weaker GN injection and smaller
  PMOS brought the start to 0.24 to 0.77 us (bias bench, tt, ss, ff).
- **Outputs moved with the supply.** IB moved 2.4 % and IDAC 4.6 % from 1.6 to 1.95 V, from
  channel-length modulation in the mirror. LVT cascodes with their gates on GP and GN brought both
  to 0.5 to 1.0 %.
- **IDAC sat 5 % below IB.** The NMOS drain voltages differed. The same LVT device in the diode
  branch brought them within 0.3 %.
- **Bench currents rang.** Currents taken through sources drifted and jumped with constant node
  voltages, from trapezoidal ringing. The block benches use Gear integration.

- **NaN at ss.** nfet_01v8 at W = 0.42 um, L = 20 um gives NaN at zero bias at ss, and the whole
  operating point failed. The units are L = 18 um.
- **IB moved with the supply at low headroom.** The IPS output has only 0.15 V across it at ss,
  -20 C, 1.6 V, and IB moved 2.7 to 4.8 % over its compliance range. A weak-inversion output with a
  cascode whose gate is driven by a small differential pair (XB held equal to XD) brought the
  compliance to 0.04 to 0.35 % (bias bench, every corner and crossing).
- **The cascode amplifier oscillated.** With a W = 1, L = 4 input pair and an LVT mirror the mirror
  pole sat near crossover and the loop oscillated near 0.2 MHz. A 0.42/3 pair, a 0.42/2 mirror and GB
  tied to VBP during the kick fixed it. Its stability is shown by transient only.
- **The cascode bodies coupled the start step.** With the cascode bodies on their sources the start
  step coupled into VBP and GB and cut IB off for 0.8 us. The bodies sit on VDD.
- **IDAC/IB mismatch.** With weak-inversion NMOS mirrors a pair mismatched by 6.4 % and the ratio
  sigma was 8.6 %. IDAC now comes from a twin of the IB output into strong-inversion NMOS units, and
  the ratio sigma is 2.9 % (bias bench, tt, 16 samples).
- **Amplifier offset.** An L = 0.5 um pair gave a 9.5 mV offset at ff, 110 C (1.5 % ratio error).
  L of 2 to 3 um fixed it.
- **Start-up got slower.** The larger output devices and the kick timing give a start of 1.2 to
  1.7 us (bias bench), against 0.24 to 0.77 us before. The whole clock then starts in 2.31 us at tt
  (startup bench), against the 2 us row. The next step is a kick that ends on a current level.

Trim DAC
--------

- **Code 0 read 4 % high.** Open LVT bit switches leak about 2 nA each at VSG = 0. The bit switches
  are standard-threshold devices.
- **Lost current at ff, 110 C.** With VCLK at 0.8 V the LVT dump switch did not turn off, and 20 %
  of the current was lost at CHG = 0.7 V. The PH and PHB switches are standard-threshold devices.
- **A code step kicked the gate line.** Idle drains floated to VDD and their cascodes kicked the gate
  line by 10.8 mV, a 16 % current error that decayed over 2 us. Idle bits steer to the dump (about
  0.14 uA more), and a step settles in 20 ns.
- **Forward-biased wells.** Bit-switch wells on the source or on the common node were forward-biased
  when hot or with EN low (DNL -0.47 LSB, 20 uA leakage). The wells sit on VDD.
- **Charge per cycle was short.** With W = 8 steering switches the charge per cycle at 12 MHz was
  3.2 % below the static current, from charge on the common node. W = 2 switches gave -0.4 to -1.0 %.
- **The gate line settled in 8 us after EN.** The shared gate line carries the gate area of all 75
  units (6 to 8 pF, set by the 3 % unit sigma), and the reference diode's gm settles it with a time
  constant of about 2 us. No precharge can land within 1 % of the final gate voltage, and even an
  infinite reference current leaves each unit's own C/gm of about 0.5 us. A gate-line buffer fixed
  it: a diode takes the part of IREF that the reference does not carry, and a 70 times larger copy of
  it pulls the gate line down against a diode. The line is precharged a threshold below VDD by NMOS
  followers, so the current rises from below with no surge. Settling to 1 % takes 0.70 to 0.98 us
  at every corner and crossing (DAC bench), for 0.66 uA at tt.
- **A PMOS follower left the sink no room.** As a first buffer it put IREF a threshold below the
  gate line, 0.08 V at ss, 1.6 V, -20 C.
- **An integrating error node oscillated.** Windup drove the gate line 0.2 to 0.6 V below final and
  the diode took microseconds to bring it back. The loop is proportional, with its slew bounded at
  70 IREF.
- **A wide diode carried too little.** A W = 6.72 um pfet carried 7 times less than sixteen
  W = 0.42 um devices, because narrow pfet_01v8 devices have another threshold. It is built from
  W = 0.42 um devices.
- **The copies moved with the supply.** Uncascoded L = 1 um copies moved the current 1.8 % from 1.6
  to 1.95 V. Both copies are cascoded (0.19 %).
- **Short reference devices drift with temperature.** The reference and base are L = 5 to 5.5 um
  to cut the gate area. Their ratio to the L = 20 um bit units moves the code 16 current about +2 %
  at -20 C and -6 % at 110 C (DAC bench, tt), which calibration does not remove. It shows in the
  drift row.
- **A subcircuit parameter named ln** collides with ngspice's ln() and fails with a Formula() error.

Level shifter
-------------

- **Leakage with EN low.** The shifter leaked 130 nA with EN low at ff, 110 C, through a
  short-channel output PMOS. An L = 0.35 um output pair brought it to 1.3 nA.

Pseudo-supply and relaxation core
---------------------------------

- **Trigger gates loaded CHG.** Six long trigger units added about 350 fF to CHG and the period
  reached 340 ns. The trigger uses L = 1 um units, two of them, with a strength ratio of 3.
- **VLOW too close to V_L.** The discharge crawled (T2 of 60 to 85 ns). A wider VLOW diode fixed it.
- **VCLK ripple.** With 1.7 pF of decoupling and a slow loop VCLK rippled by 80 mV. 2.5 pF and
  compensation fixed it.
- **Loop margin of 13 degrees.** The pass gate and VCLK form two high-impedance poles. A series RC at
  the pass gate gave 50 to 54 degrees at tt and ss (loop bench).
- **Slow start of the pseudo-supply.** IB alone slewed the compensation network. The pass gate is
  pulled low until VCLK passes one threshold.
- **Weak discharge switch at ff, 110 C.** With VCLK near 0.9 V the switch barely turned on and the
  discharge took 46 % of the period. A 2/0.15 switch fixed it.
- **27 uA with EN low.** Mp1 conducted backwards from the raised pass gate into VCLK. An NMOS switch
  on Mp1's drain opens with EN low.
- **The pass device could not shut at ff, 110 C, 1.95 V.** In the first loop the pass gate was
  Mp1's own drain and could not rise above VCLK, so Mp1 left saturation (VSD 53 mV), the loop stopped
  regulating and f moved 9.6 % from 1.6 to 1.95 V at ff (core bench). Mp1 now drains into a diode
  and its current reaches the pass gate through two mirrors, so the gate swings rail to rail. This
  also took Mp1's channel-length modulation out of the rejection: VCLK moves 0.2 to 0.8 mV from 1.6 to
  1.95 V at tt, ss and ff (53 to 59 dB) and 3.2 mV at ss, 110 C (41 dB). Margins are 55 to 61 degrees
  at every loop-bench point (loop bench, schematic, ideal IB).
- **The new loop started slowly.** The pass gate was slewed by IB/2 into the compensation capacitor
  and VCLK took about 4 us. A start-up ties the gate to a pass-unit diode fed with 8 IB until Mp1
  first carries IB/2.
- **The start-up oscillated with the loop.** A pull-down to the rail made VCLK overshoot and sag
  enough to retrigger it (1.07 to 1.47 V, about 1 us period). The start-up latches once per enable
  and clamps the gate to the diode level.
- **Thin margin just below V_H.** At ff, 1.6 V that point showed 28 to 43 degrees with a small
  compensation zero. RZ of 560 squares with CZ of 10 x 10 um gives 55 degrees there.
- **Start-up of the pseudo-supply is still about 2 us.** About 0.3 us goes on IB charging the Rb
  chain, and VCLK then ramps into 2.5 pF. At ss, 1.6 V VCLK overshoots to about 1.51 V for 0.3 us.
- **The trigger is slow at its own currents.** At the trip point the trigger's first stage carries
  0.1 to 0.5 uA into about 6 fF while CHG ramps at about 2 mV/ns, so each decision takes 15 to 20 ns
  and CHG overshoots V_H by about 35 mV. The plan assumed 0.1 ns of delay. T2, delay and undershoot
  take 14 to 44 % of the period (core bench) against a 12 % budget. In the whole clock at tt the
  discharge phase is 22 to 26 % of the period (untrimmed bench).
- **The low trip is slow at fs.** At fs (fast NMOS, slow PMOS) the discharge phase takes 80 % of the
  period and mid code runs at 4.1 MHz (untrimmed bench, fs, 1.8 V, 27 C). CHG falls to about 0.49 V,
  within a few mV of VLOW, and the trigger's weak series PMOS stack takes tens of nanoseconds to pull
  its output up there. A wider VLOW diode lowers VLOW but does not cure it: at W = 16, 24, 48 and
  96 um the discharge still took 72, 68, 60 and 51 % of the period at fs, while mid code at tt fell to
  11.0 MHz at W = 96 um (untrimmed bench, scratch runs). VLOW stays at W = 6 um. The cure needs a
  VLOW that replicates the trigger's own low trip, or a trigger whose low trip does not rest on its
  weak PMOS stack. Until then the clock cannot trim at fs.
- **The hysteresis targets conflict.** With the replica at an inversion coefficient of 5, VSG + VGS
  at ss, -20 C is already 1.43 V, so an inversion coefficient of 5, a 60 % share of IB Rb and VCLK at
  most 1.45 V cannot all hold. The 1.45 V headroom was kept, because the supply row rests on it. The
  replica runs at an inversion coefficient of about 1 to 3, and IB Rb is 17 % of the hysteresis.
- **Mid code ran slow.** With the plan's charge current of 2.75 IB the whole clock ran at 9.5 MHz at
  mid code at tt (untrimmed bench), because of the trigger delay above and about 30 fF of DAC, trigger
  and wire capacitance on CHG beside C1. With IDAC at 11/7 IB it ran at 11.97 MHz at tt, 9.14 MHz at
  ss and 14.6 MHz at ff (untrimmed bench, each corner at its own supply and temperature). Code 31
  reaches about 1.26 times mid code and code 0 about 0.69 times, so ss could not reach 12 MHz. IDAC
  is 12/7 IB, which puts mid code near 13 MHz at tt, between the two reaches.
- **A slow DAC made a false mid-code figure.** With the first DAC, whose current fell from above
  with a 2 us time constant, the 6 us untrimmed bench read 12.03 MHz at mid code while the settled
  clock ran at about 9.8 MHz there (clock bench, tt). The fast DAC removed the error, and the
  untrimmed bench measures from 3 us.

Benches
-------

- **The short benches measure before a cold clock has settled.** untrimmed, supply and drift take
  the frequency from 3 us after the start of a 6 us transient (EN at 0.2 or 0.5 us). At tt, -20 C,
  1.6 V the clock only starts near 3 us and settles near 5 us (11.28 MHz from 5 to 6 us, against
  11.41 MHz at 1.95 V), so the untrimmed bench read 10.27 MHz there and the supply figures at cold
  points include start-up (untrimmed bench of the CI run of commit ed382d2, edge-by-edge reading
  of its waveform). The fix is a slower start, or a later and longer window in these benches; it
  is listed with the rows it touches.

Calibration logic
-----------------

- **done came one reference period late.** A registered done rose one reference period after the
  fifth acknowledgement, 48.87 us after EN against the 48.2 us budget. done is now the AND of three
  flops, of which only the synchronised decision flag moves when it rises, so it cannot glitch.
- **The first logic bench missed two slips.** A THRESHOLD off by one and a done that ignored the
  acknowledgements both passed. The bench now predicts each search exactly (every gate holds N or
  N + 1 cycles), and has an oscillator that stops mid-search and a saturated-count case.
- **Icarus reported a known concatenation as unknown.** Icarus 13's ``$isunknown`` flagged a fully
  known concatenation, which failed the reset test falsely. The bench compares a reduction XOR with
  ``1'bx`` instead.
- **An unsigned comparison failed at code 0.** A 5-bit code compared with the int ``ideal - 1``
  became unsigned. The bench casts with ``int'()``.
- **ngspice lost the path of the compiled logic.** ngspice folds a deck to lower case and does not
  expand ``$ROOT`` inside ``sim_args``, and the co-simulation then ran on with its outputs stuck and
  only a warning about mismatched input counts. The co-simulation test substitutes the path itself
  and fails on that warning.
- **The routing check read false shorts after extraction.** ``drt::check_drc`` after
  ``extract_parasitics`` reported 556 markers on a clean layout. The flow's report runs the check
  first, where it reports 0, and 9 with one cell moved on purpose.
- **An OpenROAD query crashed with no fanout limit.** ``sta::max_fanout_violation_count`` crashes
  when no limit is set, so the violation count uses slew and load only.
- **Hold slack after extraction was thin.** With a hold margin of 0.1 ns the fast-corner hold slack
  after extraction was 0.080 ns. A margin of 0.2 ns gave 0.154 ns (flow bench).

Rows still open
---------------

The figures are from the CI run of commit ed382d2. Each row stands in ``signoff/pending``.

- **cal and settle at fs.** The low trip at fs is the cause (see above). Attempts so far: one, a wider
  VLOW diode at four widths, which did not cure it.
- **untrimmed.** Mid code spans 3.8 to 15.9 MHz over the corners and points. The passives alone
  exceed 20 % at ss and ff (design review R4), and fs adds its slow low trip. No attempt has been
  aimed at this row yet.
- **untrimmed_mismatch.** 20.8 % at one of 16 samples at tt. No attempt yet.
- **supply.** 1.6 % at ff and sf; 6.1 % at tt and 27.1 % at ss, where the bench reads the clock
  during start-up at 1.6 V. Attempts: one, the pseudo-supply loop rework, which took the supply
  change at ff from 9.6 % to 0.2 % in the core bench.
- **drift.** 12.3 % at tt. The clock follows the PTAT IB, because IB Rb is only about 17 % of the
  hysteresis, so the pseudo-supply's compensation does not yet hold. No attempt yet.
- **startup.** 2.5 to 4.6 us. Attempts: two, the faster DAC gate line (8.3 us to 0.7 us for the DAC
  alone) and the pseudo-supply start-up latch.
- **model_fit and drift_model.** The model is not built yet.
