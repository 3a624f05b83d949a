Design notes
============

Each entry is a design failure met while building the clock, with its cause and the fix we took.
Figures name the bench and corner that gave them. "First cut" is the design signed off at commit
ed382d2; "second cut" is the present one. Scratch decks are plain ngspice decks built from the same
corner header as ``signoff sim``; they are not committed.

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

- **Start-up, second cut.** The first cut took 1.6 to 3.0 us to bring IB within 1 % (bias bench).
  The regulated-cascode amplifier and its bias branch were removed (50 nA, and 68 fF off GN), IB and
  the DAC twin use small LVT cascodes gated from GP, and the kick was retuned. IB now settles in 0.50
  to 1.33 us over the corners and crossings (bias bench), still above the 0.5 us we aimed at. The
  slow pole is GP, where the IB and DAC-twin outputs (2 x 36 um2, about 265 fF) hang on a 140 nA
  diode: 250 to 300 ns. About 60 kick sizings, a kick ended by a detector, a current-boost kick and
  cross-coupling capacitors did not bring every point below 1.17 us without slowing IDAC.
- **IDAC lagged IB by up to 1.4 us.** The L = 18 um units put 0.83 pF on GD. Small degenerated units
  (7 against 12, W = 0.42 L = 2, about 0.16 V across equal 90 um segments) follow within 0.1 us.
- **Units left in triode.** The degenerated mirror ran its units at 0.03 to 0.06 V. Wide LVT
  cascodes (W = 4 and 6 um, L = 0.5) give 0.11 V.
- **IB's departure from PTAT over R.** IB rises from -9.6 % to +13.3 % against PTAT over R from -20
  to 110 C at tt (bias bench). The cause is the length mix of the PMOS mirror (L = 2 um core, L = 4
  um outputs), not the NMOS pair: with one length it falls to -3.2 / +3.5 %.
- **Mismatch draws follow netlist order.** The kit draws mismatch per instance in netlist order, so
  the same pair read 2.2 % and 3.1 % over 48 seeds in two netlists. The IDAC/IB sigma is 2.5 % over
  64 seeds at tt; a per-device sensitivity estimate gives the same.
- **A wrapper moves the draws.** Putting a device inside a subckt to switch its mismatch off moves
  every later draw, because ngspice draws deeper instances later, so such a run is another sample.
  A mismatch_factor parameter on a block's own instance keeps the other blocks' draws.

- **The deliberate non-PTAT term.** The terms bench (below) showed the drift at tt following the
  charge current, which rose with IB, faster than the hysteresis and the discharge. The DAC twin
  XMOD went from the IB output's W/L = 8.9/4 to 4.45/2: at the mirror's own length it stays near
  PTAT, while IB at L = 4 bends away from it, so IDAC/IB falls about 0.12 %/K. At tt, code 16, on the
  extracted core this took the clock from 10.22 / 10.89 / 11.48 MHz to 11.06 / 11.47 / 11.60 MHz at
  -20 / 27 / 110 C (-6.2 / +5.4 % to -3.5 / +1.2 %; terms bench). The price is matching: the twin
  has 8.9 um2 against 36 um2, so the IDAC/IB sigma rises by about 1.6 times (from 2.5 % over 64
  seeds; not rerun), which calibration removes and untrimmed_mismatch does not.
- **IB carries the supply spread.** bias_ref alone at tt over 48 seeds gives IB a sigma of 11.2 %
  and IDAC/IB 3.8 %. Taking one group's mismatch at a time, the 1.8/2 mirror diode XMP2 gives IB
  8.0 %, XMP1 3.3 %, the NMOS pair 2.7 % and the IB output 1.8 %; the 4.45/2 twin gives IDAC/IB
  3.1 %, the IB output 1.8 % and the NMOS IDAC mirror 0.7 %. The whole clock's current follows IB:
  at tt, code 16, sample 5 has IB 28 % high and draws 6.87 uA (scratch untrimmed deck).
- **Stacked L = 2 devices do not act as one longer device.** Two 3.6/2 devices in series in place of
  each 1.8/2 mirror device (four times the area) raised IB from 149 to 212 nA at tt and cut its rise
  from 1.77 to 1.52 times over -20 to 110 C. Two 8.9/2 devices in series as the DAC twin cut the
  IDAC/IB fall over the same range from 13.6 % to 8.4 % (bias_ref alone, nominal). The upper device
  runs at a few tens of millivolts and misses the DIBL of a single device. Neither was kept, because
  the drift balance rests on both slopes.
- **Parallel mirror units cut the IB spread but slowed the start (not kept).** XMP1 and XMP2 as four
  1.8/2 units each, with the IB output and the DAC twin as four units of 9.25/4 and 4.95/2 so that IB
  and IDAC keep their nominal values, brought the IB sigma from 11.2 to 6.1 % and IDAC/IB from 3.8
  to 2.0 % (bias_ref alone, tt, 27 C, 48 seeds; m with mult, so each instance keeps its one draw).
  IB then rose 1.70 times from -20 to 110 C instead of 1.77, and the drift bench at tt read 3.73 %
  against 3.52 %, with mid code at 11.58 MHz against 11.49 MHz (core before the discharge rework).
  But GP carries four times the gate area: IB came within 1 % 1.08 us after EN instead of 0.39 us,
  and on the startup bench at tt the clock fell slowly from 12.2 MHz at 1.2 us to 11.5 MHz at 6 us
  with no start time found. A single 7.2/2 device per side in place of four units raised IB from 149
  to 270 nA, because the L = 2 threshold depends on width (1.004 V at W = 1.8, 1.044 V at W = 7.2,
  tt, 27 C).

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

- **The first cut's DAC drew about 2.5 uA.** Its gate-line buffer alone took 0.57 uA, and the
  short reference and base units (L = 5 to 5.5 um against L = 20 um bits) moved the code-16 current
  +2 % at -20 C and -6 % at 110 C. The second cut uses one device and length for reference, base,
  loop diode and units (I(16)/IREF moves at most 0.37 % from -20 to 110 C at any corner), one
  cascode per bit, and a proportional gate-line loop whose share of IREF is diode_units/(4
  reference_units), 11 % at nine reference units (35 nA at tt, operating point at code 16). It has
  78 transistors against about 180, draws 73 nA beside its steered current at tt, and cut the CPU time of a 7.5 us
  untrimmed run from 123 s to 81 s (DAC bench and a scratch untrimmed deck, tt).
- **Unit drains collapsed below VSS when the gate line fell.** An L = 20 um unit has about -14 fF of
  drain charge to gate and almost no drain capacitance, so a falling gate line drags the cascode
  source down by volts. The cascode gates are held at VDD while EN is low, and the gate line rests
  just above its level with no current.
