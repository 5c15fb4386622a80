Design failures
===============

Each note is one failure met while designing: its cause, the fix that went in (or that it is still
open), and the run that showed it. Every run is ngspice on the schematic at tt unless the note names
another corner or says model. A run by a standalone script names the script's purpose and is not
kept in the repository. Results that still stand are in the datasheet.

Oscillator (vco)
----------------

Ring loaded only by its band
  An 8-fin ring loaded only by its band put band 7 on 5.6 GHz at ff and left a gap between bands 0
  and 1 at ss. Fix: a fixed 26 fF a node with 12.7 fF band units. Run: the vco bench at ss and ff.

MOS capacitors as the fixed load
  Tied drain and source gave a singular matrix at the operating point. Fix: an ideal capacitor
  scaled by cscale. Run: the vco bench at tt.

Ring start
  Holding one ring node gave a singular matrix at ss. Fix: all three nodes held apart at the start
  (``START_KICK`` in ``elvquad/ring.py``). Run: the vco bench at ss.

Regulator tail in the frequency
  vreg settles for about 6 ns after the ring starts, so a 20-cycle mean read about 1 % fast. Fix: the
  periods are fitted to an exponential tail (``measure.settled_frequency``). Run: the vco bench at tt.

Ring current
  An 8-fin ring drew 24 uA and gave about 7 ps of jitter by a formula estimate (not simulated). Fix:
  192 fins a device, 0.59 mA. Run: the vco bench at tt.

Ring near threshold over 0 to 105 C
  At vreg 0.35 V band 7 moved 3.1 times from ss at 0 C to ff at 105 C, more than the band's range,
  so band 7 made 6.03 GHz at the window's bottom at ff at 105 C. Fix: the regulator's gain of 1.2
  puts vreg near 0.42 V, where a slvt ring spreads 2.0 times over the five conditions against 2.3
  at 0.34 V (``sizing/tables/ring_spread.csv``, 0.5 fF a fin), and the band is wider (commit
  0c06513). Run: the vco bench at ss at 0 C and ff at 105 C on commit 833dabb.

Band 0 short of the least reach (not taken)
  With a fixed 54 fF and a band of 19.5, 43 and 94 fF every row was met, but band 0 tunes least at
  ss (30.8 GHz/V above the centre, 14.4 counts at 400 MHz) and sits lowest at ss at 0 C (117.1
  counts), so one reach for the end left it 3.5 counts to spare. Fix: 52.7 fF with 19.2, 41.7 and
  90.8 fF, which lifts the bands by about 2 % (5.9 and 5.8 counts at the two ends, commit e447f28).
  Run: the vco bench at the five conditions on commit 4ffeba7.

Short settling in the vco bench
  Fitting the regulator's tail from 1.5 ns after the ring starts read the window's bottom up to
  0.23 % slow at tt, because the first 2 ns hold faster terms than the fitted exponential. Fix: 2.5
  ns of settling and 80 steps a cycle. Run: the vco bench at tt on the ring of commit 0c06513.

Coarse step in the vco bench
  Runs with a step of 3.8 ps or more ended band 6 at tt in "timestep too small" at the bias diode.
  Fix: the step stops at 2.5 ps, and a run that still aborts so is made once more at 1 ps. Run: the
  vco bench at tt on the ring of commit 0c06513.

Tap spacing stopped the vco bench on a ring with a gap
  The vco bench measures the taps' spacing at 5.6 and 6.4 GHz on the band that spans each. Under the
  band-msb fault the bands at ff leave a gap at 6.4 GHz, so the bench stopped with "no band spans
  6.400 GHz" before it printed its other figures, the overlap row had no value at ff, and the fault
  check, which asks for a row to go from pass to fail, failed CI. Fix: where no band spans a tap
  target the bench notes it and prints no tap figure, so the tap rows fail and the others stand
  (``vco.tap_lines``). Run: the band-msb fault in the sign-off run of commit c6a4f5c (fresh clone),
  whose planted copy gave an overlap of -26.4 and -31.8 % at tt and ss.

Regulator and bias (reg, bias)
------------------------------

Amplifier load in triode
  A five-transistor amplifier driving the 1200-fin pass gate put its PMOS load in triode at ss (gain
  4.5, 17 mV offset). Fix: a resistor-loaded rvt driver stage between them. Run: standalone
  regulator decks at ss.

Driver strength
  A diode-mirror driver needed 18 times its current to reach dropout, and a stronger one pulled the
  amplifier's output to 0.35 V (input in triode, +39 mV at ff). Fix: a 500 Ohm load and an rvt driver
  with about 130 Ohm of degeneration. Run: standalone regulator decks at ss and ff.

Compensation noise
  Resistor and driver noise reached 4.2 nV/rtHz at ss. Fix: 650 Ohm and 3 pF for the zero and half
  the gate resistor, 3.77 nV/rtHz with the ff phase margin kept. Run: standalone .noise at ss.

Enable switch and reverse conduction
  A 2-fin enable switch cut the bias mirror by 20 % at ss, and the output pull-down made the input
  pair conduct backwards (30 uA) when disabled. Fix: a 10-fin switch in triode, and the driver's
  source opened with the amplifier output pulled to vdd. Run: standalone regulator decks at ss.

Short tail, leakage and a false operating point
  An L = 20 nm tail lost current at 0.09 V, pass-device leakage lifted an unloaded vreg to vdd, and a
  ``.nodeset`` made ngspice converge at ss with a node above vdd. Fix: L = 40 nm tail and diode, a
  40 uA bleed, no nodeset on the regulator. Run: standalone regulator decks at ss.

Compensated gain divider
  A 400 and 2000 ohm divider with 500 and 100 pF across it, sized for its noise at 1 MHz, put 83 pF
  on vreg, and the regulator rang at ss (0.8 dB, 178 MHz). The ring's frequency rose 2 % over the
  first 2 ns and settled over 10 ns, so the vco bench read band 0 at ss 0.57 % slow (6.220 against
  6.256 GHz) and the shorter runs could not fit the tail. With 2 and 10 kohm (60 and 12 pF) the
  divider's own noise had put vreg at 5.5 to 6.6 nV/rtHz at 1 MHz. Fix: a plain 100 and 500 ohm
  divider (0.7 mA) with 30 pF on vreg, which also takes the bleed's place, and the amplifier at 1.5
  times its current, 3.75 nV/rtHz at most (ss). Run: the vco bench at ss on commit 0c06513, and
  standalone regulator .ac and .noise at the five conditions.

Ring buffer, prescaler and feedback divider (injbuf, prescaler, fbdiv)
----------------------------------------------------------------------

Parked prescaler power
  With its clock held the dynamic nodes sat at mid-rail and drew 17 uW. Fix: clock held low and
  every stage pulled low through the inverted enable (0.02 uW). Run: standalone prescaler deck.

Buffer operating point and duty
  A gain stage matched to the self-biased stage balanced at mid-rail (singular matrix), and skewing
  it moved the duty by 1.4 %. Fix: a 4n/3p gain stage and resized NAND pull-down and driver pull-up,
  49.7 to 50.2 % from 4.5 to 8 GHz. Run: standalone buffer decks.

Buffer driver drop
  A 12-fin pull-down dropped about 55 mV of the tail's 100 mV headroom. Fix: a 24n/32p driver (20 mV
  at 100 uA). Run: standalone buffer deck with the divider.

No operating point with TSPC dividers at ff
  With a static clock the TSPC stages have no DC solution at ff in some states. Open: the phases and
  loop benches start from initial conditions (``uic``), and the dividers still lack a DC state
  (pending row tspc-dc-state). Run: the phases and loop benches at ff.

Second ring tap's slow edge lopsided at ss
  With 6 fF on the second tap's slow node its rising edge lagged 21 ps more than its falling edge at
  ss, so a transition of one tap came within 0.09 ring cycles of the other's at 6.4 GHz. A chain of
  six unloaded kit inverters kept both edges alike with a like gap, but for three times the cells.
  Fix: 5 fF, which sets the gaps at ff at 5.6 GHz and at ss at 6.4 GHz equal at 0.13 cycles. Run:
  ``python3 sizing/tap_delay.py`` on commit 49f0b66 and its candidates.

Inverter-chain tap unequal on its two edges
  The second tap's lag came from one slow edge into 5 fF, so its rising and falling transitions
  lagged the first tap's by 57.5 and 42.2 ps at ss, and the two taps split the ring cycle 0.40 and
  0.60 at 6.4 GHz. A pattern moving fb's phase by less than 0.60 ring cycles could then cross one
  tap only and pass as clean. A delay at VDD cannot follow the ring's period, which moves with the
  corner and band on the regulated supply. Fix: each tap sums ring1 and ring2 through a mirrored
  capacitor pair and is restored by identical stages (ringtap), which gives 0.233 to 0.265 cycles
  between transitions at every condition and both ends. Run: sizing/tables/tap_delay.csv as it stood at commit
  4852b3a for the old tap, and ``python3 sizing/tap_spacing.py`` and the vco bench at the five
  conditions on commit 701185a.

Detector, pump and filter (pfd, cp, lpf)
----------------------------------------

