Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
specification and the plan. They worked concrete cases through it and reported only faults they could
show. A second reading of the plan added three cases (S1 to S3). Each run named below is from the
CI run of commit ed382d2 unless it says otherwise. The table keeps each failing case,
its severity, the fix, and the run that covers it as that run exists in the project now. A run marked
*not yet built* is on the pending list (``signoff/pending``).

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
     - trim_dac precharges its gate lines while EN is low. Code bits steer unit drains. The logic
       opens the first gate only after the oscillator reports that it runs.
     - startup bench, row startup: pending at 3.18 us (tt). clock bench: cal_typ met (1.22 %), cal
       met at ss (1.19 %)
   * - R2
     - A discharge to VSS multiplies trigger delay by 20 to 35 into the period.
     - Rd returns to VLOW, a decoupled level about 40 mV below V_L. The untrimmed bench prints the
       T2 and undershoot shares.
     - untrimmed bench prints t2_share_pct (14 to 37 %, above the 12 % budget; see the design notes)
       and undershoot_share_pct; drift bench; model_fit *not yet built*
   * - R3
     - At ss, -20 C, 1.6 V the passives put mid code at 0.77 times nominal and code 31 cannot reach
       12 MHz.
     - One square C1 plate of at least 150 fF, 0.35 um resistors, a wider DAC span, mid code centred
       near 12.2 MHz, a designed temperature coefficient.
     - clock bench, row cal: met at tt, ss, ff and sf, missed at fs (pending); rows cal_slow_hot and
       cal_fast_cold met; reach per corner from the model *not yet built*
   * - R4
     - The untrimmed row (20 %) is a certain miss at ff and at hot ss, because every kit resistor
       and the MIM move together in a res/cap corner.
     - None in this architecture. The row stays pending with this analysis and three recorded
       attempts.
     - untrimmed bench, row untrimmed: pending with its figures; no attempt aimed at it yet
   * - R5
     - res_high_po's tc1 and tc2 lower f by 4.8 % from 27 to 110 C with no lever to offset it.
     - A temperature coefficient of f designed through a small threshold residue set by the
       replica and trigger current densities.
     - drift bench, row drift: pending at 12.3 % (tt); drift_model *not yet built*
   * - R6
     - At ss, -20 C, 1.6 V the pseudo-supply pass device had 10 mV of headroom.
     - VCLK at most 1.45 V there, at least 0.15 V across the pass device, at least 45 dB of
       rejection.
     - supply bench, row supply: pending (27.1 % at ss, read during start-up); loop bench prints
       vclk_v and headroom_v (1.42 V and 0.18 V at ss, block run)
   * - R7
     - The loop bench had no valid operating point, and the trigger's switching current was not
       budgeted.
     - CHG held through a real source at fixed points; a transient droop figure; a decoupling
       capacitor sized from it.
     - loop bench, row loop_margin: met, 55.3 to 60.8 degrees; droop_mv printed
   * - S1
     - With ±25 % span, slow passives at 110 C and fast passives at -20 C cannot be trimmed within
       3 %, while the cal row passes because ss runs cold and ff hot.
     - The span, base and mid-code frequency are chosen for those crossings, and both crossings
       are rows of the project's own configuration.
     - clock bench, rows cal_slow_hot (0.03 %, code 12) and cal_fast_cold (0.17 %, code 31): met
   * - S2
     - The loop bench missed the heaviest trigger load, with CHG just below V_H in its charging
       state, where the loop's gain-bandwidth is highest.
     - The loop bench adds that point, reached from below, and reports the worst margin.
     - loop bench, row loop_margin: met at every corner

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
     - logic bench, row logic: met, 0 failures (absent and late oscillator, absent reference, reset
       test)
   * - m2
     - One LSB is 2.1 % near code 0, where ff trims to.
     - The comparison threshold centres the error band.
     - clock bench at ff, row cal: met (0.97 % at code 1)
   * - m3
     - The jitter arithmetic was low by 3 times.
     - Corrected. The stretch row is expected unmet at the chosen current.
     - noise bench, stretch row jitter: 0.18 to 0.66 %, unmet as expected
   * - m4
     - The current budget missed the clocked logic on CLK_OUT and the trigger crowbar.
     - The logic gates its clock after done. The clock bench loads CLK_OUT with a kit clock-gate
       cell.
     - clock bench: row idd met (5.49 uA), stretch row idd_low unmet
   * - m5
     - In weak inversion the hysteresis collapses to about n UT ln(eta).
     - IB Rb at least 60 % of the hysteresis, replica and trip points at an inversion coefficient
       of 5 or more.
     - untrimmed bench at sf and fs (fs fails, see the design notes); model_fit *not yet built*
   * - m6
     - NMOS steering switches cut off near V_H.
     - PMOS steering switches.
     - supply bench at code 31, row supply: pending
   * - m7
     - The settle time at done did not show a settled clock.
     - t_settle is the later of done and the first period after which every period stays within
       3 %.
     - clock bench, row settle: met at tt, ss, ff and sf (47.1 to 47.8 us), pending at fs
   * - m8
     - 37 dB of VCLK regulation alone used up the supply budget.
     - At least 45 dB, and a cascoded DAC.
     - supply bench, row supply: pending
   * - S3
     - The model had no block data over temperature at the process corners, so drift_model could
       pass on a coefficient carried over from tt.
     - The model is fitted only from block benches of IB, DAC current, trip points and delay at
       -20, 27 and 110 C in every process corner, and untrimmed is kept for comparison.
     - model bench *not yet built*