- **The gate loop rings above a gain of about 6.** The long reference's drain charge reaches IREF
  as a false missing current (45 degrees at a gain of 8, 8 degrees at 12). The gain is 4, with 67
  to 69 degrees at tt, ss, ff and sf.
- **A precharged IREF pin blinded the loop for 0.4 us**, with the reference cascode in triode. IREF
  is no longer precharged.
- **The loop's share drifted with temperature** through DIBL between the sense diode and the
  pull-down; an LVT cascode over the sense diode fixed it.
- **Supply and charge per phase.** L = 0.35 um cascodes hold I(16)/IREF within 0.24 % from 1.6 to
  1.95 V at ss; L = 1 um steering switches keep the charge per phase within -0.33 to -0.51 % of the
  static current at 12 MHz, against -0.9 to -1.3 % at L = 0.35 um.
- **The DAC settles in 0.95 to 1.56 us, not 1 us** (DAC bench at every corner at -20, 27 and
  110 C, with IREF flowing; 0.85 to 1.80 us when IREF starts with it). The gain of 4 lets the gate
  line slew at only 0.3 to 0.6 V/us. Five attempts failed: a slew boost keyed on the error
  (overshoot, and states it could not leave), a short-reference kick (the two references differ by
  9 to 25 % over the corners), a Miller lead capacitor (unstable), a gate-line level detector
  (overshoot), and an approach from below (a 14 to 90 uA surge and a second stable state). It is
  the larger part of the start-up row's miss.
- **Span and mid code.** The second cut's decisions fix about a third of the period (see below), so
  the DAC's current span must be wider than the frequency span. base_units = 9 gave I(0)/I(16) =
  0.36 and I(31)/I(16) = 1.6, which later proved too coarse at ff (below). On the schematic core
  reference_units = 7 (I(16) = 3.6 IREF) let ss at -20 C, 1.6 V reach 12 MHz at code 31. The drawn
  core is slower (see the layout notes), and there ss at -20 C reached only 10.2 MHz at code 31
  with the old DAC twin.
- **A scratch deck overstated the reach at ss.** With the L = 2 twin a scratch deck at ss, -20 C,
  1.8 V gave 14.4 MHz at code 31 with reference_units = 7 and 13.4 MHz with 9 units, below 7 MHz at
  ff, 110 C, code 0 (extracted core). Its header took typical passives, while the sign-off ss corner
  takes slow ones: the CI run gave 10.73 MHz at ss, -20 C, 1.6 V, code 31 with 9 units, and cal
  stays open there (rows still open). Scratch decks now take the passives of the corner they stand
  for (res and cap high at ss, low at ff), as the later diode trials did.
- **Every unit draws at every code, so the reference sets the supply current.** Idle units steer to
  the dump, so the DAC's draw follows IREF and reference_units, not the code. With the L = 2 twin at
  reference_units = 7 the whole clock drew 5.95 to 6.04 uA at tt, codes 12 to 14 (11.75 to 12.28
  MHz), over the 6 uA row; at 9 units 5.39 uA at code 13 and 5.50 uA at code 16 (11.48 MHz); at 10
  units 5.16 and 5.27 uA, with mid code at 10.91 MHz (scratch deck, extracted core, tt). Nine units
  keep mid code within 5 % at tt; the supply current at the code found stays above the 5.4 uA we
  aimed at (see the rows still open).
- **The gate loop's copies set the DAC's mismatch.** I(16)/IREF had a sigma of 3.4 % (DAC alone,
  tt, 32 seeds), and the loop devices alone gave 4.3 %: XMERR, XMCOPY, XMSENSE and XMPULL were
  0.42/1, and the two m = 2 copies took one draw of a single device. At 0.84/2, with mult on the
  copies, the sigma was 1.5 %. I(16) stayed at 876 nA for 351 nA of IREF, and the current settled to
  1 % in 0.91 us from EN instead of 1.05 us (DAC alone, tt, 27 C). The drift bench at tt reads
  3.52 % (code 18, worst at -20 C) against 3.43 % before, and mid code 11.49 MHz (untrimmed bench).

- **One step was over 3 % where ff trims.** With nine base units the DAC ran from 0.36 to 1.6
  times I(16), so one step at codes 8 to 12 was 3.3 to 4.3 % of frequency at ff (fit below). The
  search keeps the highest code that counts 96 or less, so it can end a whole step below 12 MHz. At
  ff, 1.8 V, 90 C it ended at code 8, 11.61 MHz, 3.25 % slow (clock bench, extracted core, the DAC
  of commit e42c54d). cal had run at ff only at 1.95 V, 110 C and -20 C, where the trim landed
  away from the count threshold; cal_fast_warm now runs between them.

  Untrimmed runs at two codes of each point fit T = A/(9 + code) + b, where b is the part of the
  period that the code does not move (untrimmed bench, extracted core, tt, ss and ff from -20 to
  110 C at 1.6 and 1.95 V). Where we checked other codes (ff, 1.8 V, 90 C and ss, -20 C, 1.6 V) the
  fit held to 0.6 %. For 12 MHz the clock needs 17.1 of those DAC units at ff, 27 C, 1.95 V and
  35.6 at ss, -20 C, 1.6 V, 2.1 times more, because b is 24 ns at the first point and 40 ns at the
  second. A linear DAC covers that span with its
  smallest current at ff, where one step is (1 - b/T)/(base_units + code) of frequency. We took the
  sizes from the fit by the worst calibrated error over temperature at both supplies of tt, ss and
  ff, with the whole scale moved by up to 3 %: 28 base units against 15 reference units, so
  I(0)/I(16) is 0.64 and I(31)/I(16) 1.34. ff then trims at codes 1 to 3, where one step is at most
  2.6 % (fit), and ss at -20 C runs out of range at code 31, 1.4 % slow.

  The first sizing, 16 reference and 4 diode units, gave the same current but a gate-loop gain of
  16. The current overshot 0.8 to 1.8 % after enable at tt, ss, ff and sf, and tt took 2.22 us to
  start against 1.52 us before (startup bench). Eight diode units set the gain to 7.5, and the start
  at tt takes 1.35 us. They also remove a surge at fs, present with nine base units, in which the
  current rose to 2.2 times its final value after enable (overshoot now 0.2 %, DAC bench). The DAC
  now carries 82 units of gate area instead of 53, settles in 1.12 us at tt instead of
  0.87 us, and draws 0.15 uA less (DAC bench, tt). With the narrower span the supply row is met at
  every corner (1.60 to 1.96 %, supply bench). Code 31, where the change was largest, now carries
  13 % less current; how the change divides within the period was not traced.

  Clock bench on the extracted core, one run a point (nine base units: the CI run of commit
  72ead8f and the run above at ff, 1.8 V, 90 C; 28 base units: the CI run of commit 4174208):

  .. list-table::
     :header-rows: 1

     * - Point
       - Nine base units
       - 28 base units
     * - tt, 1.8 V, 27 C
       - 0.06 %, code 15
       - 1.35 %, code 12
     * - ss, 1.6 V, -20 C
       - 0.52 %, code 27
       - 1.42 %, code 31
     * - ss, 1.6 V, 110 C
       - 0.24 %, code 24
       - 0.16 %, code 28
     * - ff, 1.95 V, 110 C
       - 0.65 %, code 9
       - 0.32 %, code 3
     * - ff, 1.95 V, -20 C
       - 2.60 %, code 8
       - 0.10 %, code 2
     * - ff, 1.8 V, 90 C
       - 3.25 %, code 8
       - 0.51 %, code 2
     * - sf, 1.8 V, 27 C
       - 0.43 %
       - 0.81 %, code 12
     * - fs, 1.8 V, 27 C
       - 2.08 %
       - 0.06 %, code 16