NMOS keeper in the detector
  An NMOS keeper on the TSPC node made a second stable state through the reset loop (up = dn =
  0.37 V). Fix: only the PMOS keeper, and the bench clocks start high. Run: the pfdcp bench at tt.

Pump headroom and replica range
  Stacked mirrors gave 9 % mismatch at 0.15 V and 17 % at the top of the window at ss, and a
  five-transistor replica amplifier lost control above 0.5 V at ff (18.5 %). Fix: a replica branch
  whose amplifier halves both drive the sink gate through mirrors. Run: the pfdcp bench at ss and ff.

Replica loop ringing
  The replica loop rang at about 1.8 ns. Fix: 100 kOhm from vrep to vctrl. Run: the pfdcp bench at tt.

False mismatch on a staircase
  A vctrl staircase read 7 % at ss because the replica loop slews through its 2 pF. Fix: one pump
  run for each point, each from its own operating point. Run: the pfdcp bench at ss.

Preset offset and leakage
  Equal 16-fin preset switches settled 9.5 mV below VDD/2, and lvt switches leaked 0.11 uA at ss
  (about 10 ps of static error). Fix: 64 and 48-fin rvt switches (within 1.6 mV, 19 nA). Run: the
  pfdcp bench at every corner.

Switch skew
  upb and dnb lagged up and dn by one inverter. Fix: a pass gate in the up and dn paths, static
  error at ss from -16.1 to -2.8 ps. Run: the pfdcp bench at ss.

Enable kick
  The first pump clamped its sink gate while disabled, so at an enable vrep ran to 0.65 V and Rd
  pushed about 3 uA into vctrl (2.97 mV at tt), which made the loop bench's -300 ps undershoot. Fix:
  bias, replica loop and dump run while disabled and steer both currents to the dump (0.025 to
  0.035 mV). Run: the pfdcp bench's enable deck at every corner.

Droop over the fine trim
  Over a 2.4 us hold vctrl drooped 0.05 to 0.16 mV (replica offset through Rd at tt and ff, preset
  switch leakage at ss at 105 C), a walk of 0.3 to 0.5 reference cycles against 0.1. Fix: Rd switched
  to the dump while disabled, and preset switches as clamped two-device stacks (droop 0.0005 to
  0.0014 mV). Run: the pfdcp bench at every corner on commit c6af8b4.

Spike at the disable (open)
  The disable step is a 30 ps spike (about 20 uV at tt) from the enable switches' gate skew, holding
  almost no charge. Retimed gates halved it, but 12 of 25 enable decks then stopped on a time step
  too small at the kit inverter that drives en, so none was kept. Run: the pfdcp bench's enable deck.

Vertical re-enable edge in the enable deck
  The enable deck wrote en's source times to four digits, so the re-enable at 2.57 us and its end
  20 ps later were both written as 2.5700e-06 and en switched in no time at all. With the 28 uA pump
  the deck survived it, but with the 20 uA pump it stopped at ss with a time step too small at the
  kit inverter that drives en, which is why the 20 uA pump was first put aside. Fix: the source's
  times carry nine digits (``pfdcp.enable_source``), and the 20 uA pump's deck at ss then gave
  0.018 mV at the enable and the re-enable. Runs: the pfdcp bench at ss with the 20 uA sizes of
  commit ccfe6d5 on commit 0cbb748, before and after the fix.

Pump start in the loop deck
  From 0 V the pump's replica loop sat on a rail for about 15 ns and pushed vctrl 2.9 mV high, so the
  150 ps step came out at 49 ps. Fix: the pump starts from its own operating point
  (``loop.pump_start``). Run: the loop bench at tt.

Edge preset legs
  A 24-fin nmos switch in a leg from the divider's bottom, for the lower window edge, leaked 0.03 nA
  out of vctrl at tt, half as much again as the preset's own stacks, and a pmos left on with its
  channel at vctrl leaked 6 pA through its gate. Fix: both edges through pmos legs off the divider's
  top, each switch off whenever the preset is off (0.055 nA at tt and 0.103 nA at ff at 105 C, as
  before the edges). Run: ``make preset-levels`` on variants of the cell of commit fb5409f.

Enable deck stopped at tt after the half-edge legs
  With the filter's half-edge legs (commit c51da83) the enable deck at tt found its operating point
  only by source stepping, with the first Newton step skipped as every pump deck does, and its
  transient then stopped at 3.5 ns with a time step too small at the kit inverter that drives en,
  while nothing switched; ss and ff ran through. The same deck with the first Newton step ran through
  at once. Fix: a pump deck that stops so runs once more with the first Newton step, and says so in
  a note (``pump.run``); any other failure, or a second stop, still fails the bench. Runs: the pfdcp
  bench in the sign-off run of commit c6a4f5c (fresh clone), where it failed the pump_window row, and
  the pfdcp bench at tt on the fix, which printed its every figure.

Closed loop (loop)
------------------

Run time
  The whole deck at 1 ps took about 55 minutes for 300 ns. Fix: a 3 ps step (52 steps a cycle,
  550 ppm on the ring). Run: the loop bench at tt.

Step lost to the divider's lock state
  A probe in which ref already toggled left the divider in another of its four lock states, so the
  step came out at 283 ps instead of 150 ps. Fix: ref idles in the probe and the main run until it
  starts. Run: the loop bench at tt.

Regulator still settling
  vreg was 2 mV low at 8 ns. Fix: ref starts at 15 ns. Run: the loop bench at tt.

Whole deck off the subdeck's lock voltage
  At 3 ps the ring runs 650 to 750 ppm slow at the subdeck's lock voltage, a frequency step on top of
  the phase step. Fix: a probe measures the ring's error and the preset moves by it. Run: the loop
  bench at tt.

Divider lock state follows the preset
  Moving the preset by 0.11 mV after the probe moved the divider by two ring periods, so the step came
  out at 618 ps. Fix: a second probe at the moved preset gives fb's edge. Run: the loop bench at tt.

Preset offset taken back by the probe
  Since the probe moved the preset by the whole deck's measured ring error, ``make loop-preset-off``
  measured its own 2 mV offset as part of that error (about +12,800 ppm at tt) and moved the preset
  back to within 0.1 mV of the lock voltage, so the run had no preset error at all. Fix: the probe's
  error is taken less the offset times the subdeck's Kvco, so only the deck's own error is corrected.
  Found by reading the bench on commit 833dabb; no run of the target since the probe came in had shown
  it.

Second probe for fb's edge
  The second probe at the moved preset, 22.75 ns of the whole deck, cost about 1.3 CPU-minutes a
  corner (76 s at tt). Fix: the preset stays at the subdeck's lock voltage and ref runs at a
  sixteenth of the whole deck's ring frequency there, 350 to 800 ppm below 400 MHz, so the divider's
  lock state and fb's edge are those of the one probe. At tt the run gave 303.99 ps of step,
  22.98 ps of error and 1.60 ps of drift against 304.05, 22.28 and 1.64 ps, in 11.1 CPU-minutes
  against 12.3. Run: the loop bench at tt on commits 833dabb and 0014c30.

Kvco from points microvolts apart
  The lock search took the ring's gain from its last two secant points, which lie a few microvolts
  apart. With the vco bench's shorter runs their frequencies scatter by about 0.1 MHz, so at tt on
  the redesigned ring the bench printed 51.7 GHz/V where the fits give 37.2 GHz/V, and the linear
  response it compares with came out 46 % early at its first zero. At ff the two points gave
  -0.96 GHz/V and the bench stopped. Fix: the gain is the slope at the lock of a parabola through
  every point of the search (37.3 GHz/V at tt from the same points). The loop's own transient does
  not use it. Runs: the loop bench at tt and ff on commit a703ec5.

Subdeck without the ring's taps
  The ring's taps moved from the buffer's output onto ring1 and ring2 (commit 26322c4), which slows
  the ring by 0.5 to 1.1 %, but the loop bench still found its band and lock voltage on the untapped
  ring. The whole deck then ran 7742, 11266 and 4781 ppm slow at tt, ss and ff against the 3000 ppm
  that its deck check allows, and the bench stopped before its main run at every corner. Fix: the
  band search and the lock-voltage search run the ring with its taps and their 1 fF loads, as the
  whole deck has them. Runs: the loop bench in the sign-off run of commit c6a4f5c (fresh clone), and
  the loop bench at tt on the fix, whose probe ran 680 ppm slow (the coarser step's share, 350 to
  800 ppm before the taps moved) and which gave every row, model_agreement 3.26 %. The other
  benches' ring fits still leave the taps out (pending, ring-fits-untapped).

Kvco from coincident points
  An exactly linear ring made the lock-voltage search divide by zero. Fix: the gain comes from the last
  two points that differ. Run: the unit tests of ``tests/test_loop.py``.

