Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
specification and the plan. They worked concrete cases through it and reported only faults they could
show. A second reading of the plan added three cases (S1 to S3). The plan was revised after the first
cut and reviewed again (R8 to R12, m9), and the change to the relaxation core described in
`Second cut of the core`_ was reviewed once more before it was built (C1 to C3). D1 was found later
in a clock-bench run, not by a review. The table keeps each
failing case, its severity, the fix, and the run that covers it as that run exists in the project
now. Runs are those of ``signoff/bandtrim_clock.toml`` and ``signoff/bandtrim_core.toml``; a row
marked *pending* stands in ``signoff/pending`` with its figure. Figures in the Run column come from
the CI run of commit 4174208 given in the README (Results), unless a row names another run.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 24

   * - Case
     - Failing case
     - Fix
     - Run
   * - R1
     - The DAC gate line carries 2 to 6 pF. IREF slews it in 6 to 25 us while the first gate opens
       about 3 us after EN, so early steps count low and cal fails even at tt.
     - trim_dac holds its cascode gates at VDD while EN is low, so the gate line rests near its
       level without current. Code bits steer unit drains. The logic opens the first gate only after
       the oscillator reports that it runs.
     - clock bench, rows cal_typ and cal; startup bench, row startup *pending* (the DAC settles in
       0.95 to 1.56 us, see the design notes)
   * - R2
     - A discharge to VSS multiplies the trigger delay by 20 to 35 into the period.
     - C1 discharges through Rd into a diode of trigger NMOS units, so it slows down near the low
       trip point instead of falling past it (second cut). The terms bench prints the delays and the
       undershoot.
     - terms bench; untrimmed bench prints t2_share_pct and undershoot_share_pct
   * - R3
     - At ss, -20 C, 1.6 V the passives put mid code at 0.77 times nominal and code 31 cannot reach
       12 MHz.
     - One square C1 plate of 151 fF, 0.35 um resistors and a DAC span of 0.64 to 1.34 times the
       code-16 current. ss at -20 C ends at code 31.
     - clock bench: cal met at every corner (ss, -20 C: 1.42 % at code 31); cal_slow_hot met
       (0.16 %, code 28), cal_fast_cold met (0.10 %, code 2)
   * - R4
     - The untrimmed row (20 %) is a certain miss at ff and at hot ss, because every kit resistor
       and the MIM move together in a res/cap corner.
     - None in this architecture. Three attempts are recorded in the design notes.
     - untrimmed bench, row untrimmed *pending* with its figures
   * - R5
     - res_high_po's tc1 and tc2 lower f by 4.8 % from 27 to 110 C with no lever to offset it.
     - A deliberate term, sized from the terms bench (R8).
     - drift bench, row drift met (2.5 % at tt); drift_model *pending* (the model is not built yet)
   * - R6
     - At ss, -20 C, 1.6 V the pseudo-supply pass device had 10 mV of headroom.
     - VCLK at most 1.45 V there, at least 0.15 V across the pass device, at least 45 dB of
       rejection.
     - loop bench prints vclk_v and headroom_v (1.28 V and 0.32 V at ss); supply bench, row supply
   * - R7
     - The loop bench had no valid operating point, and the trigger's switching current was not
       budgeted.
     - Each phase is reached by a transient and the AC runs start from its last values; a droop run
       crosses V_H at the charging slope.
     - loop bench, row loop_margin in both configurations
   * - S1
     - With ±25 % span, slow passives at 110 C and fast passives at -20 C cannot be trimmed within
       3 %, while the cal row passes because ss runs cold and ff hot.
     - The span and mid code are chosen for those crossings, and both are rows of the project's own
       configuration.
     - clock bench, rows cal_slow_hot, cal_fast_cold and cal_fast_warm, all met (0.16, 0.10 and
       0.51 %)
   * - S2
     - The loop bench missed the heaviest trigger load, with CHG just below V_H in its charging
       state.
     - The bench holds one copy in each phase; the charging copy is reached from below. Near V_H the
       second cut's trigger turns slowly at ss, so the copy is held at 40 % of the hysteresis, and
       the droop run crosses V_H.
     - loop bench, row loop_margin
   * - R8
     - Every knob of the drift balance was a ratio, so f followed 1/(R C1): -4.8 % at 110 C from
       res_high_po alone.
     - The DAC twin runs at half the IB output's length, so IDAC/IB falls about 0.12 %/K and the
       charge current rises no faster than the hysteresis; the remaining drift is the discharge
       phase. Sized from the terms bench, with the balance as equations in the design notes.
     - drift bench, row drift met (2.5 % at tt, against 12.3 % in the first cut); terms bench
   * - R9
     - A 12 % share for T2, decisions and undershoot cannot hold at these currents.
     - The budget bounds how the share moves, not its size; the drift and supply rows judge it.
     - terms bench; rows drift and supply
   * - R10
     - An IB-derived VLOW cannot also be low impedance.
     - VLOW is gone. C1 discharges into a diode of trigger NMOS units, whose current at V_L is a
       fixed multiple of the trigger's own reference at every process skew.
     - terms bench (V_L and the undershoot at every corner); row cal met at fs (0.06 %); at fs,
       110 C the drawn core does not start, *pending* as fs_hot_start
   * - R11
     - The loop bench could not run on the extracted core, and one of its points was unreal.
     - The pass gate VG is a pin of core, so both injections sit on pins. CHG is held inside the
       hysteresis in each phase.
     - row loop_margin of signoff/bandtrim_core.toml on the extracted core
   * - R12
     - The drawn core was never instantiated.
     - bandtrim_clock instantiates core; the models configuration lists core with its layout, so the
       clock, untrimmed, supply, drift, startup, loop and noise benches run on its extraction.
     - every row of signoff/bandtrim_clock.toml; LVS of signoff/bandtrim_core.toml
   * - C1
     - The second cut could not reach 12 MHz at any corner: 36 ns of every period did not depend on
       the code (high decision 24.5 ns, discharge 15.8 ns, low decision 10.3 ns, undershoot recharge
       19 ns at tt).
     - Rb from 2000 to 1300 um and a wider DAC span and current, so that ss at -20 C reaches
       12 MHz at code 31 (present sizes in the design notes). The trigger's wiring on the drawn core
       is kept under 1.5 fF a net.
     - clock bench, row cal: met at every corner on the extracted core once the discharge side was
       resized (below); terms bench
   * - C2
     - The start-up kick overshot VCLK to 1.55 V at tt and 1.57 V at ss, because the detector passed
       three slow mirror nodes.
     - The detector is two Mp1 twins against one replica current on one node; the kick current no
       longer hangs on VBN.
     - startup bench, row startup *pending*
   * - C3
     - The loop bench fed 150 nA of IB at every corner; at ff, 110 C the real 230 nA lowers the
       margin toward 45 degrees.
     - The bench's IB follows a res_high_po like the reference's and its temperature law.
     - loop bench, row loop_margin
   * - D1
     - At ff, 1.8 V, 90 C calibration ended 3.25 % slow, one DAC step (4.3 %) below 12 MHz.
     - 28 base units, so one step is at most 2.6 % where ff trims.
     - clock bench, row cal_fast_warm met (0.51 %)

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 24

   * - Case
     - Failing case
     - Fix
     - Run
   * - m1
     - done did not depend on the oscillator domain. A dead or late oscillator gave done with a
       wrong code.
     - Alive report before the first gate, five acknowledged decisions before done, EN low while
       VDD ramps.
     - logic bench, row logic
   * - m2
     - One LSB is 2.1 % near code 0, where ff trims to.
     - The DAC's base bounds the step where ff trims (D1). The threshold stays at 97 counts.
     - clock bench at ff, rows cal, cal_fast_cold and cal_fast_warm
   * - m3
     - The jitter arithmetic was low by 3 times.
     - Corrected. The stretch row is expected unmet at the chosen current.
     - noise bench, stretch row jitter
   * - m4
     - The current budget missed the clocked logic on CLK_OUT and the trigger crowbar.
     - The logic gates its clock after done. The clock bench loads CLK_OUT with a kit clock-gate
       cell.
     - clock bench: row idd, stretch row idd_low
   * - m5
     - In weak inversion the trigger's hysteresis collapses to about n UT ln(eta).
     - The second cut's trigger compares each input device with a fixed replica current, so its
       hysteresis is IB Rb less the density term, with no eta.
     - terms bench (hysteresis at every corner)
   * - m6
     - NMOS steering switches cut off near V_H.
     - PMOS steering switches.
     - supply bench at code 31, row supply
   * - m7
     - The settle time at done did not show a settled clock.
     - t_settle is the later of done and the first period after which every period stays within
       3 %.
     - clock bench, row settle
   * - m8
     - 37 dB of VCLK regulation alone used up the supply budget.
     - At least 45 dB, and a cascoded DAC.
     - supply bench, row supply
   * - S3
     - The model had no block data over temperature at the process corners, so drift_model could
       pass on a coefficient carried over from tt.
     - The terms bench prints IB, the DAC current, the trip points and the delays at -20, 27 and
       110 C at any corner; the model will be fitted only from it.
     - terms bench; model *pending*
   * - m9
     - The simulation budget was set at the wrong corner and total.
     - Measured at ff, 110 C: see the simulation budget in the design notes.
     - CI log: 242 to 305 s of ngspice analysis time a whole-clock run with eight on the eight
       cores, 18 minutes for CI