Level shifter
-------------

- **Leakage with EN low.** The shifter leaked 130 nA with EN low at ff, 110 C, through a
  short-channel output PMOS. An L = 0.35 um output pair brought it to 1.3 nA.

Pseudo-supply and relaxation core
---------------------------------

First cut
~~~~~~~~~

The first cut used the paper's trigger, whose weak side in each phase is a series stack of the same
input devices, and discharged C1 through Rd into VLOW, an NMOS diode fed by the discharge current.
Its lessons, kept short:

- Trigger gates loaded CHG (six long units added 350 fF); the trigger uses L = 1 um units.
- VCLK rippled by 80 mV with 1.7 pF and a slow loop; 2.5 pF and compensation fixed it.
- The loop had 13 degrees; a series RC at the pass gate gave 50 to 54 degrees.
- With EN low, Mp1 conducted backwards from the raised pass gate into VCLK (27 uA); a switch on its
  drain opens with EN low.
- The pass device could not shut at ff, 110 C, 1.95 V while the pass gate was Mp1's own drain. Mp1
  now drains into a diode and reaches the pass gate through two mirrors, rail to rail (53 to 59 dB
  of rejection).
- At fs the low trip rested on the weak PMOS stack, below VLOW's level, and the discharge took 67 to
  80 % of the period. A wider VLOW diode (W = 16 to 96 um) did not cure it. This, and the 12.3 %
  drift, led to the second cut.

Second cut: trigger and discharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the charging phase the trigger's node Y is pulled up by Mp4 (gate CHG) and down by four replica
NMOS currents (4 IB); in the discharging phase it is pulled down by Mn4 and up by six replica PMOS
currents. So V_H = VCLK - VSG(Mp4) at twice the replica's current density and V_L = VGS(Mn4) at
three times, and with VCLK = VSG(Mp1) + VGS(Mn1) + IB Rb the hysteresis is IB Rb - n UT ln 6. C1
discharges through Rd into a diode of eight trigger NMOS units, so its current at V_L is a fixed
multiple of the trigger's own reference at every skew. With four PMOS currents, four diode units and
Rd of 12 um the untrimmed clock ran within 4 % of tt at fs (scratch untrimmed deck, schematic core,
code 16: 11.89 MHz at fs, 12.39 at tt, 12.68 at sf); the faster discharge below changed that.

- **The discharge switch starved at fs.** With the switch between C1 and Rd, PH at VCLK (1.05 V at
  fs) left it 0.6 V of gate drive, and C1 fell at 0.2 uA (2.5 MHz at code 16). The switch sits at
  the diode's foot, with the whole of VCLK on its gate.
- **The decisions fix about a third of the period.** The charging-phase decision is slow because
  the current difference on Y grows only as gm times the CHG slope times time, and Y must swing
  about VCLK/2 before the positive feedback starts. At tt, code 16, with Rb = 2000 um and the first
  DAC centring, a 150 ns period held a 24.5 ns high decision (65 mV of overshoot), 15.8 ns of
  discharge, a 10.3 ns low decision and a 48 mV undershoot recharged in 19 ns (scratch untrimmed
  deck). Doubling the trigger's currents only took the fixed part from 36 to 26 ns. Rb went down to
  1300 um and the DAC span and current up (trim DAC above), which brings tt to about 13 MHz at code
  16 and ss at -20 C to 12 MHz at code 31 on the schematic core; the drawn core misses at ss (see
  the rows still open).
- **A density ratio of 4 made the clock erratic.** With one Mp4 and one Mn4 unit against four
  reference units the hysteresis fell to about 0.1 V and the period wandered by ±5 % cycle to cycle
  at tt, -20 C (scratch untrimmed deck). The ratio stays at 2.
- **VBN is kicked by the trigger's switched mirrors, and the trigger has a middle state.** Each phase
  change moves VBN by about 30 mV. In the loop bench at ss, -20 C, a copy held 0.1 V below V_L after
  a discharging phase came to rest with Y near 0.5 V, V1 and V2 in between, and VCLK 130 mV low:
  with both switch pairs half on, the regeneration no longer wins. A 0.39 pF MIM plate on VBN
  (XCVBN) cured it there, but slowed VBN's start so much that at fs, 110 C and at fs, -20 C the
  start-up latch released before IB had settled, and VCLK stayed near 0.5 V with the clock stopped
  (scratch untrimmed deck, code 16); a 0.1 pF plate did the same at fs, 110 C. The plate is gone.
  The loop bench's copies now pass 0.25 V beyond each trip point before they settle into their
  phase. The middle state has not been seen in a running clock (untrimmed and clock benches), but we
  have not shown that it cannot occur there.
- **Near its trip points the trigger turns slowly at ss and sf.** A copy held 20 mV inside V_H at
  ss, -20 C, or 40 mV inside V_L at sf, flips within 2 us, because Y leaves its rail only as Mp4 or
  Mn4 leaves triode. The loop bench holds its copies at 40 % and 60 % of the hysteresis.
- **The drawn core ran 33 % slower.** With the first floorplan the whole clock at tt, code 16 gave
  8.83 MHz against 13.13 MHz on the schematic (scratch untrimmed deck), because Y, V1, V2, P4, PU and
  the latch nodes carried 5 to 7 fF of wiring each. The trigger and latch were redrawn as one tight
  cluster (see the layout notes below).

Discharge and low decision
~~~~~~~~~~~~~~~~~~~~~~~~~~