Loop at ff stopped in the trim (fixed by the anchored trim)
  On the bypassed core the loop bench at ff stopped in its trim at 6.4 GHz with "no trim code locks
  (lowest 17, highest 16)": codes 4 to 11 lock, 12 to 15 lock in other ratios and count behind, 16
  runs a three-period pattern counting +1 and 17 runs ahead, and the binary search took "behind" for
  "below the window". With the code held at 9 the ff loop met its rows (302.6 ps step, 32.0 ps error,
  2.0 ps drift). Fix: the anchored trim (below), which at ff takes coarse code 11 as the anchor,
  finds the window 4 to 11 and places code 6 (303.66 ps step, 31.9 ps error, 2.23 ps drift). Run: the
  loop bench at ff on commit 37f5e4e, with ``ELVQUAD_TRIM_CODE=9`` on commit 570c511, and on commit
  2b6bcb6.

Drift at ss after band 0's early zero crossing
  At ss bands 0 and 1 make 7.017 and 5.775 GHz at VDD/2, almost equally far from 6.4 GHz, and the
  search took band 0, where the first zero crossing comes at 28.1 ns against 32.9 ns with band 1. The
  last ten cycles before 100 ns then fell on the undershoot's decay, and the drift row missed with
  5.556 ps (the sampled linear loop gave 5.5). Fix: a 120 ns run (2.388 ps). Runs: the loop bench at ss
  on commit e0aee84, and with ``ELVQUAD_LOOP_RUN_NS=120`` on a merge of it with the model's fits.

Pump at 20 uA (not taken)
  With the 28 uA pump the model puts the bandwidth at 18.26 MHz at tt and 18.09 MHz at ss, both at
  the 400 MHz end, against at most 18. A 20 uA pump (50-fin source and 30-fin sink stacks) centred it
  at 9.53 to 12.86 MHz with at most 0.97 dB of peaking. The slower transistor loop then drifted 5.37,
  5.38 and 12.65 ps over the last ten cycles before 100 ns at tt, ss and ff (130 and 140 ns runs met it
  with 1.06 and 0.64 ps at tt and ff), and the pfdcp bench's enable deck stopped at ss with a time step
  too small at the re-enable edge, also with a 25-fin sink. Open: the pump stays at 28 uA and the
  bandwidth row pending. Runs: the model bench at tt, ss and ff on commits cb0c66d and ccfe6d5, the
  loop bench at tt, ss and ff and the pfdcp bench at ss on commit ccfe6d5.

Drift read where two modes cancel
  With the 23.2 uA pump and a fixed 135 ns run the ff loop drifted 0.49 ps, but only because its run
  ended at the undershoot's peak, where the linear loop's middle mode (24 ns) and slowest mode
  (118 ns) each drifted about 5 ps and cancelled. The slowest mode alone, which is all a settled loop
  keeps, drifted 4.6 ps over ten cycles against the row's 5 ps, because it scales with the 300 ps
  step, and at ff at 105 C a 220 ns run still drifted 2.64 ps with 44.2 ps of error. Fix: a 150 ps
  step, and a run that ends 10 ns after the linear loop's faster modes, from the subdeck's Kvco, have
  faded to 1 ps of drift for good: 125.1, 117.6 and 163.7 ns at tt, ss and ff, which gave 0.51,
  0.94 and 0.66 ps of drift and 15.7, 12.2 and 22.2 ps of error from steps of 153 to 155 ps, in
  10.2, 9.3 and 13.3 CPU-minutes. Runs: the loop bench at ff and at ff at 105 C on commit d0b00e5,
  and at tt, ss and ff on commit dcf8331.

Bandwidth spread over the temperature range
  With the 28 uA pump the model gave 13.5 to 18.2 MHz at the corners and 22.3 MHz at ss at 0 C,
  because Kvco at the lock voltage ran from 32.1 GHz/V (band 7, ff at 105 C) to 49.6 GHz/V (band 0,
  ss at 0 C) and R moves 15 % with the corner. On that ring the current that puts each case at the
  row's geometric middle ran from 13.0 to 28.5 uA, so no fixed current kept all ten cases 15 % inside
  6 to 18 MHz (19.2 uA left ss at 0 C and 400 MHz 14.6 % inside). The redesigned ring lowered Kvco at
  lock to 25.4 to 41.0 GHz/V, but not its spread: the middle currents now run from 15.9 uA (ss at
  0 C) to 34.6 uA (ff at 105 C), 2.17 times, and a fixed current keeps every case 15 % inside only
  between about 23.1 and 23.3 uA. A current that follows the band would keep each band within 14 %
  of its own middle (band 0 from 15.9 to 20.4 uA, band 7 from 27.4 to 34.6 uA), and two settings on
  band bit 2 would leave 30 % or more. We did not take it, because the pump would need a band port
  that every deck instantiating it must carry, and the pfdcp bench would run once a setting, about
  3.5 CPU-minutes a corner more. Fix: a fixed 23.2 uA (65-fin source over a 28-fin diode), which
  gives 6.92 to 15.56 MHz and at most 1.23 dB over the ten cases, 15.3 % inside the row at ff at
  105 C and 350 MHz and 15.7 % at ss at 0 C. The margin beyond 15 % is small, so a ring that spreads
  Kvco further needs the band setting. Runs: the model bench at tt, ss, ff, ss at 0 C and ff at
  105 C on commits 0cbb748 and 26fa35e (first ring) and a703ec5 (redesigned ring), model.

Divider and trim DAC (ilfd, trimdac)
------------------------------------

Weak core and strong latch
  A 2-fin core did not lock at 6 GHz behind the converters, and 4-fin loads (G'm/Gm about 0.9) locked
  over 1.35:1 only. Fix: 4-fin pairs with 3-fin loads (about 0.75, 1.51:1). Run: the ilfd bench at tt.

Lock centre concave in code, and trim range
  With an 8-fin tail the middle-code trim left lock_min at 5.336 GHz, and with a 0.5 uA step the
  window ran into code 31. Fix: a 16-fin tail with a 4-fin replica, a 1 uA step over a 2 uA floor.
  Run: the ilfd bench at tt.

Middle-code trim lands high
  The upper edge moved about three times as far a code as the lower one, so the window's middle put
  the range 6 to 11 % high (lock_min 5.43 GHz at tt). More degeneration (600 Ohm) did not help
  (5.85 GHz). Fix: placement at the window's low end plus 4/16 of its width. Run: the ilfd bench at tt.

Hold device locks in a three-cycle mode (withdrawn)
  A 4-fin hold device from the shared node kept the lower edge following the code (lock_min 5.05,
  5.20, 5.01 GHz), but at ff the divider ran three periods (594.5, 601.3, 679.1 ps) averaging
  1.6 GHz, so the phases bench failed its lock check. The device was taken out. Run: the ilfd and
  phases benches at every corner.

Tail bias kicked by the injection
  On the core of commit 62390d1 at ff, code 9 ran chaotically inside the window (+33 counts), because
  each inj edge kicked vb by about 0.13 V through the 64-fin tail's gate. Fix: 500 fF on vb with the
  DAC step halved to 1 uA (windows at 6.05 GHz: ff 4 to 16, tt 6 to 14, ss 9 to 15), after nine
  candidates screened by ``trim.Divider.window`` in standalone runs. Run: the ilfd bench at ff.

G'm/Gm below the specification's (stays)
  The specification asks for G'm/Gm slightly below 1. Loads near 1 narrowed the lock range (Weak core
  and strong latch, above), and 160-fin loads at about 0.75 held the parked divider latched at ff below
  code 6, where the coarse trim visits. With 104-fin loads, at half the pairs' fins, G'm/Gm at the
  placed code is 0.62 at tt (code 6), 0.57 at ss (code 8) and 0.67 at ff (code 4), and it falls from
  0.69 to 0.75 at code 0 to 0.55 to 0.61 at code 31. Run: ``make gm-ratio`` (operating points with the
  tail on) on commit 4884546.

Tail gate's ripple on vb (bypass kept)
  The bypass was sized against the 64-fin tail, and each injection edge now kicks vb through the
  384-fin tail's gate. Over the counted cycles of the placed code's lock test at 6.05 GHz vb moves 7.9
  mV peak-to-peak at tt (code 6), 6.6 mV at ss (code 8) and 9.9 mV at ff (code 4). The ripple lowers
  the tail's mean current (the divider and DAC drew 388 uA at ff, code 7, against 421 uA with the
  ripple nulled), so it moves the lock edges. With 1 pF, which halves it, the edges rose by 0.12 and
  0.15 GHz at tt, 0.08 and 0.05 GHz at ss and 0.20 and 0.27 GHz at ff, at the same placed codes. With 2 pF
  the ff window ran from code 2, the code was placed at 3 and the spare above 6.8 GHz fell from 0.70
  to 0.25 GHz. With 5 pF the ff window again ran from code 2, and the downward chirp at the placed
  code 3 stalled with 16 output edges. With 20 pF, which nulls it, code 7 alone locked at ff (codes 6
  and 8 counted +91 and +94), and it held lock from 6.01 GHz to beyond 9.05 GHz, where the edge search
  stopped. Every row is met with 500 fF. 1 pF would add 0.05 to 0.08 GHz to the smaller spare at each
  corner, but it sits a factor of two below a bypass that costs most of the ff upper spare, so the
  bypass stays. Runs: the ilfd bench with ELVQUAD_DEBUG at every corner (tt and ss on commit a717cc6,
  ff on 2acf7be), ``make ilfd-bypass`` at ff on commit ef282cd, and with ELVQUAD_DEBUG and 1 pF at
  every corner and 2 and 5 pF at ff on commits ef282cd, 89b65e6 and c714b3f.