Findings of the first cut's waveforms
-------------------------------------

The untrimmed bench of the first cut (commit c124894), read on C1 and PH over 5.0 to 5.4 us:

- At tt the discharge phase was 28 to 32 % of the period, and the trigger flipped 10 to 15 ns after
  C1 settled a few millivolts past V_L. The second cut's breakdown is in C1 above.
- At fs, V_L lay below VLOW's resting level, and the discharge took 67 to 80 % of the period. VLOW is
  gone in the second cut, and fs calibrates (row cal, 0.06 %).
- At tt the hysteresis rose 1.42 times from -20 to 110 C while the charge slope rose about 1.7
  times. The second cut's hysteresis follows IB Rb, so the charge current's rise cancels (R8).
- The short benches read the clock from 3 us. They now read from 4.5 to 7.5 us, 24 periods or more.

Second cut of the core
----------------------

The change reviewed as C1 to C3 replaced the paper's series-stack trigger and VLOW. In the charging
phase the trigger compares Mp4 (gate CHG) with four replica NMOS currents; in the discharging phase it
compares Mn4 with four replica PMOS currents. Both trip points are then fixed offsets from the
replica's own levels, and V_L tracks at fs and sf. C1 discharges through Rd into a diode of trigger
NMOS units, whose source reaches VSS through the switch. The pseudo-supply keeps the first cut's
loop with a new start-up and compensation.

After the review the discharging side was resized within the same trigger: six replica PMOS currents
in place of four, so V_L sits at three times the replica's density, a diode of eight units, Rd of
6 um and Rb of 1430 um (design notes, Discharge and low decision). The sizes were not reviewed
again; the rows that judge them are cal, supply, drift and loop_margin.