With four diode units the diode's resting level lay just below V_L, so C1 crawled past V_L at about
2 mV/ns and the low decision took 15 to 20 ns. That part of the period does not depend on the code,
so at ss, -20 C, 1.6 V code 31 reached only 10.95 MHz, and every millivolt that V_L moved with VCLK
turned into period (supply 4.3 % at tt, 5.2 % at ss). The trials below are from untrimmed decks on
the extracted core at ss, -20 C, 1.6 V, slow passives, code 31.

- **A wider diode alone stalls.** With the device sizes edited in the extracted netlist (not
  redrawn), the diode at twice its width with Rd of 6 um gave 11.72 MHz, at three times 11.60 MHz and
  with Rd of 4 um 11.75 MHz. The undershoot grows as fast as the tail shortens, because the low
  decision itself, Y slewing on the four pull-up currents, stays near 14 ns.
- **More pull-up current shortens the low decision.** Six PMOS replica currents on Y in the
  discharging phase gave 13.46 MHz and eight gave 14.81 MHz; V_L rises by n UT ln 1.5 and n UT ln 2.
  Raising the NMOS currents of the charging phase to six as well collapsed the hysteresis (C1 confined
  to 0.43 to 0.47 V and a period spread of 95 %), so only the discharging side was changed.
- **The planted decoupling fault errored instead of failing.** With six pull-up currents and the old
  Rb the loop bench's trip run at ss found V_H and V_L 1 mV apart under the fault (0.84 pF on VCLK),
  its droop measure failed, and the fault check saw an error at ss rather than a missed margin. Rb
  went from 1300 to 1430 um, which gives back the n UT ln 1.5 and brings the trip points at ss to 78
  mV apart (82 mV before the change); the fault is then caught at ff and fs.
- **Built.** Mdio is two 3.36 um fingers (eight units), Rd is 6 um, two more pull-up units sit beyond
  the start-up detector outside the matched row (their mismatch moves V_L only by its logarithm), and
  Rb is 1430 um. On the extracted core:

  - ss, -20 C, 1.6 V: 12.76 MHz at code 31 and 9.86 MHz at code 16 (untrimmed bench), so code 31
    sits about four mean steps above 12 MHz;
  - code 16 at -20, 27 and 110 C: 12.01, 12.34 and 12.19 MHz at tt and 9.82, 10.06 and 9.89 MHz at
    ss (terms bench). T2 at ss, -20 C went from 42.0 to 22.3 ns and the low decision from 20.1 to
    13.8 ns, while the undershoot grew from 38 to 61 mV;
  - supply change of 0.14, 1.21 and 2.85 % at tt and 0.17, 1.71 and 3.73 % at ss at codes 0, 16 and
    31 (supply bench), so ss still misses the 3 %. At tt, code
    31, VCLK still rises about 13 mV from 1.6 to 1.95 V and the discharging phase shortens from 18.6
    to 16.6 ns with it (scratch untrimmed deck with Rb of 1300 um), which is most of what is left;
  - the untrimmed error at ff, 110 C grew from 23.7 to 26.1 % (15.14 MHz at 1.95 V), and fs at -20 C
    gives 11.29 and 11.45 MHz at 1.6 and 1.95 V (untrimmed bench);
  - the loop margin is 51.4 degrees at ff, its worst corner (core sign-off);
  - the startup bench gives 1.50 us at tt, 1.02 us at fs, 4.46 us at ss and 1.02 us at ff, against
    3.10, 3.02, 4.95 and 0.90 us in the sign-off run of the README. sf has not been rerun.

Second cut: pseudo-supply
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Two integrators in the charging phase.** In the charging phase the trigger draws a fixed
  current from VCLK, so VCLK has no load conductance and the loop has two integrators. With the
  first cut's RZ-CZ the charging-phase margin was 31.8 degrees at tt (loop bench, schematic core,
  150 nA of IB). A larger CZ moves the zero down, a larger RZ moves it down and the crossover up, and
  the pass gate's own capacitance sets a pole at 1/(RZ C_VG). A 2/1 pass device, RZ of 1.04 Mohm and
  CZ of 2.5 pF give 59.9 to 81.7 degrees on the schematic and 55.9 to 78.3 on the extracted core
  with the bench's IB following the reference (loop bench, every corner).
- **The loop bench's IB.** At 150 nA everywhere, ff, 110 C read 51.6 degrees; with the real 230 nA it
  read 43.7 degrees at CZ = 1.7 pF. The bench's IB now follows a res_high_po like the reference's
  Rs and (T/300 K)^1.55, which gives 149 nA at tt and 107 to 231 nA over the corners.
- **The start-up kick overshot VCLK.** Tying VG to a pass-unit diode fed with 8 IB until Mp1 carried
  IB/2 drove VCLK to 1.5 to 1.6 V, because the detector passed three slow mirror nodes; the loop
  then pulled CZ back at IB/2 and VCLK sagged to 1.05 V, settling after 2 us. Now VG and GZ are tied
  to a diode of 3.2 pass devices while a twin of it kicks VCLK, both fed with about 6 uA from a
  long NMOS gated by the latch (not from VBN, whose start it slowed by 0.5 us), and the detector is
  two Mp1 twins against one replica current on a single node. VCLK is up 0.4 us after EN with a
  0.1 V overshoot at tt (scratch untrimmed deck).