Narrow range at ss (fixed by the 104-fin-load core)
  The ss range has been 1.18 GHz (first cut), 1.26 GHz (commit 62390d1) and 1.553 GHz (bypassed core,
  window 9 to 15), against the 1.5 GHz that 5.3 to 6.8 GHz needs, and a code moves the edges by 0.20
  and 0.26 GHz, so no placement meets both ss rows. Fix: fixed output capacitance against the core's
  own device capacitance, 2.45 GHz on the core of commit e0aee84 (below). Run: the ilfd bench at ss on
  commit afd816d.

Codes above the window in other lock ratios (open)
  On the bypassed core at ff, codes 12 to 15 lock in other ratios at 6.05 and 6.4 GHz (code 12 makes
  three output cycles in 20 input cycles), inside the window 4 to 16 that the binary search reported.
  At tt and 6.4 GHz code 16 runs five periods (642, 493, 729, 557, 704 ps) averaging exactly 625 ps,
  which passes every count. Fix in the trim: the anchored search and the edge-phase test (below).
  Open in the divider: the codes next to the window should slip visibly. Run: single lock tests on
  the loop bench's ff deck and the phases bench's trim at tt on commit 37f5e4e.

Divider bench and trim (ilfd, elvquad/trim.py)
----------------------------------------------

Lock test accepting a slipping code
  A difference of one count over 20 cycles passed as locked. Fix: exactly 256 input edges between
  output edges 20 and 84, window ends moved halfway between input edges (``trim.input_count``). Run:
  the unit tests of ``tests/test_trim.py``.

A slow code stopped the trim
  Code 4 at tt ran at half rate, so output edge 84 never came and the count raised. Fix: a run that
  ends early is judged from the cycles it made, more than four input edges over is behind. Run: the
  ilfd bench at tt on commit 690e90f.

A locked divider's run too short to judge
  A divider whose first edge comes late ended its run one to three edges short, which stopped the
  phases and loop benches at ff and two mismatch seeds. Fix: such a run is made again 1.25 times
  longer, twice at most (``trim.ShortRun``). Run: the 30-seed run on commit b3adced.

Time step too small at iref
  Lock tests stopped with "timestep too small" at iref, though iref was never the cause: the bare
  converter outputs held only their drains and 0.15 fF. Fix: 20 fF on each converter output in the
  trim deck, which runs at 3 to 5 ps since. Run: standalone trim decks at tt and ff.

Trim bits as kit inverters
  Five kit inverters holding static trim levels took a third of a lock test's CPU. Fix: ideal levels
  (the parked divider moved 0.005 %). Run: standalone trim decks at tt.

Converter stages behind the input pairs in the lock tests
  The converters' keepers, second inverters and drivers took about a third of a lock test's CPU time,
  though the divider sees only the input pairs and, through their drains, the first inverters. Fix:
  the lock tests load the divider with those stages alone (``trim.converter_load``), with each later
  gate as 0.09 fF a fin. On mismatch seed 5 at tt the codes on both sides of both window ends gave the
  same counts as the whole converters and a mean output edge phase within 0.0007 input periods, and
  the ilfd bench at tt gave the same edges, window and code in 8.1 rather than 11.6 CPU-minutes.
  Runs: standalone lock tests of seed 5's deck on commit 6b0915b; the ilfd bench at tt on commit
  d423e13 against the sign-off run of c5032b1.

Last window edge just past the input
  At ff with the converters' input stages code 9 made all 85 output edges, the last just after the
  input's last edge, so the run was judged short by zero edges and the rerun's length raised. Fix: such
  a run is one edge short. Run: the sign-off run of commit d423e13.

Contribution table through the mismatch bench
  The table runs as a mode of the mismatch bench, which then prints none of the mismatch rows, so
  ``signoff sim`` exits 1 on every such run. Fix: the make targets read the table's own status file,
  which a run that stopped early never writes. Run: ``make contributions-short`` on commit 5744247.

Lock tests at 4 ps
  At 4 ps every trim decision matched 2 ps on the window-end codes at tt and ss, but the upper edge
  read 10 to 20 MHz low (6.531 GHz locks at 2 ps and counts +6 at 4 ps). Fix: trim at 4 ps, held
  edges finished at 2 ps. Run: the ilfd bench at tt on commit 4e6f8e6; the comparison table is in the
  datasheet.

Late lock edge on a chirp
  A phase change over 4 cycles put the edge about 2 % late on a synthetic chirp, and after the
  buffer grew the upper edge ran past the chirp. Fix: a slip is half an input cycle traced back to the
  last cycle within 0.05, and the chirp restarts from its last frequency. Run: ``tests/test_trim.py``
  and the ilfd bench at tt.

Chirp and held edges disagree
  A 100 MHz/ns chirp held lock to 6.917 GHz where held tests lock only to 6.760 GHz. Fix: the chirp
  only seeds a bisection on held frequencies. Run: the ilfd bench at tt on the core of commit 62390d1.

A slipping count read as a side of the window
  The binary search took a slipping code's count sign for its side of the window, so at ff it landed
  among codes locking in other ratios, and on 4 of 30 mismatch seeds it found no window or placed a
  code that divided by another ratio (design-review DR-20). Fix: the anchored search, with one rule in
  the logic and the benches. Run: the loop bench at ff and the 30-seed run on commit b3adced.

A pattern passing the count
  A code whose output periods average exactly a quarter of the input (642, 493, 729, 557, 704 ps at
  tt) counts 0 or -1 depending on where its window starts (design-review DR-24). Fix: a code whose
  output edges wander more than a quarter input period from their mean is not locked. Run: the phases
  bench's trim at tt on commit 37f5e4e.

Patterns at every corner
  With the edge-phase test the benches reject codes that count zero: at tt code 15 at 6.4 GHz
  (0.514 input periods) and code 14 at 6.05 GHz (0.561, inside the binary search's old window 6 to
  14), and at ff and 105 C held tests at 4.875 and 4.949 GHz near the drift lower edge (0.47 and 0.45,
  periods of 3.89, 3.37 and 4.73 input periods). Clean locked tests near the tt lower edge wander 0.16
  to 0.19. Run: the ilfd and phases benches at tt, ss and ff on commit 2b6bcb6.

Parked code too slow for its run
  A parked code far below the target made 7 output edges in its run, which stopped the ilfd bench at
  ff (23.8 CPU-minutes lost). Fix: such a code runs again at its own rate. Run: the ilfd bench at ff
  on commit 03163df.

Short held tests near the edges at ff
  Near an edge the divider pulls in slowly, so 9 of the 52 tests of the ilfd bench at ff ended short
  (one 34 of 85 edges short) and ran again. Fix: a short test runs again longer by the share it
  missed. Held edge tests that ran 16 cycles past their window, against 6, still ended short 8 times
  in 51 tests and raised the bench's cost at ff from 23.2 to 30.8 CPU-minutes, so they were dropped.
  Runs: the ilfd bench at ff on commits 2b6bcb6 and d0e853c.

4 ps against 2 ps at ff
  At ff the 4 ps tests read the upper edge about 35 MHz high, not low (7.051 GHz locks at 4 ps, 7.026
  GHz counts +45 at 2 ps), so the 25 MHz widening missed and four more 2 ps tests recovered it, and
  the chirp's lower slip (4.154 GHz against an edge near 4.49 GHz) cost about six more 4 ps tests.
  Open: the ilfd bench costs more than its price at ff. Run: the ilfd bench at ff on commit 2b6bcb6.

Lock tests at 5 ps
  To save CPU the trim's lock tests were tried at 5 ps on the codes next to each window end at both
  trim frequencies and every corner. At ff and 6.4 GHz code 4 locked at 4 ps and counted +86 at 5 ps,
  and the 5 ps runs at ff fell back to smaller steps and cost more. Not taken. Run: trim decks of the
  phases bench's corners run by a standalone script on commit 2b6bcb6.

Lock tests halted and resumed in ngspice's pipe mode
  To end a failing lock test early, ngspice was first driven through its pipe, halted after a count
  of time points and resumed. The halt breaks into the next point's Newton iteration (the log reads
  "Too many iterations without convergence"), so every later value moved by up to 2 uV against one
  uninterrupted run, and a halt by time (stop when) also moved the later time steps. A deck error made
  ngspice ask whether to run anyway and take the next commands as its answers. Fix: the run is never
  interrupted. ngspice writes its raw file as it goes, the bench reads the new points every 0.2 s and
  kills the run once it is judged, and the points read match the batch run's wrdata digit for digit,
  but for the last one at the old stop time. Run: seed 2's lock test at code 12 of the mismatch bench's
  run on commit 833dabb, standalone.

Upper scan one code further out (not taken)
  With failing lock tests now cheap, starting each seed's upper scan one code above its followed guess
  was priced on the 30 windows of the mismatch run on commit 833dabb: 105.5 lock tests' worth against
  110.9, about one CPU-minute, a gain measured on the same seeds it was fitted to. Not taken. Run: the
  seeds table of the mismatch bench on commit 833dabb.

