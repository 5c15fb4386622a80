Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and
the plan and worked concrete cases through it. Nine faults were found. The table keeps each one with
its failing case, its severity, the fix that went into the plan, and the test or run that covers it.
The last column says what has been run so far. A run that belongs to later work is named as not yet
run. Figures name the run that made them and come from the schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 24 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1 The divider sits inside the loop, and the logic saw the ring only through it
     - ss at 400 MHz: band 4 at the preset gives about 4.7 GHz with the divider trimmed 3 to 4 % high.
       fb reads the pulled divider, the band search ends on band 7, the loop runs to 0.15 V, and the
       fb count still agrees with ref, so the flag rises on a dead loop.
     - Stops lock, false lock flag
     - A gated TSPC divide-by-16 prescaler on the ring's buffer. Band search counts pre, the lock flag
       needs fb equal to pre, and AUTO_RECAL reruns calibration after a miss.
     - Logic-bench cases with the ring 25 to 30 % off and the divider 3 and 4 % off; the startup bench
       at every corner; an ilfd run at 4.7 GHz that counts fb.
     - The prescaler is built and runs in the loop bench (pre is wired to the top). The model shows
       the sign reversal (divider free-running at 1.3 GHz, ``model/run_loop.py --free-ghz 1.3``, model).
       Logic bench, startup bench and the 4.7 GHz ilfd run are not yet run.
   * - DR-2 One fixed TRIM_TARGET centres the parked divider, but lock is centred on the switched one
     - With TRIM_TARGET 1.3 the model divider centres at 2.08 GHz while VCO/4 is 1.6 GHz, so every
       band reads fast and calibration fails.
     - Stops lock, misses ilfd_low or ilfd_high
     - A fine trim with the pump held finds the lowest and highest codes at which fb equals pre and
       takes their middle. The ilfd bench trims at 6.05 GHz by these rules and prints the
       parked-to-switched ratio.
     - A logic case and a model cold start with TRIM_TARGET 10 % off; the ilfd rows.
     - The ilfd bench trims at 6.05 GHz by the logic's rules (coarse parked, fine switched, middle
       of the window) and prints the parked-to-switched ratio: 1.64 at tt, 1.77 at ss and 1.55 at ff
       (``signoff sim signoff/elvquad.toml ilfd --corner <c>``, schematic). After trim the divider
       locks from 5.43 to 7.98 GHz at tt, 5.50 to 6.68 GHz at ss and 5.58 to 8.58 GHz at ff. The
       middle-code rule lands the lock centre high because the upper edge is about three times as
       sensitive to code as the lower, so ilfd_low misses at every corner and ilfd_high at ss; both
       stay pending. The logic case and the model cold start are not
       yet run.
   * - DR-3 The bandwidth fell below 6 MHz at the plan's worst case
     - R and C 15 % low with Kvco 30 % low gave 5.6 MHz and 2.0 dB.
     - Misses the bandwidth row
     - Icp 28 uA, R 1 kOhm, Cz 200 pF, Cp 5 pF; Kvco at lock held within 20 %, or the pump current
       follows the band.
     - The model bench's bandwidth and peaking at every corner; a known-answer test of the loop
       calculation.
     - Not yet run: the model bench and its known-answer test come with the model. Note that the
       measured Kvco near lock is 33 to 45 GHz/V over corners (vco bench, ``kvco_ghz_per_v`` and the
       loop bench's lock-voltage search), not 25 GHz/V, so the first-cut loop runs wider than the
       plan's 10.6 MHz. The pump current is to be re-centred on the measured Kvco with the model.
   * - DR-4 The transistor loop settles in its run only from a preset within about a millivolt
     - A vctrl preset 2 mV off is a 50 MHz step; at tt it left 46 ps of error and 9.9 ps of drift
       at 250 ns.
     - Misses the lock rows at typical
     - Find the lock voltage with the pump off on a subdeck (regulator, ring, buffer) to within
       0.2 mV, preset vctrl and the Cz node to it, start 100 ps or more off, run 300 ns, give the
       bench 45 minutes.
     - The loop rows at every corner; a run with the preset 2 mV off and one with the searched preset,
       on the model first.
     - Run at tt on transistors, on the deck of the time, which started from the operating point
       with ref at 8 ns (``signoff sim signoff/elvquad.toml loop --corner tt`` and
       ``make loop-preset-off``, schematic). Searched preset: 1.16 ps of error and 0.04 ps of drift,
       from a 145.6 ps step. Preset 2 mV high: 53.4 ps of error (fails 50) and 3.13 ps of drift. The
       model gives 5.6 ps and 0.38 ps, and 54.2 ps and 3.62 ps (``make model-loop``,
       ``make model-loop-preset-off``, model). The lock voltage is searched to 0.1 mV. On the current
       deck, which starts from initial conditions with ref at 15 ns, the sign-off run of commit
       690e90f gives 1.44, 4.10 and 0.20 ps of error and 0.017, 0.049 and 0.009 ps of drift at tt,
       ss and ff, from steps of 145 to 148 ps (schematic).
   * - DR-5 The oscillator rows could not fail, and the ring was budgeted at the window's edge
     - Over 0.15 to 0.55 V every band spans about 1 to 10 GHz, so the planted band fault opens no gap;
       a ring built for 6.4 GHz at 0.5 V makes only 4.0 to 4.5 GHz at 0.3325 V at ss.
     - Stops lock at ss, the faults check fails
     - The vco figures are taken on the calibration window VDD/2 plus or minus 25 mV, whose width a
       locked row holds to 50 mV. The fastest band makes 6.4 GHz plus a step at 0.3325 V at ss.
     - The vco rows at every corner, and the band fault.
     - The four vco rows are met at tt, ss and ff on the window (fmin 3.20, 2.35 and 5.11 GHz,
       fmax 10.67, 7.99 and 14.96 GHz, overlap 15.6, 8.5 and 16.7 %; ``signoff sim
       signoff/elvquad.toml vco --corner <c>``, schematic). The plan's one-step margins are not met:
       band 0 at ss reaches 7.02 GHz at 0.3325 V where 6.4 GHz plus a step needs 7.64 GHz, and band 7
       at ff gives 6.14 GHz at 0.3675 V where a step below 5.6 GHz needs 5.10 GHz. The ring at ff runs
       1.9 to 2.25 times as fast as at ss in the same band, more than three bits cover with those
       margins and no gap. The band fault is not planted yet.
   * - DR-6 CPU time was about three times the estimate
     - Trimming with 128-cycle windows costs 20 to 49 minutes a corner, and repeated fits push the
       loop bench past 30 minutes.
     - Time-outs fail checks
     - Benches apply the logic's rules to short measurements (20 cycles a trim code, one slow chirp
       for each lock edge); the model's figures are split into three benches; the loop bench gets
       45 minutes.
     - One timed run of each bench at ss, kept as a CPU table, and CI's wall time.
     - One timed run of each bench at ss is kept as a CPU table in the datasheet. The loop
       bench takes 25 CPU-minutes at ss with a 3 ps step. The whole of CI (commit 690e90f, eight
       cores) took 37.8 minutes of wall time and 173 CPU-minutes, against an aim of 30 minutes.
   * - DR-7 The jitter budget's regulator and resistor terms were about twice too small
     - 7 nV/rtHz on vreg at 25 GHz/V through the loop's error function gives 2.7 to 2.9 ps at 5.6 GHz.
     - Eats most of the jitter row's margin
     - Integrate through the fitted error function at every corner, and specify the regulator's
       amplifier at 4 nV/rtHz or less from 1 to 100 MHz.
     - The noise bench at every corner; a known-answer test of the jitter calculation.
     - The regulator gives at most 2.72 nV/rtHz at tt, 3.77 at ss and 2.30 at ff from 1 to 100 MHz
       (standalone .noise decks of the regulator and bias run while designing, schematic; those decks
       are not kept in the repository). The noise bench is not yet run.
   * - DR-8 The divider's centre drifts with temperature after its one-time trim
     - A voltage-biased tail moves the free-running frequency by about a third from 0 to 105 C, so a
       divider trimmed cold slips after 35 to 40 K of warming.
     - Loses lock in use
     - The DAC sets the tail by current through a diode-connected replica, and AUTO_RECAL reruns
       calibration after a miss.
     - The stretch rows ilfd_drift_low and ilfd_drift_high; a logic case; a model case.
     - The DAC feeds a diode-connected replica of the tail. The ilfd bench prints the drift
       figures (trim held, temperature moved to the far end): 5.95 to 6.15 GHz at tt (to 105 C),
       4.21 to 6.34 GHz at ss (to 0 C) and 5.95 to 6.15 GHz at ff (to 105 C). These stretch rows miss
       except drift_lock_min_ghz at ss, so the divider still needs AUTO_RECAL after a large
       temperature change. The logic and model cases are not yet run.
   * - DR-9 The quadrature converters' offset was not budgeted
     - An 8-fin pair has 10 mV of offset sigma, 0.8 to 2 ps at 5 to 12.8 mV/ps, and the worst of 30
       seeds is 1.7 to 4.5 degrees.
     - Misses quad_error, or eats the duty rows
     - Size the converter pairs from offset over slope (24 fins or more), give duty 1 % to the core
       and 1 % to the converters, and print the slope at the converter input.
     - The mismatch rows, and a mismatch run with offsets on the converters only.
     - The converter pairs are 48 fins a device (offset sigma 4.1 mV). The phases bench prints
       a differential slope of 9.57, 9.31 and 9.17 mV/ps at tt, ss and ff (schematic), so 10 mV of
       offset is 1.04 to 1.09 ps and the pair's own sigma 0.43 ps (0.25 degree at tt). The mismatch
       bench and the converter-only mismatch run are not yet run.