- **At fs, 110 C the drawn core does not start (open).** The start-up latch releases once the
  detector sees two Mp1 twins carry more than one replica current. On the extracted core at fs,
  110 C it releases at 1.3 us, while the IB node is still 30 mV below its final 0.73 V, and VCLK then
  falls from 0.85 to about 0.6 V and creeps up at 0.04 V/us with the trigger stopped and PH at 0.39 V
  (the schematic core started there). A sense source in the pass device read 1.4 uA at VCLK = 0.61 V
  rising to 3.3 uA at 0.70 V, so the stopped trigger and latch draw a crowbar current that grows
  with VCLK, while the loop slews the pass gate only at IB/2 into CZ. The BD precharge sets the pass
  device for about 1.9 uA, and the running clock at fs, 110 C needs more. Attempts, all on a scratch
  untrimmed deck at fs, 110 C, 1.6 V, code 16, on the extracted core with six pull-up currents and
  Rb of 1300 um, its sizes edited in the netlist:

  - a reset that re-armed the latch whenever VCLK fell 50 mV below one twin against IB/4 made the
    kick and the loop take turns (40 % spread of the period, 18 to 30 uA);
  - BD of 1.6 pass devices (3.8 uA at release) released at 1.17 us and VCLK fell to 0.54 V;
  - BD of 0.8 pass devices released at 0.89 us and VCLK fell to 0.54 V;
  - twice the start-up sink current (12 uA) released at 0.94 us, with the IB node at 0.55 V;
  - twice the detector's replica current released at 1.34 us, and the clock ran erratically at
    VCLK = 0.71 to 0.77 V with 12.9 uA of supply current;
  - an ideal 300 fF on KD released at 1.50 us with IB settled, and an ideal 1 pF at 2.65 us; in both
    VCLK fell to 0.70 to 0.76 V after release;
  - the detector kept armed after release, with KD low pulling GZ down through four replica currents:
    the latch never set, and VCLK stayed at 0.86 V with the kick on and 17 uA drawn;
  - BD of 1.6 pass devices with an ideal 300 fF on KD ran from 1.5 us, VCLK rising from 0.80 to
    0.88 V by 5 us, at 8.0 uA;
  - the same with the kit's capacitor in its place (a 5/5 pfet_01v8_lvt from KD to VCLK) and Rb of
    1430 um released at 1.48 us, and VCLK fell to 0.55 V. The success above was luck of one point.

  With Rb of 1430 um and nothing else changed the latch releases at 1.35 us and VCLK falls to
  0.59 V. Waiting for IB alone does not cure it. The next step is a precharge of the pass gate sized for
  the running clock's current at fs, 110 C, or a trigger and latch without the crowbar state at a low
  VCLK.
- **Headroom.** VCLK is 1.27 V at ss, -20 C, 1.6 V, 0.33 V below VDD (loop bench, schematic core).

Terms of the period and the drift balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The terms bench (``signoff sim signoff/bandtrim_clock.toml terms --corner C``) runs the whole clock
at code 16 on the extracted core beside a held copy of the core with the same bias and DAC. The held
copy gives IB, IDAC and the charge current (CHG held at 0.35 V), then V_H and V_L from a slow
triangle on CHG. The running clock gives VCLK, the discharging phase T2 (PH high), the rest of the
period T1, the high and low decisions (CHG crossing V_H or V_L to PH switching) and the overshoot and
undershoot of CHG past the trip points, averaged over 5 to 8 us. The figures below are from those
runs on the circuits of commit f23143b, one per corner, run from the working tree before it was
committed. At fs, 110 C the clock does not run (see the rows still open).

.. list-table::
   :header-rows: 1

   * - Corner, C
     - f (MHz)
     - IB (nA)
     - IDAC (nA)
     - charge (nA)
     - V_H (V)
     - V_L (V)
     - hyst. (V)
     - VCLK (V)
     - T1 (ns)
     - T2 (ns)
     - high decision (ns)
     - low decision (ns)
     - overshoot (mV)
     - undershoot (mV)
   * - tt, -20
     - 11.06
     - 115.9
     - 293.1
     - 728.8
     - 0.626
     - 0.510
     - 0.116
     - 1.163
     - 56.1
     - 34.3
     - 12.0
     - 15.9
     - 46.2
     - 39.0
   * - tt, 27
     - 11.47
     - 148.8
     - 351.5
     - 875.9
     - 0.631
     - 0.490
     - 0.140
     - 1.111
     - 55.6
     - 31.6
     - 12.3
     - 14.4
     - 56.0
     - 43.4
   * - tt, 110
     - 11.60
     - 204.8
     - 447.5
     - 1117.1
     - 0.644
     - 0.462
     - 0.182
     - 1.032
     - 57.6
     - 28.6
     - 13.7
     - 12.4
     - 77.6
     - 54.9
   * - ss, -20
     - 9.03
     - 107.0
     - 265.1
     - 655.5
     - 0.653
     - 0.531
     - 0.122
     - 1.274
     - 68.7
     - 42.0
     - 13.0
     - 20.1
     - 40.8
     - 38.0
   * - ss, 27
     - 9.32
     - 136.9
     - 317.7
     - 789.7
     - 0.660
     - 0.510
     - 0.150
     - 1.222
     - 68.8
     - 38.5
     - 13.0
     - 17.6
     - 47.7
     - 42.7
   * - ss, 110
     - 9.33
     - 187.4
     - 403.0
     - 1002.9
     - 0.680
     - 0.478
     - 0.202
     - 1.143
     - 71.9
     - 35.3
     - 13.6
     - 15.0
     - 62.5
     - 52.5
   * - ff, -20
     - 13.79
     - 130.0
     - 334.9
     - 834.6
     - 0.593
     - 0.490
     - 0.103
     - 1.052
     - 43.8
     - 28.7
     - 11.5
     - 13.7
     - 56.2
     - 41.0
   * - ff, 27
     - 14.43
     - 167.1
     - 401.4
     - 1001.6
     - 0.594
     - 0.473
     - 0.121
     - 1.002
     - 43.5
     - 25.8
     - 12.2
     - 12.3
     - 69.5
     - 47.1
   * - ff, 110
     - 14.84
     - 231.0
     - 511.5
     - 1277.8
     - 0.614
     - 0.452
     - 0.162
     - 0.924
     - 45.5
     - 21.8
     - 13.3
     - 9.8
     - 94.6
     - 59.0
   * - sf, -20
     - 10.89
     - 128.5
     - 307.3
     - 760.1
     - 0.602
     - 0.477
     - 0.124
     - 1.300
     - 58.3
     - 33.5
     - 13.8
     - 14.6
     - 55.4
     - 39.6
   * - sf, 27
     - 11.40
     - 161.9
     - 365.0
     - 907.2
     - 0.613
     - 0.458
     - 0.156
     - 1.249
     - 57.6
     - 30.1
     - 13.2
     - 12.6
     - 61.6
     - 40.4
   * - sf, 110
     - 11.43
     - 217.9
     - 457.7
     - 1140.7
     - 0.638
     - 0.427
     - 0.211
     - 1.172
     - 60.1
     - 27.4
     - 13.4
     - 10.6
     - 76.4
     - 47.7
   * - fs, -20
     - 10.72
     - 104.5
     - 278.9
     - 695.2
     - 0.650
     - 0.543
     - 0.106
     - 1.022
     - 56.9
     - 36.4
     - 12.8
     - 18.2
     - 47.5
     - 42.3
   * - fs, 27
     - 11.38
     - 136.6
     - 337.7
     - 843.1
     - 0.645
     - 0.527
     - 0.118
     - 0.967
     - 55.4
     - 32.5
     - 14.2
     - 16.1
     - 62.2
     - 49.6
   * - fs, 110
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock
     - no clock

Temperature coefficients from -20 to 110 C against the value at 27 C, in ppm/K:

.. list-table::
   :header-rows: 1

   * - Corner
     - f
     - IB
     - IDAC
     - charge
     - V_H
     - V_L
     - hyst.
     - VCLK
     - T1
     - T2
     - high decision
     - low decision
     - overshoot
     - undershoot
   * - tt
     - +362
     - +4595
     - +3380
     - +3410
     - +209
     - -760
     - +3591
     - -902
     - +208
     - -1389
     - +1076
     - -1887
     - +4317
     - +2826
   * - ss
     - +244
     - +4517
     - +3339
     - +3384
     - +315
     - -802
     - +4115
     - -828
     - +354
     - -1332
     - +357
     - -2202
     - +3501
     - +2605
   * - ff
     - +561
     - +4648
     - +3384
     - +3404
     - +268
     - -614
     - +3709
     - -983
     - +299
     - -2041
     - +1117
     - -2488
     - +4254
     - +2937
   * - sf
     - +362
     - +4249
     - +3170
     - +3227
     - +462
     - -843
     - +4296
     - -791
     - +242
     - -1562
     - -266
     - -2425
     - +2628
     - +1546
   * - fs
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a

The period is two phases. In the charging phase the DAC ramps C1 from the undershoot floor to V_H,
and the high decision follows; in the discharging phase the diode pulls C1 from the overshoot peak
to V_L, and the low decision follows:

.. math::

   T_1 = \frac{C (V_H - V_L + V_{us})}{I_{ch}} + t_{dH}, \qquad
   T_2 = t_{dis} + t_{dL}, \qquad f = \frac{1}{T_1 + T_2}

With C = 203 fF (C1 with its wiring, fitted at tt, 27 C) the first equation gives 55.3, 54.9 and
56.7 ns against the measured 56.1, 55.6 and 57.6 ns at -20, 27 and 110 C. Differentiating,

.. math::

   \frac{d \ln f}{dT} = -\frac{T_1}{T}\,\frac{d \ln T_1}{dT} - \frac{T_2}{T}\,\frac{d \ln T_2}{dT}

At tt the shares are 0.64 and 0.36, T1 moves +209 ppm/K and T2 -1390 ppm/K, which gives
-133 + 505 = +372 ppm/K against the measured +362 ppm/K. Within T1, the hysteresis with the
undershoot rises 3413 ppm/K and the charge current 3409 ppm/K, so the ramp is flat:
the charge current follows IDAC (+3379 ppm/K), which the L = 2 twin holds below IB (+4596 ppm/K).
The remaining drift is T2: the discharge diode's current is a multiple of IB and the low decision
shortens from 15.9 to 12.4 ns. At -20 C the clock sits 3.5 % below its 27 C value, so the ±3 % aim
of the drift row is not reached there, while the 5 % limit is.

Layout of the core
~~~~~~~~~~~~~~~~~~

- **The mirror node M cost 11 to 12 degrees at ff and fs.** Removing wiring capacitors one net at a
  time from the extracted netlist showed M alone worth about 0.4 degree per fF, through 1.75 fF of
  coupling to VG multiplied by the Miller effect across Mp4. The feedback devices form one column so
  that M stays in one channel, and VG, M, D1, IB and CHG keep 2 um apart.
- **IB coupled to VCLK costs margin**; a VSS track shields CHG from IB.
- **Implants, wells and rails.** Separate diffusions 0.27 um apart left 0.02 um implant gaps (one
  implant over each cluster); a well drawn from a rail's pad left a sliver (wells come from the tap
  body); the two resistor chains' psdm were 0.26 um apart (one psdm over the array); a rail via past
  the rail's end left that rail joined to VSS only through the substrate, which LVS refuses.
- **The MIM's top plate.** With met4 over the whole plate Magic counted 7.3 fF more on C1 (+4.7 %);
  a met4 strap over two via3 columns reads 1.35 fF.

Benches
-------

- **The short benches measured before a cold clock had settled.** The first cut read untrimmed,
  supply and drift from 3 us, while at tt, -20 C, 1.6 V the clock settled near 5 us. They now run
  7.5 us and read from 4.5 to 7.5 us, which holds 24 periods or more at every corner.
- **The loop bench's operating point.** Inside the hysteresis both phases are operating points,
  and a plain .op, a DC sweep from below or a nodeset on the pins all landed in the discharging
  phase. The bench reaches each phase by a transient, dumps every node voltage, and starts the AC
  runs' operating point from them as nodesets; it fails if a copy left its phase.
- **The terms bench lost every figure when one temperature stopped.** At fs, 110 C the clock does not
  run, and the post failed before printing the -20 and 27 C terms. It now prints the temperatures
  that ran and still fails the bench, with each missing temperature named (unit test with one
  temperature present).
- **The terms bench read its own vectors.** A vector named chg made later reads of the net chg
  return the vector; the running copy's vectors are named run_*.

Simulation accuracy and budget
------------------------------

The whole-clock run (clock bench, EN to about 7 us after done, 55 us of transient with the logic in
d_cosim) took 839 s of one core at ff, 110 C, 1.95 V on the schematic core, and the first cut took
about 25 minutes. The budget of 8 minutes a run is not met. We took time from the DAC (78
transistors against about 180: a 7.5 us untrimmed run went from 123 s to 81 s) and from the tail
after done (61 to 55 us). We did not take it from the time step: on a scratch untrimmed deck at tt,
code 16, read from 4.5 to 7.5 us, the frequency moved against a 0.25 ns step by