Real-ring run stopped at its start
  The real-ring run marked its code's lock test at 6.05 GHz with a count of 0, which the edge search
  read as unlocked once lock tests kept a verdict rather than a count, so it stopped with "code 6
  does not lock" before any ring test. Fix: the edge search reuses the trim's own lock test of the
  code. Run: ``make ilfd-real-ring`` on commit ef282cd.

Trim bits of the conducting cells through the enable inverter
  To save CPU, lock tests were tried on the conducting cells: the bias cell's reference and DAC
  branches and the DAC's branches that conduct at the code under test (``trim.conducting_cells``). The
  set bits first hung on inj_en, the output of the enable inverter, where the whole cells take ideal
  levels. The top code of every window then failed to lock (code 11 at 6.05 GHz, code 12 at 6.4 GHz and
  code 10 of seed 27), 7 of 50 decisions in all. Fix: the set bits are one ideal level, as on the whole
  cells, and the windows agreed. Runs: the lock_cells bench at tt on commits 9b02ae4 and 1db80c6.

Conducting cells at a lock edge and at ff (not taken)
  With the bits fixed, the conducting cells agreed with the whole cells on all 28 trim decisions at tt,
  but one of 21 held edge tests (4.4332 GHz at 4 ps, 6 MHz above the lower edge of 4.4267 GHz) locked
  on the conducting cells alone. At ff the top code of both windows turned: code 8 at 6.05 GHz counted
  83 on the whole cells and locked on the conducting ones, and code 9 at 6.4 GHz locked on the whole
  cells and counted 104 on the conducting ones. The operating points agree (vb within 1 uV at codes 10
  to 12 at tt), so it is the dropped devices' capacitance on vb and ibias that moves these marginal
  tests. The conducting cells saved a quarter of a lock test (7.93 against 10.55 CPU-seconds over the
  same 28 tests at tt). Not taken: every bench keeps the whole cells, and only the lock_cells bench
  runs the conducting ones. Runs: the lock_cells bench at tt on commit 1db80c6 and at ff on commit
  083c549.

Trim at a 350 MHz reference placed too low
  The bench trimmed at 6.05 GHz alone. Trimmed at 5.6 GHz, where the ring runs with a 350 MHz
  reference, the windows sat lower (4 to 8, 5 to 11 and 2 to 6 at tt, ss and ff), and 4/16 of them
  placed codes 5, 7 and 3, which held lock only up to 6.843, 6.703 and 6.633 GHz, so ilfd_high missed
  at ss and ff. At ss the codes that hold 5.3 to 6.8 GHz are 8 and 9 alone, which the windows at 5.6
  and 6.4 GHz reach from 7/16 to 11/16 and from 2/16 to 5/16 of their widths, so no one fraction
  serves both ends. Fix: the host writes PLACE_SIXTEENTHS = 8 below 375 MHz and the reset value 4
  stays above, and the bench trims at both ends. Run: the ilfd bench at every corner on the files of
  commits cd04827 (miss) and eb37368 (met).

Chirp after a late start
  At ff the divider at code 4 and 5.6 GHz first toggled at 7.3 ns and locked from 15 ns, so the
  downward chirp, which holds the input for 24 output cycles from the start, had 5 output edges
  before it began and 17 in all, and its reading stopped the bench. Fix: a chirp with no more than its
  20 settle cycles before it runs once more with twice the hold. Run: the ilfd bench at ff while
  commit eb37368 was made, before and after the rerun.

Divider against the mismatch bench (ilfd, trimdac, injbuf, mismatch)
--------------------------------------------------------------------

Offsets after an inline comment
  The first screening seed gave 0.01 degrees, because ``delvtrand`` went after a ``$`` comment. Fix:
  the offset goes ahead of any comment, with a unit test. Run: a standalone screening seed.

Trim deck without the converters
  Without the converters' input pairs the parked divider ran at 1.6 to 14.7 GHz against 2.0 to
  3.1 GHz, and the window ran into code 0. Fix: the converters stay in every trim deck, only the
  spine loads behind them go. Run: standalone trim decks at tt.

First cut misses 3 degrees (first design)
  4-fin pairs and 3-fin loads: one load at +1 sigma moved a phase 3.91 degrees at code 11, about 17
  degrees for the worst of 30 seeds by superposition (an estimate). Candidates with four to eight
  times the fins either left the coarse code at the range's bottom, stuck the outputs at vdd or fell
  behind at 6.4 GHz. Run: standalone single-device runs at tt.

Core of commit 62390d1 misses 3 degrees (second design)
  Four times the fins, 10 fF a node, a 2 uA step: 7.32 degrees worst and 48.12 to 51.61 % over 28 of
  30 seeds, 9 above 3 degrees. A load's error per sigma rose from 0.53 degrees at code 6 (6.4 GHz on
  the code's upper lock edge) to 4.50 at code 10 (lower edge). Converters alone gave 0.89 degrees and
  49.60 to 50.17 %, so the miss is the core's. Run: the mismatch bench on commit f28cddc (163
  CPU-minutes) and ``make mismatch-converters``.

Bypassed core misses 3 degrees (third design)
  The 500 fF bypass and 1 uA step gave 6.41 degrees worst and 47.04 to 52.60 % over 26 of 30 seeds,
  17 above 3 degrees, with seeds' windows spreading mostly at their upper ends (the DAC's step from
  15 to 16 can go backward, design-review DR-25). Seeds 3, 6, 28 found no window and 17 placed a code
  in another ratio (the sign-based search above). Run: the mismatch bench on commit b3adced (85.7
  CPU-minutes).

Late pull-in in a seed's phases run
  Seed 17's placed code 9 locked at once in its trim deck, but in the phases deck it ran 1.4 to
  1.6 ns periods until 7.4 ns, so the 4 ns settle read clk0 at 1.057 GHz and the seed gave no
  figures. Fix: a seed that fails its lock or settling check runs its phases again with 10 ns to
  settle (2.55 degrees). Run: the mismatch bench at tt on the merge of commit 668d4fd with the
  anchored trim.

Phases bench at 2 ps
  To save CPU the phases bench's run was moved to a 2 ps step, as the mismatch seeds' runs were (0.011
  to 0.024 degrees more on seeds 1, 12 and 28). At ff its run then did not settle within 5 ns (the two
  halves of the window 122 degrees apart), so the bench gave no figures. Fix: the phases bench stays
  at 1 ps. Run: the sign-off run of commit 8956b28.

Bypass capacitor uncharged in the phases deck
  With ``uic`` the 500 fF bypass started at 0 V and took about 12 ns to charge, so no seed's phases
  run gave a clk0 edge. Fix: vb starts at the DAC's own operating point (``trim.dac_start``), in the
  phases, loop and mismatch decks. Run: the mismatch bench on commit 37f5e4e, stopped after 88
  CPU-minutes.

Core against the contribution table (baseline)
  With each device of the bypassed core at +1 sigma alone at the placed code 9 (tt, 6.4 GHz), the
  core's root sum of squares is 2.885 degrees and 1.10 % of duty, against 1.0 and 0.6. The four
  cross-coupled loads give 2.63 degrees and 1.00 % (about 1.69 degrees each), the four pairs 1.19
  and 0.46, the tail and the buffer almost nothing. A load's move rises from 1.18 degrees at code 7
  to 1.95 at code 11. Open. Run: ``make contributions-short`` on commit da3353b.

