Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and
the plan and worked concrete cases through it. Nine faults were found. The table keeps each one with
its failing case, its severity, the fix that went into the plan, and the test or run that covers it.
The last column says what has been run so far. A run that belongs to later work is named as not yet
run. Figures name the run that made them and come from the schematic unless they say model.

The first loop was then reviewed from its netlists and waveforms, which found DR-10 to DR-14, and
the revised plan was reviewed by working cases through it, which found DR-15 to DR-19. The logic and
divider work was then read from its netlists, its design failures and a sign-off run, which found
DR-20 to DR-23, and a second reading of the revised plan found DR-24 and DR-25. Their rows follow
the first nine. DR-21, DR-22 and DR-25 belong to the divider core's redesign. The model work was then
read from its netlists and benches, with single runs at ss at 0 °C and ff at 105 °C, the two ends of
the temperature range that the corners do not run, which found DR-26 to DR-35, and a reading of the
revised plan found DR-36 and DR-37. DR-26 to DR-28, DR-36 and DR-37 belong to the ring and pump over
the whole temperature range, and DR-29 to DR-35 to the cold start and the logic's repairs that follow. A
reading of the control logic, the ring's taps, the benches and the records at commit 4852b3a found
DR-38 to DR-42, each checked against the RTL, the netlists or the recorded tables. Later readings of
the landed design found DR-43 onwards.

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
       The logic bench's cases with the ring 25 and 30 % slow and the divider 3 and 4 % high
       calibrate and lock without an early flag (``signoff sim signoff/elvquad.toml logic``, model).
       The startup bench's case with the divider 3 % high at ss calibrates without an early flag
       (sign-off run of commit eeca52a, model). The 4.7 GHz ilfd run is not yet run.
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
       (``signoff sim signoff/elvquad.toml ilfd --corner <c>`` on the first cut, schematic). After trim the
       divider locks from 5.43 to 7.98 GHz at tt, 5.50 to 6.68 GHz at ss and 5.58 to 8.58 GHz at ff. The
       middle-code rule lands the lock centre high because the upper edge is about three times as
       sensitive to code as the lower, so ilfd_low misses at every corner and ilfd_high at ss; both
       stay pending. The logic bench's case with TRIM_TARGET 10 % off
       calibrates and locks (model). A model cold start with TRIM_TARGET 10 % off is not yet run. The middle-code rule has
       since given way to placement by frequency (DR-12). With the tail's bias bypassed the ratio is
       1.40 at tt and 1.62 at ss (sign-off run of commit afd816d, schematic).
   * - DR-3 The bandwidth fell below 6 MHz at the plan's worst case
     - R and C 15 % low with Kvco 30 % low gave 5.6 MHz and 2.0 dB.
     - Misses the bandwidth row
     - Icp 28 uA, R 1 kOhm, Cz 200 pF, Cp 5 pF; Kvco at lock held within 20 %, or the pump current
       follows the band.
     - The model bench's bandwidth and peaking at every corner; a known-answer test of the loop
       calculation.
     - The model bench fits the blocks at each corner and gives 16.09 and 18.26 MHz at tt, 15.35 and 18.09 MHz at ss, 13.69 and 14.77 MHz at ff at 350 and 400 MHz, with at
       most 0.75 dB of peaking (sign-off run of commit eeca52a, model fitted to the schematic).
       Kvco on vctrl is 33 to 45 GHz/V, not 25, so the 28 uA pump puts the 400 MHz end above 18 MHz
       at tt and ss. A 20 uA pump centred it at 9.5 to 12.9 MHz, but the transistor loop then needed
       130 to 140 ns to meet its drift row and the pfdcp enable deck stopped at ss, so it was reverted
       (doc/failures.rst). With the ring redesigned over the temperature range and a fixed 23.2 uA
       pump (DR-28) every bandwidth lies between 6.92 and 15.56 MHz with at most 1.23 dB at the
       corners, at ss at 0 °C and at ff at 105 °C and both reference ends (sign-off run of commit
       14037cd, model fitted to the schematic), so the row is met. The known-answer test gives the
       review's bandwidths (9.36 and 5.59 MHz) but 0.77 and 1.44 dB of peaking, not 1.1 and 2.0, and
       keeps that case as an expected failure.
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
       are not kept in the repository). The noise bench gives 2.50 ps at tt, 2.82 ps at ss, 2.31 ps at ff at 350 MHz, the filter's
       resistor the largest share (sign-off run of commit eeca52a, an estimate from the model and
       .noise). Its known-answer test gives 2.71 ps for a flat 7 nV/rtHz on vreg through the typical
       loop at 5.6 GHz, and a brick wall fails it.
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
       temperature change. With the tail's bias bypassed the drift edges are 5.07 to 7.17 GHz at tt and 4.40 to 6.92 GHz
       at ss (sign-off run of commit afd816d, schematic). With the anchored trim they are 5.07 to 7.15 GHz at tt,
       4.43 to 6.92 GHz at ss and 5.02 to 7.02 GHz at ff, all inside the stretch limits (sign-off run of
       commit 546b7f8); they now run outside CI (``make ilfd-drift``), because they cost about a
       quarter of the ilfd bench. The logic bench's drift case
       raises loss of lock and relocks through AUTO_RECAL (model). The startup bench's case that moves
       the divider's first-cut edges as from 0 to 105 C while locked relocks at tt and ends unlocked at
       ss (sign-off run of commit eeca52a, model). Open, with the divider's move to be fitted at
       each corner.
   * - DR-9 The quadrature converters' offset was not budgeted
     - An 8-fin pair has 10 mV of offset sigma, 0.8 to 2 ps at 5 to 12.8 mV/ps, and the worst of 30
       seeds is 1.7 to 4.5 degrees.
     - Misses quad_error, or eats the duty rows
     - Size the converter pairs from offset over slope (24 fins or more), give duty 1 % to the core
       and 1 % to the converters, and print the slope at the converter input.
     - The mismatch rows, and a mismatch run with offsets on the converters only.
     - The converter pairs are 48 fins a device (offset sigma 4.1 mV). The phases bench prints
       a differential slope of 9.57, 9.31 and 9.17 mV/ps at tt, ss and ff (schematic), so 10 mV of
       offset is 1.04 to 1.09 ps and the pair's own sigma 0.43 ps (0.25 degree at tt). With offsets on
       the converters only, 30 seeds give 0.89 degree and a duty of 49.60 to 50.17 %
       (``make mismatch-converters`` on commit f28cddc, schematic).
   * - DR-10 Enabling the pump kicks vctrl by 3 mV
     - bias, cp and lpf at tt with the detector idle, vctrl and the Cz node preset to 345 mV and the
       pump enabled at 20 ns. The sink gate, clamped to 0 V while the pump is off, slews back on its
       2 pF while the replica runs to 0.65 V, and Rd pushes about 3 uA into vctrl, a 2.99 mV step.
     - Misleads the loop figures, and every pump enable in calibration is a 130 MHz step at the ring
     - Keep the pump's bias and replica loop running while it is disabled, with the currents steered
       to a dump, so that an enable moves no charge.
     - The pfdcp bench's enable step (at most 0.1 mV at every corner), disable step and droop; the
       loop bench's transient against the linear phase-step response.
     - Fixed. The pump keeps its bias, replica loop and dump running while disabled. The enable step
       is 0.027, 0.018 and 0.037 mV at tt, ss and ff, against 2.97 mV before (``signoff sim
       signoff/elvquad.toml pfdcp --corner <c>`` on commit c6af8b4, schematic). In the sign-off run of
       commit afd816d (schematic) the loop bench's phase step at tt undershoots by 26.6 ps and first
       crosses zero at 27.3 ns, against 22.5 ps and 26.2 ns from the linear loop (18 and 4 %), and at
       ss by 25.8 ps and 32.9 ns against 26.0 ps and 28.8 ns (1 and 14 %). At ff the loop bench stops
       in the divider's trim, and the same bench with the code held at 9 (``ELVQUAD_TRIM_CODE=9`` on
       commit 570c511) gives 32.9 ps and 32.8 ns against 28.5 ps and 38.0 ns (15 and 14 %).
   * - DR-11 The divider's phases move 12 ps for one sigma of one load device
     - tt, the phases bench's drive and loads, code 14, 1.6 GHz. 11.5 mV on one 3-fin load moves a
       phase spacing by 12.0 ps (6.9 degrees) and the duty by up to 1.8 %, because with G'm/Gm at 0.75
       a load's current error is multiplied about three times.
     - Misses quad_error and the duty rows several times over
     - Build the mismatch bench first, then size the core against it with fin count and a lower gm/ID
       on pairs and loads, keeping the shared source node, the common-gate tail and G'm/Gm below 1.
     - The mismatch rows from 30 fixed seeds at tt, with the lock rows at every corner.
     - Open. The mismatch bench is built and runs 30 seeds outside CI (``make mismatch``). The
       core has four times the fins and about six times the current, and in the first run of the
       mismatch bench at tt (commit f28cddc, schematic) 28 of 30 seeds gave figures: the worst
       quadrature error is 7.32 degrees (seed 28), 9 seeds exceed 3 degrees, and the duty spans 48.12
       to 51.61 %. A lock test that ends too early is now run again longer. With the tail's bias
       bypassed (commit b3adced, same bench) 26 seeds gave figures, the worst is 6.41 degrees (seed
       12) with 17 above 3 degrees, and the duty spans 47.04 to 52.60 %. Three seeds found no window
       and one locked in another ratio, because the codes above a window run modulated patterns whose
       count has no reliable sign. The phase error from one sigma on one load grows with the code
       across the window, from 0.53 degree at its low end to 4.5 degrees at its top (core of commit
       62390d1), so the placement of the code drives the worst seed.
   * - DR-12 The middle-code trim places the lock range too high, and the range at ss is short
     - At tt the upper lock edge moves about 0.48 GHz a code and the lower about 0.16 GHz, so the
       middle of the window 9 to 17 (code 13) gives 5.43 to 7.98 GHz where code 11 gives about 5.11 to
       7.02 GHz. At ss the range is 1.18 GHz at any code, against the 1.5 GHz that 5.3 to 6.8 GHz needs.
     - Misses ilfd_low at every corner and ilfd_high at ss
     - Place the code by frequency, at the window's low end plus a fixed fraction of its width, and
       bring the ss range to 1.5 GHz with margin in the divider's redesign.
     - The ilfd rows at every corner, and a logic case that checks the placed code.
     - Partly fixed. The trim places the code at the window's low end plus 4/16 of its width. With the
       tail's bias bypassed the divider locks from 4.59 to 7.21 GHz at tt and 5.14 to 6.69 GHz at ss
       (sign-off run of commit afd816d, schematic), so both rows are met at tt and ilfd_high is missed
       at ss, where a code moves the edges by 0.20 and 0.26 GHz and no code meets both rows. At ff the
       trim lands among codes that run in other lock ratios and fails. The logic bench checks the
       placed code in every loop case (model).
   * - DR-13 The divider bench accepted a slipping code and read its edges with a fast chirp
     - A difference of one count in 20 cycles was taken as locked, and a 200 MHz/ns chirp on an ideal
       Adler divider with the measured edges reads them 1.4 to 2.6 % off, the size of the misses.
     - Misleads the ilfd figures and the trim
     - A code is locked only at zero count difference over 64 output cycles after 20 settle cycles,
       and lock edges come from bisection on held frequencies or from a chirp whose error a
       known-answer Adler test shows below 0.2 %.
     - Unit tests of the lock test and the edge finder on an Adler divider with known edges.
     - Fixed in the benches. The lock test needs zero count difference over 64 output cycles after 20
       settle cycles, timed by the divider's own output, and a divider that makes too few output edges
       is judged behind. A run that ends too early to judge is made again 1.25 times longer, twice at
       most. Lock edges come from bisection on held frequencies, seeded by a chirp. Unit
       tests run both on an ideal Adler divider with known edges (tests/test_trim.py,
       tests/test_ilfd.py). At tt the chirp held lock to 6.92 GHz where held runs lock only to 6.76 GHz (ilfd bench, core of
       commit 62390d1, schematic), so the chirp only seeds the search.
   * - DR-14 CI would not fit a two-core machine
     - CI took 173 CPU-minutes on eight cores (37.8 minutes), about 87 minutes on two, before the
       mismatch, model, noise, startup, logic and flow benches were added.
     - A run past CI's 120 minutes does not land
     - Keep the whole of CI under 200 CPU-minutes, settle the loop in a shorter run, measure trims and
       edges with the fewest runs the lock test allows, and move long sweeps to make targets.
     - CI's wall and CPU time at each landing.
     - The mismatch bench runs outside CI because 30 trimmed seeds cost 85.7 CPU-minutes, and the
       other benches are priced in the datasheet's CPU table. The whole of CI on commit
       c1791b5 (fresh clone, empty HOME, eight cores) took 27.1 minutes and 146.9 CPU-minutes, about
       74 minutes on two cores. The lock test's step failures came from the converters' bare outputs in
       the trim deck, not from iref, and 20 fF on those outputs cures them, so the trim's lock tests run
       at 4 ps with the same decisions at tt and ss as at 2 ps. One trim now costs 2.7 CPU-minutes and
       the phases bench 3.7 at tt, and the ilfd bench 12.3 against its 10, because its nominal edges
       stay at 2 ps (commit fea3b33, schematic). The whole of CI on commit afd816d (same set-up) took
       20.5 minutes and 101.4 CPU-minutes, about 51 minutes on two cores, with the ilfd, phases and loop
       benches at ff stopping early in the divider's trim.
   * - DR-15 Fine trim held the ring at the wrong frequency and swung it at re-enable
     - 350 MHz with the ring 100 MHz slow at the preset: fb and pre agree 183 ns after the enable while
       Cz still holds 39 % of the error, the ring is held 39 MHz slow for the 1.83 us search, fb walks
       4.5 reference cycles, and the re-enable pushes the ring by up to 0.74 GHz, past the divider's
       margin at ss.
     - Stops lock at ss, and at tt at 350 MHz for some detector phases
     - Start fine trim only after a fixed wait that settles the loop, and keep the pump's disable step
       plus its droop over the search small enough that fb walks about 0.1 cycle.
     - Logic cases at ss and at 350 MHz that end fine trim without a slip; the pfdcp figures.
     - Partly fixed. The logic waits SETTLE_WAIT (352 reference cycles) before the fine trim and brings
       the pump back at one cycle in eight for 256 cycles, and the logic bench's fine trim at ss and
       350 MHz and its equal-slope case end without a slip (model). Rd is now switched to the dump and
       the preset switches are clamped stacks, so the droop over 2.4 us is 0.0007, 0.0005 and 0.0014 mV
       and the walk that vctrl's move gives over the hold is 0.026, 0.020 and 0.048 reference cycles at
       tt, ss and ff (pfdcp bench, schematic, commit c6af8b4), and the loop at tt still meets its rows.
       The disable step is a spike of about 30 ps from the enable switches' gates (0.021, 0.017 and
       0.025 mV at its peak), which holds almost no charge.
   * - DR-16 Count windows timed by ref call a locked divider slipping while the loop is open
     - With the pump off the ring runs at 16 f_ref (1 + e), so a 64-cycle window timed by ref holds 64
       or 65 of each of fb and pre, and a locked code reads a difference in about 2 x 64 x e of windows
       (2.3 % at 1 MHz of held error, 74 % at 39 MHz).
     - Misplaces the trim, or fails calibration
     - Compare pre with fb over a window timed by fb itself, robust to edges that nearly coincide.
     - Logic cases with 4 MHz of held error, fb a quarter period from pre and with coinciding edges.
     - Fixed in the logic. The slip test counts pre over 64 cycles of fb and reads pre on both edges
       of fb. The logic bench's eight held-error cases (4 MHz, pre a quarter period from fb, on fb's
       edges and 1.25 ps ahead of them) reject no locked code and catch a code that slips one count in
       64 cycles either way (model).
   * - DR-17 One placement fraction cannot serve tt and ss
     - Centring the range needs the fraction a/(a + b) of the two edges' slopes a code: 0.25 at tt, and
       0.5 at ss, where the range is the same at every code.
     - Misses ilfd_high at ss or ilfd_low at tt
     - Hold the ratio of the two edges' slopes at every corner, print it on the ilfd bench, and size
       the ss range for the worst ratio that the placement rule meets.
     - The ilfd rows at every corner, and a logic case whose model has equal slopes.
     - Open. The ilfd bench prints the slope ratio. On the core of commit 62390d1 it was 0.88 at tt and
       0.72 at ss, and with the tail's bias bypassed it is 0.42 at tt and 0.79 at ss (centring fractions
       0.29 and 0.44, sign-off run of commit afd816d, schematic), so 4/16 now centres tt and places the
       ss range low. With the anchored trim the ratios are 0.56 at tt, 0.79 at ss and 0.57 at ff
       (centring fractions 0.36, 0.44 and 0.36, ilfd bench on commit 2b6bcb6). The logic
       bench's equal-slope case places the code as the rule says (model).
   * - DR-18 The trimmed benches cost more than the CI budget
     - A trim code costs 84 cycles, so 30 mismatch seeds trimmed from scratch cost about 126
       CPU-minutes, the ilfd bench with bisected edges about 45 and the loop at three corners about 48.
     - CI runs past its limit
     - Trim each mismatch seed by a short search outward from the nominal window's ends, leave the
       converters out of the trim deck, run seeds side by side, and price each bench before writing it.
     - CI's wall and CPU time, with the CPU table in the datasheet.
     - Partly done. Mismatch seeds are trimmed by a search outward from the nominal window's ends and
       run side by side, but the converters must stay in the trim deck (without them the divider runs
       unloaded and its window moves), and a seed still needs four to ten lock tests. Thirty seeds cost 85.7 CPU-minutes (commit b3adced), so the mismatch bench ran outside CI until DR-23 brought it back. With
       the trim's lock tests at 4 ps, the ilfd bench costs 15.8 and 13.0 CPU-minutes at tt and ss, the
       phases bench 4.1 and 4.3 and one trim 2.7 and 3.1 (sign-off run of commit afd816d, schematic).
   * - DR-19 A core sized for matching loads the injection buffer and leaves the ss range short
     - All of the core's current flows through the tail into the buffer's pull-down, and scaling every
       device and current together leaves node voltages and time constants, and so the ss range, where
       they were.
     - Misses the ilfd rows at ss, and spends power margin
     - Size the buffer and the DAC's replica with the core, keep the buffer's first stage so that the
       ring's load and bands stay, give the ss range its own lever, and run the ilfd bench at ss
       beside the mismatch bench for every candidate.
     - The ilfd rows at ss and the power row, run with each candidate.
     - Open. The buffer's later stages grew with the core and its first stage is unchanged. The ss
       range moved only from 1.18 to 1.26 GHz, as this finding predicted. A 500 fF bypass on the tail's
       bias, which stops the injection kicking the tail's gate, then took it to 1.56 GHz (sign-off run
       of commit afd816d), but the 1 uA code step still leaves ilfd_high missed at ss, and at ff codes
       above the window run in other lock ratios.
   * - DR-20 The window search read a slipping code's sign as its side of the window
     - ff, 6.4 GHz, bypassed core: codes 4 to 11 lock, 12 to 15 lock in other ratios and count
       behind (+92 at code 12), 16 runs a three-period pattern counting +1, 17 runs ahead. The
       binary search ends on "lowest 17, highest 16", and 4 of 30 mismatch seeds find no window or
       place a code in another ratio. The logic's fine trim and acquire step by the same sign.
     - Calibration fails at ff and on some chips, or places a code that divides by another ratio
     - Anchor the search at a code that locks (the coarse code, then its neighbours on alternate
       sides), find each end by stepping outward until a code fails, and never let a slip's sign
       choose a side. A slip during acquire holds the pump off and repeats the anchor search once.
     - The ilfd, phases and loop benches at ff through their own trims; logic-bench cases with codes
       above the window in other ratios, the coarse code among them, and anchors at either window
       end; unit tests of the search on the recorded ff counts.
     - Fixed in the logic and the benches. elvquad_ctrl finds an anchor before acquire, re-anchors once
       after a slip in acquire (skipping the code that slipped), and steps each window end outward;
       elvquad/trim.py follows the same rule, with unit tests on the recorded ff codes
       (tests/cases/ff_trim_codes.toml) from every coarse code. The logic bench's 30 cases pass,
       among them ff-like plants with the coarse code on 12 and 13, anchors at either window end and one
       and two slips in acquire (commit d1ce7e2, model). In the sign-off run of commit c5032b1 the
       phases and loop benches trim at ff to window 4 to 11, code 6 (coarse and anchor 11), and the loop
       rows are met at every corner (ff: 303.5 ps step, 32.5 ps error, 3.89 ps drift).
   * - DR-21 The core's phase error per sigma moves eightfold with the placed code
     - tt, 6.4 GHz, core of commit 62390d1: one load at +1 sigma moves a phase 0.53 degrees at code 6
       (6.4 GHz on the code's upper lock edge) and 4.50 at code 10 (lower edge); 6.41 degrees worst
       over 26 seeds on the bypassed core.
     - Misses both mismatch rows
     - A contribution table of every device at +1 sigma at the placed code and two codes either
       side, its root sum of squares held to 1.1 degrees and 0.7 % of duty, and the core sized from
       it (operating point in the lock range, current and fins together, up to 0.5 mW).
     - The contribution table as a make target; the mismatch rows over 30 seeds in the sign-off.
     - Table built (``make contributions``, ``make contributions-short``). On the bypassed core it gave
       2.89 degrees and 1.11 % for the core at the placed code 9, rising from 1.92 degrees at code 7 to
       3.32 at code 11 (commit cd4a7ee, schematic), and 7.63 degrees and 46.97 to 52.64 % over 30 seeds.
       The core was resized from it: 208-fin pairs and 104-fin loads at 40 nm, 56 fF a node and a
       384-fin tail. At the placed code 7 the core gives 1.09 degrees and 0.41 % and the converters
       0.45 and 0.16, 1.18 and 0.44 in all, and from code 5 to 9 the core stays between 0.82 and 1.09
       degrees (``make contributions`` on commit c93825f). Over 30 seeds it gave 3.158 degrees and
       48.63 to 51.11 % (sign-off run of commit eeca52a), so the duty rows are met and quad_error
       misses by 0.16 degrees. The loads give nearly all of the core's share. More capacitance lowered
       it but cost the ss range (doc/failures.rst). Open for quadrature.
   * - DR-22 The trim step is coarser than the range's spare at ss
     - ss, 6.05 GHz, bypassed core: window 9 to 15, edges moving 0.20 and 0.26 GHz a code, range
       1.555 GHz against the 1.5 GHz needed, so 55 MHz spare against half a code's move.
     - Misses ilfd_low or ilfd_high at ss
     - Half a code's move of either edge plus 20 MHz must fit inside the spare at every corner, so the
       ss range widens to about 1.8 GHz (or 1.67 GHz with a sixth bit). Edges bisected at 4 ps are
       widened by 25 MHz and finished at 2 ps.
     - The ilfd rows at every corner, with the spare at each end printed.
     - Fixed. The core with 104-fin loads reaches 4.743 to 7.193 GHz at ss with its edges moving 0.29
       and 0.46 GHz a code, so half a code's move plus 20 MHz (0.165 and 0.249 GHz) fits inside the
       spare of 0.557 GHz at the low end and 0.393 GHz at the high end. At tt the spare is 0.873 and
       0.651 GHz and at ff 1.003 and 0.675 GHz, against 0.168 and 0.300 and 0.270 and 0.495 GHz
       needed (``signoff sim signoff/elvquad.toml ilfd --corner <c>`` on commit e0aee84, schematic).
       The held edges are bracketed at 4 ps and finished at 2 ps from the bracket widened by 50 MHz,
       because at ff the 4 ps tests read the edges 35 to 80 MHz off, and edges are found to 20 MHz.
   * - DR-23 The mismatch rows were judged outside the sign-off
     - 30 trimmed seeds cost 85.7 CPU-minutes, so the bench ran outside CI and five binding rows could
       never be signed off.
     - Five binding rows that cannot pass
     - The mismatch bench back in the sign-off, each seed's scan started at the nominal window's ends,
       every bench priced and the savings taken where the time goes.
     - The mismatch rows in CI's sign-off run; every bench's CPU and CI's wall and CPU time in the
       datasheet.
     - Partly done. The mismatch bench is in signoff/elvquad.toml. Each seed's scan starts at the codes that
       its DAC puts nearest the nominal window ends' currents, the upper scan moved by the lower end's
       move. All 30 seeds gave figures in the sign-off runs of commits 546b7f8 and c5032b1 (a seed
       that pulls in late runs its phases again with 10 ns to settle). Every bench's CPU and CI's time
       are in the datasheet: with the lock tests loaded by the converters' input stages CI took 34.3
       minutes and 155.9 CPU-minutes (commit cd4a7ee), under 200. The model, noise and startup benches
       and two faults took it to 212.9 (commit eeca52a). With the lock tests judged as they run, a
       cheaper vco bench and a loop bench with one probe, CI took 35.0 minutes and 153.4 CPU-minutes
       with the crossing rows (commit 14037cd), leaving room for the flow's 5. With the startup bench's
       divider fit and the logic's new cases and fault, CI took 56.4 minutes and 262.1 CPU-minutes
       (commit 3e21ef6), over 200, on a machine where unchanged benches cost 1.4 to 1.7 times their
       figures of commit 14037cd, and a second run of the same design took 44.9 minutes and 211.6
       CPU-minutes (commit 7835e7a), still over (pending row ci-cost).
   * - DR-24 A pattern that averages a quarter of the input passes every count
     - tt, 6.4 GHz: code 16 repeats 642, 493, 729, 557 and 704 ps (mean exactly 625 ps), so fb
       wanders about 120 ps against pre while every fb cycle holds one pre edge.
     - A lock flag with scrambled phases, and a window that spans a hole
     - The benches' lock test judges each output edge's phase against the input (more than a quarter
       input period from the mean is not locked), and the logic gets a detector or the codes next to
       the window must slip visibly.
     - A unit test of the edge-phase criterion on the recorded pattern; a logic-bench case with a
       pattern next to the window and at the coarse code.
     - Fixed in the logic and the benches. The benches' lock test rejects a code whose counted edges
       wander more than a quarter input period from their mean (unit tests on both recorded patterns);
       at tt code 15 at 6.4 GHz (0.514) and code 14 at 6.05 GHz (0.561) are rejected (ilfd and phases
       benches on commit 2b6bcb6). The logic samples the ring buffer's output (ring_tap) on fb and
       takes any change over the 64 counted cycles as wander; its cases pattern_next and
       pattern_coarse pass and fail with the detector forced off (commit d1ce7e2, model). The divider
       itself still runs such a pattern next to its window at tt (pending row divider-patterns).
   * - DR-25 The trim DAC can step backward under mismatch
     - The step from code 15 to 16 swaps 15 uA of smaller sources for the 16-fin MSB, whose sigma is
       about 2.1 uA, so it goes backward in about a third of seeds.
     - Placements that move with the DAC's mismatch, and windows that a stepped search misreads
     - Every step adds current: unary sources, or a segmented DAC whose carry steps stay positive
       over the 30 seeds.
     - The mismatch bench's smallest DAC step over its 30 seeds, above zero.
     - Fixed. Binary low bits and three unary 8-step units for the high bits, weak-inversion sources at
       128 fins a step. The smallest step over the 30 seeds is +1.81 uA (seed 8, code 23 to 24) in the
       sign-off run of commit cd4a7ee, against -3.29 uA with the binary DAC, and +1.65 uA at ff
       (``make dac-steps`` on commit 0cc9d60). With the 104-fin-load core it is +1.82 uA over 30 seeds
       (sign-off run of commit eeca52a).
   * - DR-26 The ring's corners are its mildest cases
     - The ring runs near threshold, where it is faster hot than cold. ff at 105 °C: the lowest
       frequency over all bands on the window is 6.03 GHz against at most 5.6, and band 7 makes
       6.84 GHz at the preset. ss at 0 °C: band 0 makes 5.78 GHz at the preset, Kvco at lock is
       48.5 GHz/V and the bandwidth 21.96 MHz. Both cold starts fail there with cause 1.
     - vco_low, bandwidth and lock_time miss inside 0 to 105 °C, at conditions the sign-off never ran
     - Ten locked rows judge the vco, model and startup benches at ss at 0 °C and ff at 105 °C, and the
       ring is redesigned against them.
     - The crossing rows vco_high_ss_cold, vco_overlap_ss_cold, vco_low_ff_hot, vco_overlap_ff_hot,
       bandwidth_ss_cold, peaking_ss_cold, lock_time_ss_cold, bandwidth_ff_hot, peaking_ff_hot and
       lock_time_ff_hot.
     - Fixed. The failing case was run again on commit 833dabb (vco bench at ss at 0 °C and ff at
       105 °C: 6.028 GHz, band 7 at 6.837 GHz, band 0 at 5.779 GHz; model bench 21.96 MHz; both
       startup runs without a lock). The ring now runs further above threshold: the regulator has a
       gain of 1.2, so vreg sits at 0.40 to 0.45 V, where a unit ring's spread from its slowest to its
       fastest condition falls from 2.33 to 1.97 times (sizing/ring_spread.py), and the band is wider,
       with a fixed 52.7 fF and units of 19.2, 41.7 and 90.8 fF a node. Band 0 makes 5.96 GHz at the
       preset at ss at 0 °C and band 7 5.94 GHz at ff at 105 °C, each about 6 counts inside the reach
       of its own end. Every vco row is met at all five conditions (vco bench on commit e447f28). The
       ten crossing rows are met in the sign-off run of commit 14037cd (datasheet, Oscillator over
       temperature). Four candidates are recorded in doc/failures.rst.
   * - DR-27 The logic rejects an end band that the fits accept
     - ff at 0 °C and 350 MHz: band 7 counts 140 of 128, so the logic fails with cause 1, while the fits
       take band 7 and the model and noise benches report figures from a state the logic never
       reaches.
     - lock_time misses at ff, and two met rows rest on a band that calibration refuses
     - One rule in the logic and the fits: the nearer bracketing band, or the end band within that
       end's own reach of the target, else calibration failure. The benches stop where the logic
       would, and the fits take Kvco at the lock voltage.
     - Logic-bench cases with the target beyond each end band, within reach and beyond; lock_time at
       every corner and crossing.
     - Fixed. elvquad/band.py applies the logic's rule and reads the reaches (REACH register, 62 and
       57 in 512ths of the target) from the RTL. The fits, the loop, model, noise and startup benches
       choose their band by it and stop with cause 1 where it finds none. The fits take Kvco at the
       lock voltage from a parabola through each band's three points. The logic bench's six end-band
       cases (band 7 counting 136 and 130, band 0 counting 119 and 127, all locked; band 7 at 144 and
       band 0 at 106, both cause 1 with the flag low) pass with the 30 earlier ones (logic bench on
       commit 22f97ac, model and RTL). Each reach is taken over the conditions where its band lies
       beyond its end of the range, because band 7 tunes least at ss, where it is never an end band.
   * - DR-28 A fixed pump spreads the bandwidth twice over
     - 28 uA gives 13.69 to 18.26 MHz at the corners and 10.26 to 21.96 MHz over the range, because
       Kvco at lock runs 32 to 50 GHz/V and R moves 15 %.
     - The bandwidth row misses at tt and at ss at 0 °C
     - Every bandwidth at least 15 % inside 6 to 18 MHz at the corners, the crossings and both reference
       ends: a pump that follows the band, or a fixed lower current with the transistor loop's step and
       run set from its settling.
     - bandwidth and peaking at every corner and crossing.
     - Fixed with a fixed 23.2 uA pump. On the redesigned ring Kvco at the lock voltage runs from 25.4
       to 41.0 GHz/V, and the ten cases give 6.92 to 15.56 MHz with at most 1.23 dB, 15.3 % inside the
       row at the tightest (model bench on commit a703ec5, model). A pump following band bit 2 would
       leave 30 % but needs a band port on the pump. The loop bench's step is 150 ps and its run ends
       10 ns after the linear loop's faster modes have faded (118 to 164 ns), and it is met at tt, ss,
       ff and at both crossings (loop bench on commit dcf8331, schematic). The choice is recorded in
       doc/failures.rst.
   * - DR-29 The cold start runs on the first-cut divider
     - model/first_cut.toml's trim (parked ratio 1.65, window 9 to 17 at 6.05 GHz, edges moving 0.16
       and 0.48 GHz a code) stands at every corner, while the ilfd bench gives parked ratios of 1.348,
       1.586 and 1.158 and edges moving 0.30 to 0.50 and 0.46 to 0.95 GHz a code at tt, ss and ff.
     - lock_time is not a figure of the divider at its corner
     - The startup bench fits the divider at its own corner (parked frequency over the codes and the
       switched window at each reference), about 2 CPU-minutes a run, and the temperature move runs
       from the run's own temperature to the other end of 0 to 105 °C.
     - lock_time at every corner and crossing; the move case judged locked at its end.
     - Fixed. The startup bench fits the divider at its own corner and temperature: the parked
       frequency at every code that the coarse trim visits, the switched windows at 5.6 and 6.4 GHz,
       and lock edges as straight lines through them (at tt 3.900 + 0.200 GHz and 2.800 + 0.800 GHz a
       code, windows 4 to 8 and 5 to 12). The placed code is tested at the other end of 0 to 105 °C
       and held its lock at all five conditions (startup bench on commit 80c84f8, model fitted to the
       schematic), so the move case is judged on that lock test and the model's move runs only where
       it fails. The fit costs 3.5 to 5.8 CPU-minutes a run against the 2 aimed for. In the sign-off
       run of commit 3e21ef6 (model fitted to the schematic) every cold start locks with no case
       missed, the worst at 7.761, 8.206 and 9.499 us at tt, ss and ff and 8.886 and 8.001 us at ss at
       0 °C and ff at 105 °C, and the placed code locks at the far temperature at all five.
   * - DR-30 The cold start starts warm
     - vctrl, the filter's Cz node and vreg start at VDD/2, and the model's regulator ignores reg_en.
       From 0 V, vctrl is still 7 to 12 mV low at the first band compare at tt and ss.
     - The row called cold start never starts cold
     - The cold cases start with vctrl, Cz and vreg at 0 V, and the regulator's target is gated by
       reg_en.
     - lock_time.
     - Fixed in commit e4fb3d2. vctrl, Cz and vreg start at 0 V and the model's regulator holds vreg
       at 0 V until reg_en. Every cold start of the startup bench in the sign-off run of commit 3e21ef6
       starts from 0 V and locks at every corner and both crossings (6.33 to 9.50 us, model fitted to
       the schematic). From 0 V the plant's preset through 1.5 kOhm left vctrl about 1.3 mV low at band
       6's compare at 350 MHz, so on the logic bench's default plant, whose bands 5 and 6 lie 150 and
       100 MHz from 5.6 GHz, the cases cold_350 and trim_target_10 took band 5 and stood as listed
       misses in the logic bench of the same run. Through the filter's own 1 kOhm (DR-41 (d)) vctrl is
       0.30 mV low there, and both take band 6 in the logic bench on commit b878408 (model and RTL).
   * - DR-31 The startup bench's own checks cannot fail its row
     - A case whose flag rises outside the lock states adds a miss, but lock_time_us is still
       printed; a lock at 9.2 us leaves no room for the spur's window before the run's end.
     - A wrong case can pass the row, and a right one can fail it
     - lock_time_us is printed only when no case has a miss, and the run leaves room for the spur after
       a lock at 10 us (or a late lock drops only the spur).
     - Unit tests on recorded event logs with a false flag and with a lock at 9.2 us.
     - Fixed. lock_time_us and spur_dbc are printed only when no case missed, every case fails on a
       flag outside the lock states, and a run lasts 11.6 us, so a lock at 10 us still leaves the
       spur's window. Unit tests judge recorded event logs (tests/cases/startup_flag_early.log,
       startup_lock_9200ns.log and startup_cold_400.log).
   * - DR-32 HOLD leaves the loop running after a loss of lock
     - AUTO_RECAL clear and the divider's window drifting off the ring: HOLD clears pre_en only, so the
       pump stays enabled, vctrl runs to a rail and the clocks stay off frequency.
     - Loss-of-lock handling that ends at a rail
     - Entering HOLD disables the pump and presets vctrl, keeping band, trim and inj_en.
     - A logic-bench case with AUTO_RECAL clear and the divider moved out of range while locked.
     - Fixed. Entering HOLD parks the loop as a failure does (pump off, vctrl preset, prescaler off)
       and keeps band, trim and inj_en. The case hold_drift (AUTO_RECAL clear, divider 25 % fast after
       lock) holds vctrl within 0.03 mV of the preset, where the earlier RTL let it fall from 0.346 to
       0.117 V in 3.4 us (logic bench on commit 24452bc, model and RTL). It passes again in the
       sign-off run of commit 3e21ef6.
   * - DR-33 The 10-bit counts wrap at writable register values
     - COUNT_WINDOW 620 with TRIM_TARGET 1023: a parked trial faster than the target counts past
       1023, wraps and reads slow, so the coarse trim ends at code 31.
     - Legal settings break calibration
     - Counters and registers wide enough for every writable value, or the writable ranges capped and
       stated in the register table.
     - A register-bench case at the largest writable count window.
     - Fixed. The coarse-trim and band counts are kept in 13 bits that saturate at 8191, and
       TRIM_TARGET has 12 bits, so no writable setting wraps. The cases count_window_max (COUNT_WINDOW
       1023, TRIM_TARGET 1686) and count_window_620 (TRIM_TARGET 1023) lock, where the earlier RTL
       ended on band 0 with cause 1 and on coarse code 31, and the register test checks that a
       COUNT_WINDOW of 0 ends calibration with cause 1 (logic bench on commit 24452bc, model and RTL).
   * - DR-34 One tap phase can call a clean code wandering
     - Across the window fb's edge moves about 78 ps against ring_tap, so one clean code can put fb's
       sample on a tap transition, and jitter toggles the sample.
     - A truncated window and a higher placed code
     - A second tap a quarter ring period later with its own synchroniser, WANDER only when both
       samples move, and wire load on the tap nets.
     - A logic-bench case whose plant puts the tap's transition at fb's edge with jitter.
     - Fixed. ring_tap90 lags ring_tap by 0.19 to 0.24 ring cycles at tt, and a transition of one
       tap lies at least 0.13 ring cycles from the other's over the five conditions
       (sizing/tables/tap_delay.csv, commit 49f0b66, schematic), with wire load on every tap net. The
       RTL samples it through its own two flops and calls a code wandering only when both samples move.
       tap_edge_jitter and tap90_edge_jitter (code 15 on either tap's transition with 1.6 ps of jitter)
       find the window 10 to 19, where the one-tap RTL found 10 to 14, and pattern_next and
       pattern_coarse still reject their patterns. The fault one-tap-wander (either tap enough) is
       planted and caught on logic_failures.
   * - DR-35 The divider's G'm/Gm departs from the specification without a record
     - ilfd.sp gives G'm/Gm as 0.6 at code 10, where the specification asks for slightly below 1, and
       the 384-fin tail's gate kicks vb by an estimated 13 mV at each injection edge, which no bench
       prints.
     - An undocumented departure, and an unmeasured disturbance on the trim
     - The datasheet states G'm/Gm at the placed code at every corner and why; the ilfd bench prints
       vb's ripple at the placed code, and the bypass is resized if it moves a lock edge.
     - The datasheet and the ilfd bench's vb ripple.
     - Recorded. The datasheet's changes from the original give G'm/Gm at the placed code, 0.62 at tt,
       0.57 at ss and 0.67 at ff (make gm-ratio, commit 4884546, schematic), and why. The ilfd bench
       prints vb's ripple, 7.9, 6.6 and 9.9 mV (commits a717cc6 and 2acf7be, schematic). The ripple
       moves the lock edges: a 1 pF bypass adds 0.05 to 0.08 GHz to the smaller spare, but 2 pF leaves
       0.25 GHz of upper spare at ff and 5 pF stalls the ff divider, so the bypass stays at 500 fF
       (make ilfd-bypass, doc/failures.rst).
   * - DR-36 The model bench cannot read the revised limits
     - benches/model.py takes the bandwidth limits from the one row whose figure is model.bw_mhz and
       stops when there are three.
     - CI fails as soon as the lock is copied
     - Every bench that reads the limits picks its row by name, in the same commit as the copied file,
       and takes its temperature and supply from the run's own condition.
     - The model bench's rows at every corner and crossing; a unit test with three rows of one figure.
     - Fixed in commit 833dabb. The model bench names its row from the run's corner and temperature
       (bandwidth, bandwidth_ss_cold or bandwidth_ff_hot) and reads the temperature from the run's
       header or $SIGNOFF_TEMP (spice.run_temperature, which the ilfd bench uses too). The unit tests
       cover three rows of one figure with unequal limits and a garbled file. The model bench gave
       21.96 MHz at ss at 0 °C and 10.70 MHz at ff at 105 °C on that commit, judged against their own
       rows.
   * - DR-37 An end band breaks the acquire step's premise
     - An end band accepted within reach can sit 12.5 % off, so the anchor is found at the preset's
       frequency and the pull-in carries the divider about 1.6 codes out of range.
     - Calibration failure or a cold start near 10 us at the crossings
     - When an end band is taken beyond the bracket, vctrl is preset at the window's edge on the
       target's side before the anchor search.
     - lock_time at ff at 105 °C and 350 MHz, and a logic-bench case with the target beyond the slowest
       band.
     - Fixed. The logic raises preset_high or preset_low for an end band taken beyond the bracket and
       waits SETTLE_WAIT cycles before the anchor search. The filter's preset has two pmos-switched legs
       that move vctrl by 25 mV at 0.7 V (+25.1 and -24.8 mV at tt, ``make preset-levels`` on commit
       fb5409f, schematic), with its leakage as low as before. The end-band cases lock without a slip.
       The edge preset moves the ring a whole 25 mV whatever its distance from the target, so it can
       overshoot the target on the other side. The cold starts at 350 and 400 MHz locked, and the wait
       adds about 1 us. The references between were not run until DR-40, which also grades the preset
       (pending row edge-preset-overshoot).
   * - DR-38 A reference that stops leaves the lock flag high
     - Every register of the sequencer and the lock detector runs on ref_clk, so a reference that
       stops while locked ends no window. lock stays 1, the detector's dn stays high, the pump sinks
       its 23 uA and vctrl falls about 0.11 V/us while the flag still reads locked.
     - The PHY samples on clocks that run off while the flag says they are locked
     - A watchdog clocked by fb counts fb cycles without a ref edge and after about eight clears the
       flag, turns the pump off and sets LOST. When the reference returns the sequencer calibrates
       again (AUTO_RECAL set) or parks as HOLD does (AUTO_RECAL clear).
     - Logic-bench cases that stop the reference for 2 us while locked, with AUTO_RECAL set and clear.
     - Fixed in commit 8d73a59. The watchdog counts ref's falling edges in Gray code on fb and asserts
       ref_missing after six still fb cycles, which gates lock, cp_en and lost directly. In
       ref_stop_recal and ref_stop_hold (logic bench cases on commit 8d73a59, model and RTL) the flag,
       the pump and LOST moved 24.0 ns (9.6 reference periods) after the reference's last rising edge,
       vctrl moved -2.4 mV while it was away, and once it returned calibration restarted and the flag
       rose again after 7.45 us, or the loop entered HOLD. The whole logic bench on that commit did not
       finish within its 10 minutes under signoff (DR-42), so its other cases were not judged there.
       The whole logic bench on commit af78306 (model and RTL) ran its 47 cases with no failure and no
       listed miss, the two reference-stop cases giving the same figures, in 11.30 CPU-minutes.
   * - DR-39 The quarter-period tap is a quarter period from one edge only
     - The second tap's delay differed between its edges, 57.5 ps rising and 42.2 ps falling at ss
       at 6.4 GHz (sizing/tables/tap_delay.csv at commit 4852b3a), so the taps split the ring cycle
       0.40 and 0.60. A pattern that moves fb's edge by less than 0.60 ring cycles inside the long
       arc crosses one tap only and passes as locked.
     - A code running a pattern can be placed as the trim, with quadrature errors of tens of degrees
     - The taps delay both edges alike and sit 0.25 +- 0.05 ring cycles apart at every corner and at
       both ends of the ring's range, printed by a bench, and the documents state the pattern size
       the detector catches from those figures.
     - A logic-bench case with a pattern of about 0.55 ring cycles at the ss tap timing, and the
       taps' spacing printed at every corner.
     - Fixed in commit 701185a. Each tap sums ring1 and ring2 through a mirrored pair of capacitors
       (ringtap), so both taps follow the ring's own period, and identical restore stages keep the
       edges alike. The vco bench prints the spacing at 5.6 and 6.4 GHz: 0.233 to 0.265 cycles between
       transitions and at most 0.516 cycles between two transitions of one tap over tt, ss, ff, ss at
       0 °C and ff at 105 °C (vco bench on commit 701185a, schematic). The detector therefore catches
       every pattern that moves fb's sampled phase by more than 0.52 ring cycles, which the datasheet
       and the slip test's header state. The logic bench's case pattern_ss_taps, a pattern of 0.55 ring
       cycles on code 20 with the taps spaced as at ss, is called wandering and passes (logic bench on
       commit af78306, model and RTL).
   * - DR-40 The cold start is judged at the two ends of the reference range only
     - Between 350 and 400 MHz the target can sit just beyond an end band, where the whole edge preset
       leaves the ring far beyond it on the other side. At ss at 0 °C and 375 MHz band 0 makes 5.96 GHz
       for 6.0 GHz, and the edge preset puts the anchor search at about 6.99 GHz. A startup run of
       commit 4852b3a there (model) found the window 7 to 16 against the model's 6 to 16.
     - A cold start that slips or misses 10 us inside the reference range, with nothing run there
     - The edge preset follows the count's distance from the target, and the startup runs at five
       references at the three temperature-range conditions as a recorded sweep, with the worst
       reference kept in the sign-off.
     - The recorded reference sweep, and the sign-off's startup case at the worst reference.
     - Fixed in commits d65f310 (logic), c51da83 (filter) and faa5e1b (startup bench). The logic keeps
       VDD/2 for a count within a quarter of the reach, raises preset_half with the edge preset up to
       three quarters and takes the whole edge beyond, and the filter's half legs land at +12.5 and
       -12.4 mV at tt (``make preset-levels`` on commit c51da83, schematic). ``make startup-sweep`` on
       commit d65f310 (model) ran 15 cold starts at 350, 362.5, 375, 387.5 and 400 MHz at ss at 0 °C, ff
       at 0 °C and ff at 105 °C. All lock within 8.944 us, and ff at 350 MHz now locks at 8.664 us
       against 9.499 us in the sign-off run of commit 3e21ef6. The 375 MHz case at ss at 0 °C locks at 8.571 us but stays a listed miss for its
       window (pending row startup-sweep-375), and at ss at 0 °C and 400 MHz band 0 still takes the
       whole edge (pending row edge-preset-overshoot). The sweep again on commit af78306 (model, the
       plant's preset through the filter's 1 kOhm) took the same presets, locked all 15 within 8.941 us
       (387.5 MHz at ss at 0 °C, still the longest) and kept the same listed miss. The startup bench now also runs 387.5 MHz, the
       longest lock, which gave 8.944 us at ss at 0 °C (startup bench on commit faa5e1b, model, 4.05
       CPU-minutes). The logic bench on commit 131a375 passed its end-band cases, among them
       end_fast_whole, with 44 cases, no failures and its three listed misses.
   * - DR-41 b, c The records say every cold start locks, and the reaches rest on 25 mV
     - (b) The pending row edge-preset-overshoot and DR-37 say every cold start still locks, from two
       references. (c) The edge presets measure +21.8 mV at ss and +27.5 mV at ff, while the REACH
       register's reset values were derived from 25 mV.
     - Figures that a user of the IP would take from the datasheet and that the logic's reset values
       rest on are not the circuit's
     - Each statement is corrected from a named run, and the REACH reset values are derived from the
       measured preset levels at each end's worst condition.
     - The datasheet, the register table and the pending list, each naming its run.
     - Fixed in commit d65f310 and the documents that follow it. (b) The pending row and the
       datasheet's cold-start section now quote the sweep, including its listed miss, and the datasheet
       puts ff's coarse code one code above the window (2 to 6), not two. (c) elvquad/band.py scales
       each condition's pull by its measured edge level (``make preset-levels`` on commit 4852b3a,
       schematic), so band 0 at ss moves 0.681 GHz (+21.8 mV) and band 7 at ff at 105 °C 0.647 GHz
       (-25.5 mV), and the reset values became 54 and 59. The register table and the ring section
       say so.
   * - DR-41 (d) The model presets vctrl through 1.5 kOhm
     - model/plant.py and model/cosim.py preset vctrl through 1.5 kOhm, while the filter's divider is
       1 kOhm seen from vctrl, and the value is not among the model's listed first-cut values.
     - The plant's preset is a third weaker than the circuit's, so its cold starts and HOLD are not
       the circuit's
     - The model takes the filter's preset resistance from the netlist's values or lists it as a
       first-cut value.
     - The model's parameter list, naming its run.
     - Fixed in commit 4390b58. ``fits.loop_filter`` reads Rtop, Rmid and Rbot in parallel at the
       corner's rscale into preset_r_ohm, which first_cut.toml lists (1 kOhm) and the startup bench
       hands to the plant, whose default is now 1 kOhm. The unit tests check the value read from the
       netlist, a missing or garbled resistor, and the plant's deck. The loop bench's fits read 997,
       1147 and 848 Ohm at tt, ss and ff on commit 6d91970 (schematic), and the startup bench at tt on
       commit b878408 locked at 7.764 and 6.994 us at 350 and 400 MHz (model), against 7.761 and
       6.994 us with 1.5 kOhm in the sign-off run of commit 3e21ef6. At ff on commit 2615db2 the
       slowest cold start, at 350 MHz, took 9.496 us against 9.499 us, and 8.007 us at ff at 105 °C
       against 8.001 us. The logic bench on that commit
       passed all 43 cases (model and RTL), because the faster preset leaves vctrl 0.30 mV low at band
       6's compare in cold_350 against 1.29 mV with 1.5 kOhm, so cold_350 and trim_target_10 are no
       longer listed misses (DR-30).
   * - DR-42 A planted fault outlasts its bench's time-out, and CI fails
     - In a fresh clone of commit 4852b3a the band-search fault's rerun of the logic bench had not
       finished after the bench's 10 minutes, so the faults check failed and the run ended in SIGNOFF
       FAIL (43.8 minutes of wall time, 188.2 CPU-minutes). With the search reversed every case runs
       to its full stop time.
     - CI's verdict depends on the machine and its load
     - Each logic fault runs a short command of its own with only the cases its patch must fail, a
       loop case ends once calibration has failed for good, and every bench's time-out is at least
       twice its wall time in the whole run.
     - A whole run of CI in a fresh clone ending in SIGNOFF OPEN, with the fault step's time and each
       bench's wall time against its time-out.
     - Fixed in commits 914b7a1 and ba923f9. band-search runs the logic bench's cases cold_400,
       end_slow_within and end_fast_within, and one-tap-wander its four cases with a ring tap on fb's
       edge or moving. Run alone on commit bdb3740, each command passes on a clean copy and fails
       with its ``says`` text on a copy with its patch applied, in at most 86 s and 1.31 CPU-minutes
       (datasheet, Bench run time). The logic bench's time-out is 30 minutes. A whole run of CI in a
       fresh clone of commit c6a4f5c ended in SIGNOFF FAIL for three other causes (the loop bench's
       untapped subdeck, the pfdcp enable deck at tt, and the band-msb fault's missing value at ff;
       design failures), mended in commit f0cdb3a, whose whole run in a fresh clone with an empty
       HOME ended in SIGNOFF OPEN with all four faults caught: 88.8 minutes of wall time, 390.0
       CPU-minutes, and a fault step of 9.4 minutes in which the two logic faults took 0.5 and 0.7
       minutes. Every bench's longest run took less than half its time-out (the loop bench's 30.4 of
       75 minutes, the mismatch bench's 25.4 of 120, the ilfd bench's 12.6 of 45, the logic bench's
       10.4 of 30, the others at most 9.3 of 30). The run is over the 200 CPU-minute budget on that
       slower machine (pending row ci-cost). The whole run of commit 71a04c5, with the flow bench and
       the sdc-units fault added, ended in SIGNOFF OPEN with all five faults caught in a fault step of
       8.5 minutes, and the flow bench took 30.7 of its 90 minutes.
   * - DR-43 The watchdog fires at a cold start at ff
     - ff, 105 °C: fb at three times ref sets LOST.
     - False LOST
     - Idle count starts at ref's first move.
     - Logic case cold_ff_hot.
     - Fixed; logic bench on commit 2a28b0e (model, RTL).
   * - DR-44 Fixed placement misses ilfd_high at 350 MHz
     - ss, ff at 5.6 GHz: codes 7, 3 lock to 6.70, 6.63 GHz.
     - Misses ilfd_high
     - Host writes PLACE_SIXTEENTHS 8 below 375 MHz.
     - ilfd rows, both references.
     - Fixed; ilfd bench, commit eb37368 (schematic).