.. list-table::
   :header-rows: 1

   * - Setting
     - Frequency change
     - CPU time of the 7.5 us run
   * - 0.25 ns maximum step
     - reference (6.681 MHz)
     - 140 s
   * - 0.5 ns (the benches' step)
     - -0.36 %
     - 82 s
   * - 0.7 ns
     - +0.33 %
     - 60 s
   * - 1 ns
     - -0.55 %
     - 50 s
   * - 1 ns, reltol 5e-4
     - +1.0 %
     - 57 s
   * - 1 ns, trtol 1, reltol 5e-4
     - +0.18 %
     - 83 s

Any coarser step moves the calibrated and mid-code frequency by more than the 0.1 % we allow a
change of step, and the KLU solver moved it by 0.13 % for 8 % less time. The CPU times were taken
with other runs on the machine and scatter by about 10 %.

On the extracted core a whole-clock run is slower. In the CI run of commit f23143b the whole-clock
runs took 15.9 to 24.9 minutes of wall time with up to ten runs on the eight cores, the sign-off of
bandtrim_clock took 71 minutes, and its last 18 minutes held only the two crossing rows' clock runs.

- **The clock bench ran at trtol = 1.** ngspice lowers trtol from 7 to 1 in any deck that holds
  XSPICE devices (its log says "Reducing trtol to 1 for xspice 'A' devices"), so the clock bench
  alone ran at the tighter truncation tolerance; `set xtrtol=N` sets it. On 8 us of the clock bench
  at tt (extracted core, three copies side by side with four other runs on the machine) trtol = 1
  took 145 s of CPU and 21114 time points, trtol = 3 took 119 s (-18 %) and 17885 points, and
  trtol = 7 took 114 s (-22 %) and 16420 points. An earlier set on a quieter machine gave 85.8 s at
  trtol = 1 and 62.4 s at 7, 60.6 s at 7 with the code held and no co-simulation (so d_cosim itself
  costs little), 61.1 s with device bypass and 67.9 s with KLU.
- **The tail after done** went from 55 to 52 us of transient, so done (about 48.1 us) leaves 3.9 us
  for the calibrated clock (about 47 periods) and 1.9 us for the supply current.

Against the old settings, on the same extracted core, logic and ngspice start-up file (old: the CI
run of commit f23143b; new: copies of its decks with the changes, run with four or five other runs
on the machine; trtol = 7 at tt by ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - Code
     - Calibrated frequency (MHz)
     - Settle (us)
     - Supply current (uA)
     - CPU time (s)
   * - tt, trtol 1, 55 us (old)
     - 19
     - 11.9658
     - 47.1008
     - 5.487
     - not recorded
   * - tt, trtol 3, 52 us (new)
     - 19
     - 11.9707 (+0.04 %)
     - 47.1008
     - 5.554 (+1.2 %)
     - 876
   * - tt, trtol 7, 52 us
     - 19
     - 11.9513 (-0.12 %)
     - 47.101
     - 5.532 (+0.8 %)
     - 680
   * - ff, trtol 1, 55 us (old)
     - 8
     - 11.7446
     - 47.101
     - 8.711
     - not recorded
   * - ff, trtol 3, 52 us (new)
     - 8
     - 11.7345 (-0.09 %)
     - 47.101
     - 8.813 (+1.2 %)
     - 873
   * - ff, trtol 7, 52 us
     - 8
     - 11.7415 (-0.03 %)
     - 47.101
     - 8.944 (+2.7 %)
     - 781

trtol = 7 moved the calibrated frequency at tt by more than the 0.1 % we allow a change of step, so
the bench runs at 3, which keeps the code and settle time and moves the frequency by 0.04 and
0.09 %. The CPU times in the table were taken under different loads and compare only within a
column of the profile above. Read over the same window (done + 2 us to 52 us), the old run gives
5.491 uA at tt, so the shorter tail accounts for 0.07 % of the supply current's change and trtol for
the rest. The supply current is the figure most sensitive to the time step, because it integrates
the switching spikes. On a copy of the clock bench at tt with code 16 held, read from 5 to 8 us
(without the start-up file, which moves the figures by up to 0.1 %):

.. list-table::
   :header-rows: 1

   * - Setting
     - Frequency (MHz)
     - Supply current (uA)
   * - trtol 1, 0.25 ns
     - 11.4278
     - 5.4073
   * - trtol 7, 0.25 ns
     - 11.4347
     - 5.4577
   * - trtol 1, 0.5 ns
     - 11.4561
     - 5.4399
   * - trtol 7, 0.5 ns (the analog benches)
     - 11.4684
     - 5.5166

At the benches' settings the frequency reads 0.25 to 0.36 % and the supply current 0.6 to 2.0 %
above the finest setting, both upwards, so the idd rows are judged on a slightly pessimistic
figure.
- **The supply bench** runs codes 16 and 31 to 7.5 us (code 0 still to 10 us), which keeps 24
  periods in the window at ss, -20 C, 1.6 V, where code 16 runs at 9.02 MHz. Its figures at ss are
  unchanged to the last printed digit (signoff sim, supply, ss, against the CI run of f23143b), for
  50 us of transient a corner instead of 60 us.
- **The two configurations run side by side** in the project's test command, each into its own
  log, so the core's sign-off (about 4 minutes) no longer waits for the clock's.

In the CI run of commit 72ead8f with these settings, the thirteen whole-clock runs that shared the
eight cores took 1000 to 1209 s of CPU each, and CI took 60 minutes, with ``make crossings`` running
beside it. In the CI run of commit 4174208 (README) the sixteen whole-clock runs took 242 to 305 s
of ngspice analysis time each with eight side by side, and CI took 18 minutes with nothing beside
it, so both the 8 minutes a run and the 30 minutes of CI are met there. The old DAC's clock run at
ff, 1.8 V, 90 C took 296 s on the same machine with eight runs beside it, so the DAC change does
not account for the difference; the earlier run's machine was slower or more loaded. Attempts that
took time off before: the smaller DAC, the shorter tail (twice), trtol 3 in the clock bench, the
shorter supply runs, and the configurations side by side.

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

Untrimmed frequency: three attempts
-----------------------------------

The untrimmed row asks for mid code within 20 % of 12 MHz over every corner, supply and temperature.
In this design f follows 1/(Rs C1) at a given temperature: IB Rb cancels Rb, and the charge current
follows IB, so res_high_po and the MIM move f together by 0.79 times at ss and about 1.3 times at ff
(design review R4). The corners span 1.66 times between ss, -20 C and ff, 110 C, so no centring can
bring both within 20 %. Each attempt below moved the mid-code frequency; the figures are from the
untrimmed deck's scratch copy on the schematic core, code 16, read from 4.5 to 7.5 us, at -20 and
110 C and 1.6 and 1.95 V at each corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
     - sf
     - fs
     - Worst error
   * - A: reference_units = 7 (3.6 IREF at code 16)
     - 12.32 to 13.52 MHz
     - 10.11 to 11.08 MHz
     - 15.31 to 17.20 MHz
     - 12.72 to 13.85 MHz
     - 11.21 MHz at -20 C, 1.95 V; too few edges at -20 C, 1.6 V and at 110 C, 1.95 V
     - +43.4 % (ff, 110 C, 1.95 V)
   * - B: reference_units = 8 (3.1 IREF)
     - 11.83 to 12.76 MHz
     - 9.69 to 10.39 MHz
     - 14.73 to 16.09 MHz
     - 12.17 to 12.87 MHz
     - 11.14 to 13.01 MHz
     - +34.1 % (ff, 110 C, 1.95 V)
   * - C: reference_units = 9 (2.8 IREF)
     - 11.10 to 11.90 MHz
     - 9.07 to 9.70 MHz
     - 13.90 to 15.06 MHz
     - 11.44 to 12.03 MHz
     - 10.48 to 12.19 MHz
     - +25.5 % (ff, 110 C, 1.6 V) and -24.4 % (ss, -20 C, 1.6 V)

Attempt C balances the two ends on the schematic core. It was carried with the L = 2 DAC twin
(current reference above) onto the extracted core, and the sign-off run of commit 72ead8f gave, at
code 16:

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss
     - ff
     - sf
     - fs
     - Worst error
   * - reference_units = 9, L = 2 twin, extracted core
     - 10.95 to 11.66 MHz
     - 9.03 to 9.51 MHz
     - 13.56 to 14.84 MHz
     - 10.72 to 11.49 MHz
     - 10.57 and 10.87 MHz at -20 C; no clock at 110 C
     - -24.7 % (ss, -20 C, 1.6 V) and +23.7 % (ff, 110 C, 1.95 V)

The DAC now has 28 base units against 15 reference units (trim DAC notes), sized for the step at
ff rather than for mid code, and the sign-off run named in the README gives 14.8 to 16.7 % at ss
and 26.2 to 29.2 % at ff. The passives alone still put ss and ff beyond 20 % (design review R4),
so the row stays pending with these figures, and out_of_reach is asked for with the three attempts
above. The fs points at
110 C are a separate defect (the start-up at fs, 110 C, pseudo-supply notes).

Rows closed in this cut
-----------------------

The figures are from the sign-off run named in the README (Results), on the extracted core.

- **cal and settle at ss.** Code 31 reached only 10.73 MHz at ss, -20 C, 1.6 V, because about half
  of the period there did not depend on the code. Attempts: (1) Rb from 2000 to 1300 um with the DAC
  span widened to 0.36 to 1.6 (12.05 MHz on the schematic core); (2) the trigger redrawn as one tight
  cluster; (3) 40 % more DAC current (11.37 MHz for 5.86 uA at tt); (4) Rb of 1000 um, which made ss
  erratic; (5) the L = 2 DAC twin with nine reference units (10.73 MHz); (6) the discharge rework
  (Discharge and low decision above). With (6) and the DAC of 28 base units the clock calibrates
  to 0.06 to 1.42 % at every corner (ss 1.42 % at code 31) and settles when done rises, 47.1 us
  after EN.
- **cal_fast_warm.** 0.51 % at ff, 1.8 V, 90 C (code 2), from 3.25 % with nine base units (trim
  DAC notes).
- **supply.** 0.98 % at ff, 1.60 % at tt, 1.64 % at sf, 1.73 % at fs and 1.96 % at ss, met at every
  corner since the DAC of 28 base units (trim DAC notes). Before it, 3.85 % at ss (code 31) and
  2.60 % at tt, put down to VCLK rising about 13 mV from 1.6 to 1.95 V and the decisions speeding
  up on it.
- **cal_mismatch.** 0.19 to 0.91 % over the eight samples (codes 9 to 27).
- **untrimmed_mismatch.** 10.55 to 13.55 MHz over the sixteen samples, worst 12.9 % (sample 1),
  against 9.21 to 12.81 MHz and 23.3 % before the discharge rework. The rework added two pull-up
  units to the extracted netlist, and the kit draws mismatch per instance in netlist order, so these
  are other draws of the same distributions. The split below was taken before the rework, and the
  core set the row: with a mismatch_factor parameter on one block's instance, which turns that
  block's draws off and leaves the others' as they were, a scratch untrimmed deck at tt, code 16
  gave, against the nominal 11.48 MHz:

  - sample 7, -19.8 %: core alone -22.0 %, bias_ref +1.1 %, trim_dac +0.2 %. In the core-only run
    T2 was 50.8 ns against 31.3 ns, VCLK 47 mV low and the floor of CHG 29 mV low.
  - sample 4, -12.2 %: core -10.1 %, trim_dac -5.4 %, bias_ref +3.0 %.
  - sample 13, -10.6 %: core -6.2 %, bias_ref -6.0 %, trim_dac +1.3 %.
  - sample 2, +11.6 %: core +13.1 %, bias_ref -2.5 %, trim_dac +1.7 %.

  Over those 16 samples IDAC/IB accounted for a sigma of 2.2 % of f, the DAC's charge current per
  IDAC for 2.4 %, and IB with the core for 8.4 %, in 8.5 % all told. The faster discharge takes most
  of T2's dependence on a few millivolts of V_L, VCLK and the low decision. The replica Mp1 and the
  trigger's Mp4 and Mpu are still pfet_01v8_lvt at 0.84/1, about 12 mV of threshold sigma each.

Rows still open
---------------

The figures are from the sign-off run named in the README (Results), on the extracted core. Each row
stands in ``signoff/pending``.

- **untrimmed.** 29.2 % at ff, 110 C, 1.95 V (15.51 MHz) and 26.2 to 28.8 % at the other ff
  points; ss reads 14.8 to 16.7 %, and fs at 110 C has no steady clock (fs_hot_start). The three
  attempts are above (Untrimmed frequency), and design review R4 shows that the passives alone put
  ff beyond 20 %. With ff 29.2 % high and ss 16.7 % low, the best centring would leave both near
  22 %.
- **startup.** 1.35 us at tt, 1.75 us at fs and 1.28 us at ff, 5.65 us at sf and 4.67 us at ss
  (aim 1.5 us, limit 2 us). bias_ref and the DAC
  gate line settle one after the other. Attempts: the faster DAC gate line (8.3 to 0.7 us for the
  DAC alone in the first cut), the pseudo-supply start-up latch, the bias start-up rework (about 60
  kick sizings, a detector-ended kick, a boost kick, cross-coupling capacitors), five DAC slew
  schemes (trim DAC notes), and the discharge rework, which brought tt from 3.10 to 1.52 us. The
  DAC of 28 base units, with the gate loop's gain at 7.5, took tt to 1.35 us and ss from no settled
  clock within 6 us to 4.67 us, and fs from 1.29 to 1.75 us.
- **idd_mismatch** (the project's own row). 6.16 uA at sample 5 (code 16) and 6.07 uA at sample 7
  (code 11); 5.07 to 6.16 uA over the eight samples, 5.49 uA at tt without mismatch. The spread
  follows IB, whose sigma is 11 % (bias_ref alone), and 8 % of it comes from the mirror diode XMP2.
  Attempts: the stacked mirror (IB's temperature law moved), the parallel mirror units (the start
  slowed), both in the current reference notes, and the DAC gate-loop devices, which move no supply
  current.
- **fs_hot_start** (the project's own row). See the pseudo-supply notes.
- **model_fit and drift_model.** The model is not built yet.