Core eight times larger with 40 nm pairs and loads (candidate, not taken)
  Screened on the table's two largest terms at tt and chirped edges at ss: the placed code moved
  the error 1.5 times (1.92 to 3.31 degrees over codes 7 to 11), G'm/Gm and degeneration hardly at
  all, and 40 nm pairs and loads with fins and current scaled together about as one over the square
  root of the scale. Fixed output capacitance against the core's own device capacitance widened the
  ss range (7 fF a 26-fin pair gave 2.30 GHz where 10 fF gave 1.91). The candidate (208-fin pairs,
  160-fin loads at 40 nm, 56 fF a node, 384-fin tail, the buffer's later stages three times larger)
  gave a core root sum of squares of 1.095 degrees and 0.415 %, 2.14 degrees worst of four seeds,
  an ss range of 4.707 to 7.103 GHz with 0.59 and 0.30 GHz to spare, and codes beyond the window that
  slip visibly at tt and ss. It was not taken: at ff its latch holds at the low codes, so parked code
  5 and the phases deck at code 5 never oscillate and switched runs hang 15 to 35 ns before they lock;
  and its parked-to-switched ratio (1.06 at tt, 1.50 at ss) against TRIM_TARGET 1.65 puts the coarse
  code 2 to 8 codes above the window, which doubled the ilfd bench's cost at tt (14.3 CPU-minutes).
  Open: fewer load fins or a higher floor at ff, and TRIM_TARGET with the logic. Runs: the ilfd bench
  at tt, ss and ff, the phases bench at tt, ss and ff, ``make contributions-short`` and the mismatch
  bench's four debug seeds on commit 1c801ae.

Core with 104-fin loads misses 3 degrees by 0.16 (the design taken)
  The candidate above with its loads cut from 160 to 104 fins (G'm/Gm 0.6 at code 10): the parked
  divider runs from code 3 at ff, the ilfd rows are met at every corner (4.743 to 7.193 GHz at ss,
  0.557 and 0.393 GHz to spare) and the parked-to-switched ratio stays between 1.16 (ff) and 1.59
  (ss), so TRIM_TARGET stays at 1.65. The core's root sum of squares is 1.078 degrees and 0.404 % at
  the placed code 7 against 1.0 and 0.6, nearly all from the four loads (about 0.8 degrees each).
  Over 30 seeds it gave 3.158 degrees worst (seed 27, the only one above 3) and 48.63 to 51.11 %, so
  the duty rows are met and quad_error misses. Open. Runs: the ilfd and phases benches at tt, ss and
  ff, ``make contributions-short`` and ``make mismatch`` on commit e0aee84, and the sign-off run of
  commit eeca52a.

More output capacitance on the 104-fin core (candidates, not taken)
  72 fF a node lowered the core's root sum of squares from 1.078 to 1.031 degrees but left 0.092 GHz
  of spare at the ss high edge, where half a code's move plus 20 MHz needs 0.188. 88 fF gave 0.952
  degrees, but at ss the window at 6.4 GHz ran up to code 31 and at ff the phases deck's placed code
  did not hold lock (clk0 at 1.357 GHz). Runs: ``make contributions-short`` and the ilfd bench at ss
  on working copies of commit e0aee84 with Cout changed, and the phases bench at tt, ss and ff on the
  88 fF copy.

Operating point of one lock test
  Seed 22's lock test at code 13 failed its first operating point (gmin and source stepping both
  failed) at every step of the ladder, so the seed gave no figures. The same deck solved without the
  plain Newton run and with KLU. Fix: a lock test whose operating point fails is run again with those
  two options before its step is cut. Run: ``make mismatch`` on commit e0aee84.

Binary DAC backward at its carries
  The step from code 15 to 16 has a sigma of about 2.1 uA against a 1 uA step (design-review DR-25).
  Fix: the three low bits switch binary sources of 1, 2 and 4 steps, and the two high bits three
  equal 8-step units, one more at each carry, with weak-inversion rvt sources at 128 fins a step and
  a 4 uA step into a 16-fin replica. The bench's offsets scale with one over the square root of the
  fins, so weak inversion with many fins narrows a step's spread for the least current. Run:
  ``make dac-steps`` on commit 0cc9d60, smallest step +1.65 uA over 30 seeds at ff.

Weak-inversion sources above their current
  The sources see 0.3 to 0.46 V where the reference diode sits at 0.17 to 0.23 V, so they gave 7 to
  12 % too much. Fix: a 335-fin reference and a 250-fin floor, within 1.3 % of the binary DAC's tail
  current at every code and corner. Run: ``make dac-steps`` on commit 0cc9d60.

Slow start after the supply step
  The new sources' gates put about 160 fF on ibias, which a ``uic`` supply step lifts to near vdd
  and 10 uA brought back only in 3 ns, so at ff the phases deck's first divider edge came at 5.2 ns
  and its run failed the lock check. Fix: a 5-fin pull-down on ibias for about 0.3 ns after the step
  (first edge at 2.4 ns). A boosted reference through a mirror chain started as fast but left the
  tail current 2.2 % off at ff. Runs: the phases bench at ff on commits 5a49a10 and 0cc9d60.

DAC operating points that converge falsely
  ngspice now and then ends the operating point of the deck of 32 DACs with one diode node stuck and
  reports convergence (one code 49 % off at ff with the binary DAC too). Fix: each such deck is
  solved again without the first Newton run and by KLU where the two differ, and two must agree
  (``spice.solve``, in ``make dac-steps`` and the mismatch bench). Run: ``make dac-steps`` on
  commit 1b10ca4, where 2 of 186 decks needed the third solve.

Quadrature buffers (qbuf)
-------------------------

Converter offset
  The first cut (diode and cross-coupled loads, 32-fin pair) had 1.7 ps of edge skew sigma at 5 mV/ps.
  Fix: resistor loads, a 48-fin pair and doubled first inverters (0.52 ps at 9 mV/ps). Run: a
  standalone 20-seed mismatch run.

Duty at ss
  Duty was 49.4 % at ss because the first inverter switched below the inputs' crossing. Fix: its PMOS
  twice its NMOS and a 17-fin driver PMOS (49.9 to 50.1 % on ideal inputs). Run: the phases bench at ss.

Input stage below its sized current
  The pair was sized for 120 uA a side at the inputs' crossing, from 0.21 V across Rt. The divider's
  outputs cross at 0.37 V, which leaves 0.155 V across Rt, so 86 uA a side (1.8 uA a fin), and a and b
  cross at 0.45 V, above the first inverters' 0.36 V trip point. Skew and duty still meet their rows
  on the mismatch bench, so the stage stays and its size comments now give these figures. Run: a
  standalone phases run at tt, code 7 (window 5 to 12 at 6.4 GHz), commit 2acf7be.

Sizing tables, model and runner
-------------------------------

Ring start and chain operating point in the delay deck
  One held ring node, and at 0.5 V an all-zero first guess, gave singular-matrix warnings. Fix: all
  three ring nodes held at 0, vdd, 0, and chain nodes given a nodeset. Run: ``make sizing``.

Phase-node current below abstol
  A unit capacitance of 1e-21 F put the model's phase currents below abstol. Fix: 1 pF a cycle. Run:
  ``make model-loop`` (model).

Linear check off by 4 ps
  The averaged linear check had no detector delay. Fix: a half-period delay, within 0.3 ps of the
  event-driven loop. Run: ``tests/test_model.py`` (model).

Recovered warnings taken as failures
  The runner failed every run whose log held "singular matrix", which ngspice recovers from. Fix: it
  fails on errors, aborted analyses, iteration limits, failed measures and missing outputs. Run: the
  vco bench at ss.

Kit inverters without an operating point in the tap deck
  The ring taps alone (kit INVx1 cells with their parasitic netlists) ended gmin stepping with node
  voltages near 1e17 V, and the transient then ran for minutes. Fix: the run starts with uic from
  the logic levels that inj low gives, as the loop bench does. Run: ``python3 sizing/tap_delay.py``
  at tt.

Control logic and its bench (elvquad_ctrl, logic)
-------------------------------------------------

These were seen in the logic bench (RTL through d_cosim around ``model/plant.py``, model).

Detector flops with 1 ns of delay
  XSPICE's d_dff adds its 1 ns default rise and fall delays to clk_delay, so up and dn overlapped by
  1 ns and the loop never pulled in from 4.8 % off. Fix: both set to 1 ps in the plant. Run: the
  case with the ring 30 % slow.

Acquire passing a slipping divider
  With the parked divider 10 % off TRIM_TARGET the coarse code sat one below the window and slipped
  one count a window, which a tolerance of one let through. Fix: two clean windows in a row, watched
  through the settle wait. Run: the case trim_target_10.

Pump kick at the end of the fine trim
  Re-enabled at full rate after the fine trim the pump raised vctrl 21 mV and the divider slipped 33
  ring cycles. Fix: one cycle in eight for the first 256 cycles (6 mV, no slip). Run: the case
  equal_slopes.

Slip test bound to the wrong module
  d_cosim bound the first top module in the image, so the slip test never ran. Fix: each image is
  compiled with its top named (``iverilog -s``). Run: the slip-test cases.

ngspice threads
  Without ``num_threads=1`` a 9 us case took 61 s of CPU against 17 s. Fix: the project's start-up
  file in every run folder (``spice.environment``). Run: the case cold_400.

Register test without a reset edge, and RECAL read too late
  A reset held from time zero gave Icarus no falling edge, so the fb and pre domains stayed unknown,
  and RECAL, a one-cycle pulse, was read two cycles after its write. Fix: rst_n starts unknown and
  falls at 10 ps, and every write is read on the edge that ends it. Run: the register test in Icarus.

Second anchor on the code that slipped
  Run again after a slip in acquire, the anchor search found the same code, because an anchor near
  its lower lock edge locks at the held vctrl and slips again under the pump's first pulses (vctrl
  dipped 14 mV, about 0.35 GHz). Running the pump one cycle in eight during acquire did not help.
  Fix: the second search takes the code that slipped as failed. Run: the cases anchor_high and
  acquire_slip_once on commit 38e7e60, which lock on anchor 18 since commit 8716f97.

End band refused that the loop could reach
  Beyond the fastest or slowest band the logic always set CAUSE_BAND, while the fits took that band.
  At ff and 350 MHz band 7 counts 140 of 128 and locks 13 mV below VDD/2. Fix: an end band is taken
  when its count lies within that end's reach (the REACH register), with vctrl preset at the window's
  edge on the target's side, and the fits and the model, noise and startup benches choose by the same
  rule (``elvquad/band.py``). Run: the startup bench at ff on commit eeca52a (model), and the logic
  bench's cases end_slow_within and end_fast_within on commit 2c1cdf6.

Edge preset beyond the target
  The edge preset moves the ring by what 25 mV moves it at that condition, whatever the band's
  distance from the target, so the ring can end as far beyond the target on the other side. At ff at
  0 C band 7 moves 1.03 GHz (41.7 GHz/V) against the 0.81 GHz of its reach, so the anchor search ran
  at 5.11 GHz for 5.6 GHz. The cold starts locked (8.50 us at 350 MHz), but after the first-cut
  divider's temperature move no code locked at 5.11 GHz and move_0_105 ended with cause 3. In the
  logic bench band 7 two counts beyond the target locks at 9.06 us, against 8.50 us twelve counts
  beyond. With the redesigned ring band 7 at ff at 105 C presets to 5.30 GHz, 0.30 GHz below 5.6 GHz,
  and at ss band 0 one count below 6.4 GHz presets to 7.11 GHz, and both cold starts lock (8.48 and
  8.65 us). Run: the startup bench at ff on commit fb5409f and at ff at 105 C and ss on commit 22f97ac
  (model), and the logic bench's case end_slow_near on commit 2c1cdf6. Between the ends of the
  reference range it was worse: at ss at 0 C and 375 MHz band 0 (5.96 GHz for 6.0 GHz) took the
  whole edge and searched its anchor near 6.99 GHz (startup run of commit 4852b3a, model). Fix: the
  logic keeps VDD/2 within a quarter of the reach, moves half the edge (preset_half, a second pair
  of filter legs) up to three quarters and the whole edge beyond. Run: make startup-sweep on commit
  d65f310 (model), 15 cold starts at five references, all locked within 8.944 us, and again on
  commit af78306 (model), all within 8.941 us. Still open: the
  thresholds come from the least pull, so at ss at 0 C and 400 MHz band 0, read one count short with
  vctrl still settling, took the whole edge and searched near 6.93 GHz (pending row
  edge-preset-overshoot).

Window end on a code whose edge meets the target (open)
  At ss at 0 C and 375 MHz the fitted divider puts code 6's upper lock edge at 6.000 GHz, exactly the
  target, and the ring held at 6.0007 GHz during the fine trim. The logic's lock test passed code 6
  and found the window 6 to 16, where the model's is 7 to 16, so the cold start (locked at 8.571 us)
  misses the bench's window check. The earlier run of commit 4852b3a missed the same case the other
  way (7 to 16 against 6 to 16). Run: make startup-sweep on commit d65f310 (model), and again on
  commit af78306 (model), held ring at 6.0004 GHz, the same window. Open: a window
  check that allows a code whose edge lies within the lock test's resolution of the held ring
  (pending row startup-sweep-375).

HOLD left the pump running
  With AUTO_RECAL clear a loss of lock cleared pre_en only. With the divider 25 % fast after lock the
  pump stayed on, fb ran free and vctrl fell from 0.346 V to 0.117 V within 3.4 us, heading for the
  rail. Fix: entering HOLD presets vctrl to VDD/2 and disables the pump, as a failure does, and keeps
  band, trim and inj_en. Run: the case hold_drift on the RTL of commit 44224d0, which passes from
  commit 61f65c2.

Window counts wrapping at long count windows
  At COUNT_WINDOW 620 with TRIM_TARGET 1023 the parked trial at code 16 counted about 1220 fb edges,
  which read as about 200 in 10 bits, so the coarse search took it as slow and ended at code 31. The
  anchor search then walked down to code 19 for 2.2 us and slipped once in acquire. TRIM_TARGET could
  not be written above 1023, so longer windows had no matching target. Fix: each cycle's step of the
  10-bit counts is summed into a 13-bit count that saturates, and TRIM_TARGET has 12 bits. Run: the
  case count_window_620 on the RTL of commit 44224d0 (coarse code 31), and count_window_620 and
  count_window_max (COUNT_WINDOW 1023, TRIM_TARGET 1686) from commit 61f65c2.

One ring tap calling a clean code wandering
  A clean code's lock phase moves by up to a quarter ring cycle either way across its lock range, so
  fb's edge can sit on a transition of the tap, where jitter toggles the sample. With the transition
  on code 15 and 0.01 ring cycles (1.6 ps) of jitter, the fine trim stopped there and found 10 to 14
  instead of 10 to 19, placing code 11 for 12. Fix: a second tap about a quarter ring period later,
  with its own synchroniser, and a code wanders only when both samples move. Run: the cases
  tap_edge_jitter and tap90_edge_jitter on the RTL of commit 44224d0 (windows 10 to 14 and 11 to 19),
  which pass from commit 61f65c2 with pattern_next and pattern_coarse still rejecting their patterns.

Lock flag held high without a reference
  Every register of the sequencer ran on ref_clk, so a reference that stopped while locked ended no
  window and left lock at 1 while the detector's dn held the pump on and vctrl ran down. Fix: a
  watchdog on fb counts fb cycles in which ref's Gray edge count holds still and, after six, pulls
  lock and cp_en low and lost high without a ref edge. The sequencer restarts or parks meanwhile.
  Run: the logic cases ref_stop_recal and ref_stop_hold on commit 8d73a59 (model and RTL), which
  pass with the same figures in the whole logic bench on commit af78306.

Second anchor slipping on the phase transient (open)
  In the case acquire_slip_once the second anchor, code 18, sits 0.19 GHz above its lower lock edge.
  The loop closes on it with an arbitrary phase between fb and ref, and the phase transient can swing
  the ring by more than that, so acquire fails on the second slip. A change of the parked ratio by
  0.03 %, which moves only the divider's phase history, flips the verdict: of six ratios from 1.170
  to 1.172, three fail on commit 5a19848 and one on commit 44224d0, where the case itself passed by
  that chance. The second tap's source changed the simulator's steps, and the case now fails on the
  RTL of either commit. It is a listed miss of the logic bench. Open: an acquire that closes the loop
  without the phase transient, or a second anchor search that keeps away from the lock edges. Run:
  the case and its six ratios on commits 44224d0 and 5a19848 (model).

Band-search fault past the bench's time-out
  Each logic fault reran the whole logic bench, and with the band search reversed every case ran to
  its full stop time, 10.81 CPU-minutes in the sign-off run of commit 3e21ef6. In a fresh clone of
  commit 4852b3a it had not finished after the bench's 10 minutes, and CI failed. Fix: each logic fault
  runs only the cases its patch must fail, a loop case ends once the sequencer is in FAIL for good, and
  the bench's time-out is 30 minutes. Run: both faults' commands run alone on commit bdb3740, on a clean
  and a planted copy (model and RTL).

Watchdog firing at a cold start with the reference running
  At ff at 105 °C the parked divider's reset code 16 runs fb at 1.2 GHz, three times a 400 MHz
  reference. fb's domain left reset after two fb edges, but ref's Gray count first moved only after two
  ref edges and a falling one, so the watchdog counted six idle fb cycles first, set ref_missing and
  LOST, and restarted the sequencer. The flag rose at 6.366 us with LOST still set. Fix: the idle count
  starts once the count has moved after reset. Run: the logic case cold_ff_hot on commits e0f3935
  (miss) and 2a28b0e (pass, flag at 6.351 us), model and RTL.

Control logic flow (elvquad_ctrl, flow)
---------------------------------------

These were seen in the flow bench (the stock OpenROAD flow for asap7, one thread).

Dense first floorplan
  At 50 % core utilization and a placement density of 0.65, the first iteration of detailed routing
  took 10.6 CPU-minutes and left 1257 violations, so we stopped the run. Fix: 40 % and 0.5, which
  left 1043 after the first iteration and none at the end (``flow/config.mk``). Runs: the flow run
  alone on the RTL of commit a5b8ee1, and the flow bench on the files of commit 58fb3cd.

Sparser floorplan no cheaper
  To cut the flow's cost, 25 % utilisation and a placement density of 0.35 were tried. The first
  iteration of detailed routing still took 9.6 CPU-minutes and left 1092 violations, against 9.3 and
  1043 at 40 % and 0.5, so the run was stopped and 40 % and 0.5 stay. Run: the flow bench's script
  run alone on the files of commit a7ac4d8 with those two settings changed.

Timing step without its reports
  The bench's timing script called the flow's utility procedures without loading them, and then redirected
  report_units, which takes no redirection (STA-0564), so no report was written. Fix: the script
  sources the flow's util.tcl and wraps each report in sta::redirect_file_begin and
  redirect_file_end. Run: the flow bench's short mode (``--placed-setup``) before commit 58fb3cd.

Model and noise benches (elvquad/fits.py, model, noise)
-------------------------------------------------------

Peaking of the design review's loop
  The sampled loop that gives the design review's bandwidths for the first-cut values (9.36 MHz, and
  5.59 MHz with R and C at 0.85 and Kvco at 0.7) gives 0.77 and 1.44 dB of peaking, not its 1.1 and
  2.0 dB, and no variant we tried gave both. Open: ``tests/test_closed_loop.py`` keeps the case as an
  expected failure. Run: the unit tests on commit cb0c66d (model).

Pump's noise fitted beyond its roll-off
  At ss the bench stopped with white and flicker missing the pump's spectrum by 77 %, because the
  pump's on-state noise falls by about 30 % from 100 MHz to 1 GHz and the fit ran to 1 GHz. Fix: the
  pump is fitted up to 100 MHz. Run: the noise bench at ss on commit 6e0ab70.

Ring's bias points while the regulator settles
  The regulator settles for about 10 ns after the ring starts, and the cycle before the first kick ran
  1.3 % fast at ss (5.67 against 5.60 GHz). Fix: the bias points, the ring's frequency and the
  regulator's load are taken from the run's settled end. Run: the noise bench at ss on commits
  dbfa8b4 and 4d9fb41.

Cold start at ff and 350 MHz
  The slowest band (band 7) makes 6.14 GHz at the preset, above the 5.6 GHz target, so the logic sets
  its calibration failure (no band brackets the target), although band 7 would lock about 13 mV below
  VDD/2. Fix: the end-band rule (commit 2c1cdf6, see the control logic's notes), with which the cold
  start at 350 MHz locks at 8.496 us. Run: the startup bench at ff on commit 03b5fef (model), and on
  commit fb5409f.

Divider moved from 0 to 105 C while locked, at ss
  With the first-cut edges moved by 15.1 % only code 9 locks at 5.6 GHz, and the anchor slips twice
  in acquire. At tt it relocked. Open: the divider and its temperature move fitted at each corner.
  Run: the startup bench at ss on commit 03b5fef (model). With the redesigned ring it misses at tt
  too, where the anchor on code 9 slips in acquire and the second search finds no code (cause 3), and
  at ff, ff at 105 C and ss, while at ss at 0 C it relocks. Run: the startup bench on commit 22f97ac
  (model). With the 23.2 uA pump it relocks at tt and ss at 0 C and still misses at ss, ff and ff at
  105 C. Run: the sign-off run of commit 14037cd (model). Fix: the divider is fitted at each condition
  and the move runs to the other end of 0 to 105 C. The placed code then still locks there at tt, ss,
  ff and both crossings, so the loop keeps its lock. Run: the startup bench on commit 80c84f8 (model
  fitted to the schematic).

Plant's band guess without the regulator's gain
  The plant predicted the band and the window from vctrl as if the regulator's gain were one, so with
  fitted gains below one it expected another band than the logic chose. Fix: both use the ring's
  frequency at the preset (commit b2b6943). Run: the startup bench on the fitted loop (model).

Two bands within one prescaler count
  At ss bands 0 and 1 sit 620 and 622 MHz from the target, which the logic's count cannot tell apart,
  so the bench's exact band check failed a good cold start. Fix: the bench accepts either band when
  their counts agree (commit ee26ff5). Run: the startup bench at ss on the fitted loop (model).

Cold start tries a band the fit did not measure
  From 0 V, vctrl is still about 5 mV low at the first band compares, so at tt and 400 MHz band 2 read
  slow and the logic tried band 1, which the ring fit's search at VDD/2 never measured. The bench
  counted it as a miss. Fix: a band that a cold start tries is measured at VDD/2 and its case is run
  again on the new table. Run: the startup bench at tt on commit 80c84f8 (model).

Logic bench's band at 350 MHz from a cold start
  With the plant starting at 0 V, the logic bench's cold_350 and trim_target_10 cases end on band 5
  where the plant's rule gives band 6. The default bands 5 and 6 lie 150 and 100 MHz from 5.6 GHz, about
  one prescaler count apart (43.75 MHz a count at 350 MHz). vctrl is 1.3 mV low on average over band
  6's compare and 0.6 mV over band 5's, so band 6 counted no nearer the window than band 5, and the
  logic kept the faster band. Both cases were listed misses of the logic bench, whose band check
  keeps the plant's nearer band. Waiting for the filter to settle costs about 0.8 us, which the ff
  cold start at 350 MHz (9.71 us) cannot spare. Run: the logic bench on commit e4fb3d2 and on the
  merge of the logic's repairs (model and RTL). Fix: the plant's preset was 1.5 kOhm where the
  filter's divider is 1 kOhm (Plant's preset through 1.5 kOhm, below). Through 1 kOhm vctrl is 0.30 mV low over
  band 6's compare, both cases take band 6, and they are no longer listed. Run: the logic bench on
  commit b878408, and the two cases again on a copy with the plant's preset at 1.5 kOhm, which took
  band 5 with vctrl 1.29 mV low (model and RTL).

Slip spikes under the taps' jitter
  With the taps' jitter source the linearized slip carries a spike of up to a ring cycle every fifth
  sample, at the source's breakpoints, which ngspice writes twice. tap_edge_jitter read a slip of +0.8
  ring cycles from two single samples while its divider held. Fix: the slip is judged on its median
  over 20 ns before the pump's last re-enable and before the run's end. Run: the logic bench on the
  merge of the logic's repairs (model and RTL).

Divider fit's cost
  The first fit stepped through every code of the 6.4 GHz window and found the whole window again at
  the other temperature, 3.62 CPU-minutes of lock tests at tt. Fix: the 6.4 GHz window is searched two
  codes a step with the code between tested last, and at the other temperature only the placed code
  is tested unless it fails there, which gave 2.56 CPU-minutes. Run: the startup bench at tt before
  and on commit 80c84f8 (model fitted to the schematic).

Plant's preset through 1.5 kOhm
  The plant preset vctrl through a fixed 1.5 kOhm, while the filter's divider (Rtop, Rmid and Rbot in
  parallel) is 1 kOhm seen from vctrl, so the plant's preset was a third weaker than the circuit's
  and its time constant with Cz about 0.5 us instead of 0.4 us (design review DR-41). The value was
  not among the model's listed parameters either. Fix: ``fits.loop_filter`` reads the three
  resistors from the netlist at the corner's rscale (997, 1147 and 848 Ohm at tt, ss and ff), the
  startup bench hands the value to the plant, first_cut.toml lists it, and the plant's default is
  1 kOhm (commit 4390b58). The switch stacks are left out, which makes the model's preset about 6 % stiffer. Run:
  the startup bench at tt on commit b878408 (model), 7.764 and 6.994 us at 350 and 400 MHz against
  7.761 and 6.994 us in the sign-off run of commit 3e21ef6, at ff on commit 2615db2, 9.496 us at
  350 MHz against 9.499 us and 8.007 us at ff at 105 C against 8.001 us, and the logic bench on
  commit b878408, in which cold_350 and trim_target_10 now take band 6 (model and RTL).

Loop model's vreg started at vctrl
  The behavioural loop started vreg at vctrl, while the fitted regulator holds it at 1.16 to 1.19
  times vctrl, so the model's ring ran slow for the first cycles. At ss, where the regulator's pole
  is 537 MHz, fb fell behind the transistors by 42.0 % of the step at the second ref edge (17.9 % at
  tt, 8.2 % at ff), against the model_agreement row's 20 %. Fix: vreg starts at the regulator's
  output for the fitted gain (commit 3bb015b). Run: the loop bench's model step at tt, ss and ff on
  commit 6d91970, rerun from each run's own fits and transistor response by a script that starts
  vreg at vctrl (model).

Loop model's detector flops at 1 ns
  ``model/run_loop.py`` still left d_dff's rise and fall delays at their 1 ns default, which the plant
  had already set to 1 ps, so up and dn came 1 ns late, about 0.4 of a reference period. The model
  then undershot 2.5 to 3.9 ps more than with 1 ps and crossed zero 2 to 4 ns early, and its gap to
  the transistors was 4.90, 6.27 and 4.28 % at tt, ss and ff against 3.00, 4.03 and 5.04 %. At ff the
  late detector sat nearer the transistors' own larger undershoot, but the circuit has no such delay.
  Fix: 1 ps of rise and fall delay with clk_delay at 4 ps, so clock-to-output stays 5 ps (commit
  3bb015b). Run: the same script with the 1 ns default (model).

Doubled wire loads and range crossings (make wire-loads, make crossings)
------------------------------------------------------------------------

These runs stand in for layout and for the corners' untried crossings, so their failures are recorded
and left open, and no block was changed for them. The tables are in ``doc/wire_loads.rst`` and
``doc/crossings.rst``.

Phases bench at ff with doubled wire loads
  With cwire at 0.3 fF the phases bench's trim at 6.4 GHz placed code 5 (lock tests at codes 2 to
  10), but in the settled run at that code, which carries the whole converters, the clock spine and
  the four feedback dividers, clk0 ran at 1.5847 GHz against 1.6 GHz. The divider was not locked, so
  the bench stopped with "clk0 runs at 1.5847 GHz, not a quarter of 6.4 GHz" and printed no figure,
  and quad_nominal, duty_nominal_low and duty_nominal_high have no value at ff. Open (pending row
  wire-loads-phases-ff). Run: make wire-loads on commit 2e356f1 at ff (schematic).

Phases bench at ff with R and C at 1.15
  At the crossing of fast transistors with slow passives the trim placed code 7 (lock tests at codes
  4 to 14). The settled run locked, but its quadrature error was 0.366 deg in the first half of the
  counted window and 0.003 deg in the second, so the halves differed by more than the bench's 0.3
  deg and it stopped with "not settled after 5.0 ns" before printing a figure. The start-up transient
  outlasts the bench's 5 ns of settling at this crossing. Which node settles slower with the
  passives 15 % up was not traced. Open (pending row crossing-phases-ff-passives-high). Run: make
  crossings on commit 2e356f1 (schematic).
