Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and the fix that went in.
All were seen in ngspice on the schematic at tt unless the entry names another corner. Figures come
from the block's bench where it has one, and otherwise from standalone decks run while designing,
which are not kept in the repository.

Oscillator (vco)
----------------

Ring loaded only by its band
  An 8-fin ring loaded only by its band capacitors put band 7 on 5.6 GHz at ff and left a gap between
  bands 0 and 1 at ss. A fixed 26 fF per node with 12.7 fF band units balances fmax at slow and cold
  against fmin at ff.

MOS capacitors as the fixed load
  Drain and source tied gave a singular matrix at an internal drain node during the operating point.
  The fixed load is now an ideal capacitor, scaled by cscale.

Ring start
  Holding one ring node at the operating point gave a singular matrix at ss. All three nodes are now
  held apart at the start (``START_KICK`` in ``benches/vco.py``).

Regulator tail in the frequency
  vreg settles for about 6 ns after the ring starts, so a 20-cycle mean read about 1 % fast. The bench
  fits the periods to an exponential tail (``measure.settled_frequency``).

Ring current
  An 8-fin ring drew 24 uA, and by a formula estimate (not simulated) gave about 7 ps of jitter from 1
  to 100 MHz. The ring has 192 fins a device and draws 0.59 mA.

Regulator and bias (reg, bias)
------------------------------

Five-transistor amplifier into a large pass gate
  The 1200-fin pass gate sat 0.11 V below vdd at ss with 0.3 mA of load, which put the amplifier's
  PMOS load in triode (gain 4.5, 17 mV offset). A resistor-loaded rvt driver stage now sits between the
  amplifier and the pass gate.

Diode-mirror gate driver
  It needed 18 times its normal current to reach dropout. The driver load is now 500 Ohm.

Driver pulling the amplifier output low
  A driver strong enough for dropout pulled the amplifier output to 0.35 V, so the input device went
  into triode at the top of the window (+39 mV at ff). The driver is rvt with about 130 Ohm of source
  degeneration.

Compensation noise
  Resistor and driver noise above the zero reached 4.2 nV/rtHz at ss. Halving the gate resistor and
  setting the zero with 650 Ohm and 3 pF brought it to 3.77 nV/rtHz with phase margin kept at ff.

Enable switch starving the mirror
  A 2-fin switch in series cut the PMOS bias mirror by 20 % at ss. It is a 10-fin switch in triode.

Short tail
  An L = 20 nm tail lost current at 0.09 V drain voltage. Tail and diode are L = 40 nm.

Reverse conduction when disabled
  The amplifier-output pull-down made the input pair conduct backwards (30 uA). The driver's source is
  opened and the amplifier output and mirror are pulled to vdd.

Unloaded vreg rising to vdd
  Pass-device leakage lifted an unloaded vreg to vdd. A 40 uA bleed holds it.

False operating point
  A ``.nodeset`` on regulator nodes made ngspice converge at ss to a state with an internal node
  above vdd. Benches set no nodeset on the regulator.

Ring buffer, prescaler and feedback divider (injbuf, prescaler, fbdiv)
----------------------------------------------------------------------

Parked prescaler power
  With its clock held, the dynamic nodes settled at mid-rail and the disabled prescaler drew 17 uW.
  The clock is now held low and every stage output pulled low through the inverted enable (0.02 uW).

Buffer operating point
  With the gain stage matched to the self-biased stage, the chain balanced at mid-rail and the
  operating point hit a singular matrix. The gain stage is skewed 4n/3p so the chain rests near the
  rails.

Buffer duty
  That skew moved the duty by 1.4 %. The NAND pull-down and the driver pull-up were resized (49.7 to
  50.2 % from 4.5 to 8 GHz).

Buffer driver drop
  A 12-fin pull-down dropped about 55 mV at the divider tail's largest current, out of about 100 mV of
  headroom. The driver is 24n/32p (20 mV at 100 uA).

No operating point with TSPC dividers at ff
  With a static clock, the TSPC stages have no DC solution at ff in some input states, and the phases
  and loop decks failed their operating point. Those benches start from initial conditions (``uic``
  with ``.ic`` on the preset nodes).

Detector, pump and filter (pfd, cp, lpf)
----------------------------------------

NMOS keeper in the detector
  An NMOS keeper on the TSPC output node made a second stable state through the reset loop, and the
  operating point came out metastable (up = dn = 0.37 V). Only the PMOS keeper is kept, and the bench
  clocks start high.

Pump headroom
  Stacked mirrors alone gave 9 % mismatch at 0.15 V and about 17 % at the top of the window at ss. A
  replica branch and amplifier set the sink equal to the source at vctrl.

Replica amplifier range
  A five-transistor replica amplifier lost control above about 0.5 V at ff (18.5 % mismatch). Both
  amplifier halves now drive the sink gate through mirrors.

Replica loop ringing
  The loop rang at about 1.8 ns with little damping. 100 kOhm from vrep to vctrl damps it and carries
  no current once vrep equals vctrl.

False mismatch on a staircase
  Measuring the window on a vctrl staircase showed 7 % at ss because the replica loop slews through
  its 2 pF. The bench runs one pump for each point, each from its own operating point.

Preset offset
  Equal 16-fin preset switches settled 9.5 mV below VDD/2. The switches are 64 and 48 fins (within
  1.6 mV at every corner).

Preset leakage
  lvt preset switches leaked 0.11 uA into vctrl at ss, worth about 10 ps of static error. The switches
  are rvt (19 nA).

Switch skew
  upb and dnb lagged up and dn by one inverter. A pass gate in the up and dn paths balances them, and
  with the rvt preset switches the static error at ss went from -16.1 ps to -2.8 ps.

Divider and trim DAC (ilfd, trimdac)
------------------------------------

Weak core
  A 2-fin core did not lock at 6 GHz behind the converters' input pairs. The pair is 4 fins with
  3-fin loads and a larger tail.

Latch too strong
  With 4-fin PMOS loads (G'm/Gm about 0.9) the divider locked over 1.35:1 only. 3-fin loads (about
  0.75) give 1.51:1.

Lock centre concave in code
  With an 8-fin tail the middle-code trim left lock_min at 5.336 GHz. The tail is 16 fins with a
  4-fin replica.

Trim range
  With a 0.5 uA step the fine window ran into code 31 at tt. The DAC has a 1 uA step and a 2 uA floor.

Late lock edge
  Measuring the phase change over a 4-cycle window put the lock edge about 2 % late on a synthetic
  chirp. A slip is declared at half an input cycle from the locked phase and traced back to the last
  cycle within 0.05 cycle.

Lock edge past the chirp
  After the buffer's driver grew, the upper lock edge ran beyond the chirp and the lower edge stuck
  near 5.75 GHz. The chirp now restarts from its last frequency (up to three stages), and the tail's
  source has 300 Ohm of degeneration.

Middle-code trim lands high (open)
  The upper lock edge moves about 0.48 GHz per code and the lower about 0.16 GHz, so the middle of the
  fine window puts the lock centre 6 to 11 % above 6.05 GHz and lock_min misses 5.3 GHz (5.43 GHz at
  tt). A waveform near the lower slip showed the cause: while inj is high the tail is off, and the low
  output floats from 0.19 to 0.35 V in one off half, so the divider runs ahead whatever the tail
  current. More degeneration (600 Ohm with a matched replica resistor) did not help (5.85 GHz).

Hold device locks in a three-cycle mode (withdrawn)
  A 4-fin device from the shared node to vss with its gate on vb kept a quarter of the tail on while
  inj is high, and the lower edge followed the code again: the ilfd bench gave lock_min 5.05, 5.20 and
  5.01 GHz at tt, ss and ff. In the phases bench at ff, though, the divider settled into a pattern of
  three output periods (594.5, 601.3 and 679.1 ps) that averages exactly 1.6 GHz but is no clean
  divide-by-4, and the bench failed its lock check. The hold device was taken out again, so the
  divider is back to the 16-fin tail, and ilfd_low stays open. The three-cycle mode has to be
  understood before the hold device can return.

Narrow range at ss (open)
  At ss the divider locks over 19 % only (5.50 to 6.68 GHz), which misses ilfd_high.

The attempts on the divider's lock rows so far, each one ilfd bench run at the corner named
(``signoff sim signoff/elvquad.toml ilfd --corner <c>``, schematic):

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - lock_min_ghz
     - lock_max_ghz
     - range_pct
     - trim code (window)
   * - 16-fin tail, 300 Ohm
     - tt / ss / ff
     - 5.43 / 5.50 / 5.58
     - 7.98 / 6.68 / 8.58
     - 37.9 / 19.4 / 42.5
     - 13 (9..17) / 9 (8..11) / 16 (9..23)
   * - 600 Ohm and a matched replica resistor
     - tt
     - 5.85
     - 7.98
     - 30.7
     - 10 (7..13)
   * - 12-fin tail with the 4-fin hold device (withdrawn)
     - tt / ss / ff
     - 5.05 / 5.20 / 5.01
     - 7.98 / 6.56 / 8.37
     - 45.1 / 23.2 / 50.3
     - 8 (6..10) / 5 (5..6) / 10 (8..13)

Tail bias kicked by the injection (fixed)
  On the core of commit 62390d1 at ff, code 9 at 6.05 GHz ran in no steady pattern at all: output
  periods wandered between three and seven input cycles, and the count came out behind (+33) or
  ahead by chance. Its waveform showed vb, the tail's gate, kicked up by about 0.13 V at each rising
  edge of inj and down to 0.2 V at each falling edge, through the 64-fin tail's gate capacitance.
  The diode replica took about 40 ps to pull vb back, so the tail started every pulse starved, and
  how starved depended on the code. With vb bypassed (1 pF in a run of codes 9 and 10 by a
  standalone script) both codes ran a clean pattern of three output periods in eight input cycles
  and counted ahead (-86, -85), as a code above the window should. The DAC now holds 500 fF on vb.

  The bypass makes the divider faster at every code, so the output capacitors and the DAC were moved
  with it. Each row is one candidate, its lock windows at 6.05 GHz found by ``trim.Divider.window``
  in standalone runs at the corner named (schematic, tt and ss decks built from the corner's
  parameters):

  .. list-table::
     :header-rows: 1

     * - Candidate
       - ff
       - tt
       - ss
     * - 62390d1 core, vb not bypassed (10 fF, 2 uA step)
       - none (code 9 chaotic)
       - 5 to 9
       - 7 to 11
     * - 12-fin loads made 14 fins, not bypassed
       - codes 9 and 10 chaotic, behind
       -
       -
     * - 12-fin loads made 10 fins, not bypassed
       - none (code 8 behind by 1, code 9 chaotic and ahead)
       - 5 to between 8 and 11 (stopped)
       -
     * - 1 pF bypass, 10 fF, 2 uA step
       -
       - 2 to between 4 and 7 (stopped)
       -
     * - 1 pF bypass, 20 fF, 2 uA step
       - 4 to 11
       - 8 to 24
       - codes 16 to 30 behind (stopped)
     * - 1 pF bypass, 14 fF, 2 uA step
       -
       - 4 to 9
       - 8 to 31, reaches the top code
     * - 1 pF bypass, 24-fin pairs, 18-fin loads, 14 fF, 2 uA step
       - none (codes 8 to 10 chaotic)
       -
       - 5 to 9
     * - The same with 20 fF
       - codes 4 and 8 lock (stopped)
       -
       - no upper end (codes 11 to 30 lock)
     * - The same as 14 fF with a 4-fin hold device from the shared node
       - code 8 in a five-period pattern (behind), code 9 in a three-period pattern
       -
       -
     * - 500 fF bypass, 10 fF, 1 uA step and 2 uA floor (committed)
       - 4 to 16
       - 6 to 14
       - 9 to 15

  At ss the top codes stop running ahead once the output capacitors grow. A probe of code 24 with
  14 fF showed the tail in triode (vb 0.43 V, shared node 0.05 V), so the pair alone sets the current. The low output stays near 0.22 V there, so the
  pair device that it drives stays off through the pulse between two crossings, and the cell cannot
  flip a pulse early. The 1 uA step puts all three windows well inside the code range. The ff window
  of 4 to 16 is the binary search's, though, which tests only a few codes. Codes 12 and 14 run behind
  at 6.05 GHz on this core, and at 6.4 GHz codes 12 to 15 run in other lock ratios (entry "Loop at ff
  stopped in the trim" under the closed loop), so the ff window still has a hole.

Quadrature buffers (qbuf)
-------------------------

Converter offset
  The first cut (PMOS diode and cross-coupled loads, 32-fin pair) had 1.7 ps of edge skew sigma at
  5 mV/ps in a standalone 20-seed mismatch run, not kept in the repository. Resistor loads, a 48-fin pair and doubled first inverters gave
  0.52 ps at 9 mV/ps.

Duty at ss
  Duty was 49.4 % at ss because the first inverter switched below the inputs' crossing and the driver
  rose slower than it fell. The first inverter's PMOS is twice its NMOS and the driver's PMOS is 17
  fins (49.9 to 50.1 % on ideal inputs).

Sizing tables (sizing/)
-----------------------

Ring start in the delay deck
  Holding one ring node with ``.ic`` gave a singular-matrix warning at the first operating-point
  iteration. All three ring nodes are now held at a consistent 0, vdd, 0.

Chain operating point at low supply
  At 0.5 V the same warning appeared at a chain node, because the solver's first guess was all zeros.
  The chain nodes get a ``.nodeset`` at their logic levels.

Behavioural loop (model/)
-------------------------

Phase-node current below abstol
  A first unit capacitance of 1e-21 F made the phase nodes' currents smaller than abstol. The unit is
  1 pF per cycle, so 1 pA is 1 Hz.

Linear check off by 4 ps
  The averaged linear check had no detector delay and sat 4 ps off the event-driven loop. With a
  half-period detector delay they agree within 0.3 ps.

vctrl shift swamped by ripple
  Taking vctrl's last sample read -4 mV in a run where it was rising, because the pump ripple through R
  is about 3 mV. The model takes the mean over the last ten reference cycles.

Runner (elvquad/spice.py)
-------------------------

Recovered warnings taken as failures
  The runner failed every run whose log held "singular matrix", although ngspice recovers from it by
  gmin stepping, so benches failed at random. The runner now fails on errors, aborted analyses,
  iteration limits, failed measures and missing outputs, not on that warning.

Closed loop (elvquad)
---------------------

Run time
  The whole deck at a 1 ps step needed about 55 minutes for 300 ns, over the bench's 45. Device
  evaluation is 85 % of the time, so the run uses a 3 ps step, which is 52 steps a cycle at 6.4 GHz
  and moved the ring frequency by 550 ppm against 1 ps.

Step lost to the divider's lock state
  The first run placed ref from a probe run in which ref already toggled, and the step came out at
  283 ps instead of 150 ps. The divider had settled in another of its four lock states (one ring
  period, 156 ps). ref now idles in the probe and in the main run until it starts, so both runs match
  until then.

Regulator still settling when ref starts
  Starting from initial conditions, vreg was still 2 mV low at 8 ns. ref now starts at 15 ns.

No operating point at ff
  The whole deck at ff had no DC solution (the TSPC dividers, as above). The loop deck starts from
  initial conditions on vctrl, the Cz node, vreg and the ring at every corner. This works round the
  dividers' missing DC state in the bench, and the dividers themselves still lack it.

Kvco from coincident points
  A unit test with an exactly linear ring showed the lock-voltage search dividing by zero: an exact
  secant step repeats its point, and the gain was taken from the last two points. It is now taken
  from the last two points that differ. The sign-off runs never had coincident points.

Divider bench (ilfd)
--------------------

Lock test accepting a slipping code (fixed)
  The old test took a difference of one count over 20 cycles as locked. A code is now locked only
  when exactly 256 input edges fall between output edges 20 and 84, and the window ends are moved
  back to halfway between input edges so that coinciding edges cannot flip the count
  (``trim.input_count``, unit tests in ``tests/test_trim.py``).

A slow code stopped the trim (fixed)
  At tt code 4 ran at about half rate, so output edge 84 never came and the count raised an error,
  which ended the trim's binary search. A divider whose window does not end before its input does
  is now judged from the output cycles it made, and more than four input edges over four a cycle
  is behind (code 4 at 6.05 GHz gave +81 on the core of commit 690e90f).

A locked divider's run too short to judge (fixed)
  The lock test's run ends six output cycles after its window, but a divider whose first output edge
  comes late, or that runs a little slow while still locked, can end the run a few edges short. The
  count then cannot tell locked from slow, and it raised. That stopped the phases bench and the loop
  bench at ff (three edges short) and mismatch seeds 16 and 18 (one edge short) on the core of commit
  62390d1. Such a run is now made again 1.25 times longer, twice at most (``trim.ShortRun``, unit
  tests in ``tests/test_trim.py``). In the 30-seed run on commit b3adced no seed stopped this way,
  and code 4 at 6.4 GHz at ff, twelve edges short at first, locked on its longer run.

Time step too small at iref (fixed)
  At a maximum step of 3 or 4 ps the lock test stopped within about 2 ns with "timestep too small"
  at iref, at 2 ps about one run in ten did so at tt and most runs did at ff, and nothing tried on
  the deck moved it (10 and 200 fF on iref, gear, gmin, abstol, reltol, rshunt, and later itl4 up
  to 1000, xmu, vntol, chgtol and trtol). iref was never the cause. ngspice names the first node in
  its order that fails to converge, and iref is the deck's first node that no source holds. With
  iref held by a source at its own voltage the same run stopped on idac, and with the injection
  path placed ahead of the bias in the deck it stopped on ring. Newton failed at every step down to
  ngspice's smallest, even with reltol at 1e-2.

  The trouble was the quadrature buffers' outputs. Once the clock-spine loads left the trim deck,
  each output held only its own drains and 0.15 fF of wire. Without the buffers the deck of code 6
  at 6.05 GHz (tt) ran through at 3 ps, and with the spine's 20 fF capacitors back on the four
  outputs, but not its inverters, it ran through at 3, 4 and 5 ps. ``trim.deck`` now always puts
  those capacitors on the buffer outputs. At 2 ps they leave the parked divider unchanged to 10 kHz
  (codes 6 and 16 at tt), and none of the runs since (the divider bench three times at tt and twice
  at ss, the phases bench at tt and ss) needed a retry at a smaller step.

Trim bits as ideal levels
  The five kit inverters that drove the trim bits held static levels for the whole run, yet they
  were a fifth of the deck's transistors and about a third of its CPU time (about 26 s against 18 s
  a lock test at 4 ps, on the same tt decks). The bits are now ideal sources. The injection enable
  still comes through a kit inverter, because the gated stage of the injection buffer couples into
  it every cycle. At 4 ps the parked divider moved by 0.005 % with the change (2.95433 to 2.95447
  GHz at code 6, tt), and the lock tests near the ss edges at 2 ps kept their decisions (table
  below).

Lock tests at 4 ps
  With the buffer outputs loaded, the trim's lock tests run at 4 ps and cost 16 to 25 s of CPU
  against 40 to 60 s at 2 ps. The divider bench's nominal edges stay at 2 ps, where the new deck
  costs 28 to 48 s a test, and its drift edges take 4 ps. We compared the old deck (bare outputs, kit
  inverters, 2 ps) with the new one at 4 ps on the trim codes next to each window end and the
  placed code at 6.05 GHz, and on held frequencies next to each edge of the placed code. The tt
  runs reuse the decks of the divider bench's run before the change, and the ss runs are decks
  written by ``trim.deck`` for this comparison (schematic, core of commit 62390d1, not kept).
  A count is the input edges over the 64 counted output cycles less 256, so a positive count
  falls behind and zero is locked.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Test
       - Old deck, 2 ps
       - New deck, 4 ps
       - New deck, 2 ps
     * - tt
       - codes 4, 5, 6, 9, 10 at 6.05 GHz (window 5 to 9, placed 6)
       - +78, 0, 0, 0, -12
       - +73, 0, 0, 0, -4
       -
     * - tt
       - codes 8, 12, 16 at 6.05 GHz
       - 0, -63, -79
       - 0, -62, -78
       -
     * - ss
       - codes 6, 7, 8, 11, 12 at 6.05 GHz (window 7 to 11, placed 8)
       - +51, 0, 0, 0, -29
       - +45, 0, 0, 0, -20
       -
     * - tt
       - code 6 at 6.759 and 6.766 GHz (upper edge)
       - 0, +11
       - +17, +37
       -
     * - tt
       - code 6 at 4.596 and 4.587 GHz (lower edge)
       - 0, -1
       - -5, 0
       -
     * - tt, 105 C
       - code 6 at 6.722 and 6.747 GHz
       - 0, +17
       - 0, +22
       -
     * - tt, 105 C
       - code 6 at 5.300 and 5.260 GHz
       - 0, -15
       - 0, 0
       -
     * - ss
       - code 8 at 6.521 and 6.531 GHz (upper edge)
       - 0, 0
       - +2, +6
       - 0
     * - ss
       - code 8 at 5.262 and 5.252 GHz (lower edge)
       - 0, -14
       - 0, 0
       - -17

  Every trim decision is the same. The counts of the codes that slip are not a stable figure: the
  20 fF capacitors alone, at 2 ps with the kit inverters, moved code 4 from +78 to +87 and code 10
  from -12 to -11. Near the edges the 4 ps step is not the same. Every upper edge test that slipped
  at 2 ps slipped more at 4 ps, and two that locked at 2 ps slipped. The divider bench at tt with
  every test at 4 ps gave 4.6048 to 6.7473 GHz against
  4.5959 to 6.7595 GHz and a lower drift edge of 5.2601 against 5.2998 GHz
  (``signoff sim signoff/elvquad.toml ilfd --corner tt`` on commit 4e6f8e6, schematic,
  10.4 CPU-minutes). The step also raised the parked divider by 0.02 to 0.06 % (codes 4, 6 and 16
  at tt), about 2.4 times the shift at 3 ps, as an error that grows with the square of the step
  would. So the nominal edges stay at 2 ps. The drift edges are found to 40 MHz and lie more than
  300 MHz inside their limits at tt and ss, so they take 4 ps, which moved the lower one at tt by
  one 40 MHz step. Note that code 10 at tt came from -12 to -4 counts. From the edges' shift we
  expect that a code whose edge lies within about 15 MHz of the trim frequency can lock at 4 ps
  where it would slip at 2 ps, so the window would end one code further out. The phases bench's
  trim at 6.4 GHz (tt) kept its window, 6 to 10, and its placed code 7 at 4 ps, with code 11 at -10
  counts against -23.

Cost of the exact lock test (open)
  A lock test at 2 ps took 72 s of CPU at tt with the converters and their clock-spine loads, 40 s
  without the spine loads and 27 s without the converters. Without the converters the divider runs
  unloaded (code 11 was ahead by 175 counts at 6.05 GHz), so they stay in the trim deck. The spine
  inverters sit three inverters behind the converter's input pair, and the parked divider at code 16
  ran at 3.13084 GHz with them and 3.13088 GHz without, so the trim deck leaves them out. These
  were decks written by ``trim.deck`` and run by hand at tt on the core of commit 690e90f, not kept.

  With the loaded outputs, the 4 ps trim, the ideal trim bits and the narrower upper bracket, the
  trim takes eight lock tests and five parked runs as before, and each nominal edge five held tests.
  The figures below are user CPU of ``signoff sim signoff/elvquad.toml BENCH --corner <c>`` on the
  schematic and the core of commit 62390d1 (the benches print cpu_min, and the phases run before
  the change was timed from outside). One trim is the phases bench's own at 6.4 GHz, and its
  figure before the change is the bench's time less the 1.0 CPU-minutes of its phases run. The
  phases runs after the change were made on commit 16200bb or later, whose trim is that of
  fea3b33.

  .. list-table::
     :header-rows: 1

     * - Run
       - Commit
       - ilfd (CPU-min)
       - phases (CPU-min)
       - One trim (CPU-min)
     * - tt, before
       - 7f5d047
       - 25.6
       - 8.6
       - about 7.5
     * - tt, every lock test at 4 ps
       - 4e6f8e6
       - 10.4
       -
       -
     * - tt, edges at 2 ps
       - 16200bb
       - 16.8
       -
       -
     * - tt
       - fea3b33
       - 12.3
       - 3.7
       - 2.7
     * - ss, drift edges at 2 ps
       - 3b9cfe3
       - 14.6
       -
       -
     * - ss
       - fea3b33
       - 12.1
       - 4.1
       - 2.8

  The phases bench and one trim are now within their prices of 6 and 4 CPU-minutes. The divider
  bench is not, because its nominal edges stay at 2 ps. Of its 12.3 minutes at tt they took 6.8, the
  trim 2.9 and the drift edges 2.6 (wall time between the run's output files, one ngspice run at a
  time). Against the run before the change, the bench at tt gave lock_min 4.5871 against 4.5959 GHz,
  lock_max 6.7520 against 6.7595 GHz and the drift edges 5.2601 and 6.7047 against 5.2998 and 6.7218
  GHz. Each moved by no more than its resolution (10 MHz, and 40 MHz for the drift edges). The lower
  edge moved because 4.587 GHz came out -1 count before and locked after, and the upper one because
  the narrower bracket tested 6.762 GHz (+7 counts) instead of 6.759 GHz. The window, the placed
  code and the phases bench's figures at tt did not change. At ss the bench kept its window (7 to
  11) and code 8 and gave 5.2617 to 6.5172 GHz against 5.262 to 6.521 GHz in the table below, and
  the drift edges 4.4838 and 6.8041 against 4.587 and 6.795 GHz. The drift edges at 2 ps (commit
  3b9cfe3) were 4.4842 and 6.8041 GHz, so the lower one's move of 0.10 GHz is not the step's. The
  old deck at 2 ps also locks at 4.518 and 4.567 GHz (ss, 0 C), so 4.587 GHz was not the old deck's
  lowest locked frequency either. That run's log is not kept, and we did not find which of its tests
  ended the search there.

Chirp and held edges disagree
  A chirp of 100 MHz/ns seeds the bisection of each edge. On an ideal Adler divider it slips 0.4 to
  1.5 % past the edge (``tests/test_trim.py``), but the divider behaves differently. Locked on the
  chirp at tt it held lock up to 6.917 GHz, while a held test from a cold start locks only up to
  6.760 GHz, and downward it slipped at 4.714 GHz while held tests lock down to 4.596 GHz (code 6).
  The edges are the held ones, and the bisection's first bracket runs from 4.5 % inside to the
  slip above and from 2 % inside to 4 % outside it below.

  With the trim held at 105 C (the bench at tt before the 4 ps change) the chirp slipped at 6.859
  and 5.274 GHz and the held edges were 6.722 and 5.300 GHz. So the held edge is 0.977 and 0.980 of
  the slip above, but 0.975 and 1.005 of it below. At ss (commit fea3b33) the upper ratios were
  0.978 at 105 C and at 0 C, and the lower ones 1.009 and 0.983. Seeding the drift edges' bracket
  from the nominal edge's ratio to its slip, 1 % either way, was written and then checked against
  these figures. Below, the 3 % change at 105 C would have put the bracket wholly on the wrong side
  of the edge and cost more tests than the plain bracket, so it was dropped without a run. The upper
  bracket was narrowed from 6 % to 4.5 % of the slip instead, which saves one test at each upper
  edge.

A slipping code inside the window at ff (fixed)
  At ff code 9 ran behind at 6.05 GHz (+33 counts, +31 with gear integration) while codes 5 to 8
  locked and code 10 ran ahead, so the binary search ended its upper side on code 9 and the trim
  raised "no trim code locks". The logic's search would have failed the same way. This was the core
  of commit 62390d1. Code 9 ran no steady pattern, because each inj edge kicked the tail's bias,
  and vb is now bypassed (divider and trim DAC, above).

Modulated patterns above the window (open)
  With vb bypassed, the codes just above the window no longer run chaotically but in a short
  repeating pattern of output periods whose input count averages exactly four a period, so the
  lock test counts +1 or -1 depending on where its 64 cycles start. At ff and 6.4 GHz (the phases
  bench's trim, ``signoff sim signoff/elvquad.toml phases --corner ff``, schematic, stopped in its
  trim) code 16 repeated 594, 505 and 774 ps and counted +1, behind, while codes 18, 20 and 24 ran
  ahead. The binary search then looks for the lower end above code 16, so the phases bench at ff
  still finds no window. At tt and 6.4 GHz code 16 repeated five periods (642, 493, 729, 557 and
  704 ps) and counted -1, which the search takes as ahead. At 6.05 GHz the ilfd bench's trim at ff
  passed on commit 37f5e4e (window 4 to 16, code 7, chirp slips at 4.842 and 8.309 GHz), and the run
  was stopped before its held edges.
  A pattern like this needs to become a clean step from lock to running ahead before the ff
  window is sound at every frequency.

The divider bench's runs with held edges (``signoff sim signoff/elvquad.toml ilfd --corner <c>``,
schematic, the core of commit 62390d1, placement at 4/16):

.. list-table::
   :header-rows: 1

   * - Corner
     - Window (code)
     - lock_min_ghz
     - lock_max_ghz
     - Slopes, lower and upper (GHz a code)
     - Centring fraction
     - Drift edges (GHz)
     - CPU-minutes
   * - tt
     - 5 to 9 (6)
     - 4.596
     - 6.760
     - 0.415, 0.473
     - 0.468
     - 5.300, 6.722
     - 27.0
   * - ss
     - 7 to 11 (8)
     - 5.262
     - 6.521
     - 0.225, 0.314
     - 0.418
     - 4.587, 6.795
     - 25.2
   * - ff
     - trim failed (above)
     -
     -
     -
     -
     -
     - about 12

The centring fraction is the lower slope over the sum of both, the share of the window at which
the range sits centred on 6.05 GHz. At tt and ss it is 0.47 and 0.42, well above the 0.25 that
4/16 gives, so both ranges sit low and ilfd_high is missed at both. At 7/16 the slopes put tt at
code 7 (about 5.01 to 7.23 GHz) and ss at code 9 (about 5.49 to 6.84 GHz). The range at ss is
1.26 GHz against the 1.5 GHz that 5.3 to 6.8 GHz needs, so no code meets both ss rows.

Divider on the real ring
  ``make ilfd-real-ring`` drives the divider from the regulated ring, held by vctrl, near both lock
  edges of the code that the sine stand-in places at tt, and bisects on vctrl. Its first run
  stopped on its last test, two output edges short of the window, because the ring starts slow
  while vreg settles, so the ring's test now runs ten more output cycles. The second run was given
  the code and the sine edges of the first (``ELVQUAD_RING_CODE=6``,
  ``ELVQUAD_RING_SINE=4.5959e9,6.7595e9``) and took 25.3 CPU-minutes (schematic, tt, the core
  of commit 62390d1):

  ==========  ==============  ==================  ==================
  Edge        Sine, locked    Ring, locked        Ring, not locked
  ==========  ==============  ==================  ==================
  lower       4.5959 GHz      4.5875 GHz          4.5814 GHz
  upper       6.7595 GHz      6.8338 GHz          6.8423 GHz
  ==========  ==============  ==================  ==================

  The ring reaches 0.18 % lower and 1.1 % higher than the sine. Held tests this close to an edge
  are not repeatable to better than about 0.3 %, though. Within 1 uV of the same vctrl the ring
  at 4.587 and 6.834 GHz did not lock in the first run and locked in the second, whose tests only
  ran longer.

Control logic and its bench (elvquad_ctrl, logic)
-------------------------------------------------

These were seen in the logic bench (``python3 -m benches.logic``, RTL through d_cosim around the
behavioural plant of ``model/plant.py``), not on transistors.

Detector flops with 1 ns of delay (fixed in the plant)
  With the ring 30 % slow at band 4 and band 1 picked, the loop never pulled in from 4.8 % off and
  vctrl cycled between 339 and 353 mV, so acquire timed out. XSPICE's d_dff adds its rise_delay and
  fall_delay, 1 ns unless set, to clk_delay, which gave the model's detector a 1 ns clock-to-output
  and up and dn both high for about 1 ns a cycle. The plant now sets both to 1 ps. The same model
  line is still in ``model/run_loop.py``.

Acquire passing a slipping divider (fixed)
  With the parked divider 10 % off TRIM_TARGET at 350 MHz the coarse trim put code 8 one code below
  the lock window. The divider slipped about one prescaler count in every 64-cycle window, which the
  single window with a tolerance of one let through. The fine trim then ran with the ring held 46 MHz
  low and found codes 8 to 13 in place of 9 to 14. Acquire now needs two windows in a row in which the
  running difference of pre and fb moves by at most one, watches it through the settle wait as well,
  and steps the trim one code against a slip it sees.

Pump kick at the end of the fine trim (fixed)
  With equal edge slopes at 400 MHz the placed code 12 has only 0.35 GHz of margin above 6.4 GHz. The
  codes tried during the fine trim slip the divider, so fb comes back at an arbitrary phase to ref.
  Re-enabled at full rate, the pump raised vctrl by 21 mV within 50 ns and the divider slipped 33 ring
  cycles before the loop relocked. For its first 256 cycles the pump now runs one cycle in eight, and
  the same case peaks at 6 mV without a slip.

Slip test bound to the wrong module
  The Icarus image for the slip test also held elvquad_ctrl, uninstantiated, and d_cosim bound the
  first top-level module it found (24 inputs against the deck's 3), so the test never ran. Each
  image is now compiled with its top named (``iverilog -s``).

ngspice threads
  Without ``set num_threads=1`` in the run folder's start-up file a 9 us case took 61 s of CPU in
  38 s of wall time, against 17 s with it. The bench now runs ngspice with the project's start-up
  file (``spice.environment``).

Register test without a reset edge (fixed)
  The first register test (``rtl/bench/elvquad_ctrl_register_test.sv`` in Icarus) held rst_n low from
  time zero. Icarus then sees no falling edge on the asynchronous reset, and the reset flops of fb's
  and pre's domains, whose clocks the test keeps stopped at first, stayed unknown. The counts read
  unknown, and calibration ended in acquire (cause 2) where a stopped pre must fail the band search
  (cause 1). rst_n now starts unknown and falls after 10 ps, as in the reset test. A real flop's
  asynchronous clear acts on the level, so the logic itself is not affected.

RECAL read back too late (fixed)
  RECAL is a one-cycle pulse inside the logic, and the test first read CTRL two cycles after the
  write, when the pulse had already gone. A hand-made copy of ``elvquad_ctrl.sv`` that returns RECAL
  in CTRL's read data (not kept) passed the test. Every write is now also read on the falling edge
  that ends it, and the same copy then fails on "RECAL reads 0".

Pump enable and the loop's phase step (cp, pfdcp, loop)
-------------------------------------------------------

Enable kick (fixed)
  The first pump switched its bias off and clamped the sink gate ng to 0 V while disabled. At an
  enable the gate slewed back on its 2 pF for about 25 ns, the replica sink stayed off, vrep ran up to
  0.65 V and Rd pushed about 3 uA into vctrl. With the detector idle, vctrl moved 2.97 mV at tt
  (the pfdcp bench's enable deck, run on the old cell). In the loop bench this start current, not
  the phase step, made the undershoot of about -300 ps. The bias, replica loop and dump follower now
  run whether or not the pump is enabled. A disabled pump sends both currents to the dump through
  Mpdis and Mndis, while Mpen and Mnen hold vctrl off the steering switches. The enable step is now
  0.025 mV at tt, 0.017 mV at ss and 0.035 mV at ff, and the static error grew by about 2.5 ps at tt
  and ff, to 10.0 and 12.6 ps.

Droop over the fine trim (fixed)
  With the pump disabled for 2.4 us, vctrl moved by 0.051 mV at tt, 0.162 mV at ss and 0.143 mV
  at ff (pfdcp bench). At tt and ff most of it was the replica amplifier's offset. vrep sat 0.35 to
  0.9 mV below vctrl, so Rd took 4.7 nA (tt) and 8.8 nA (ff) out of vctrl. At ss the preset
  switches leaked 29 nA in through Rtop and 7 nA out through Rbot at 105 C, less 3.6 nA through Rd.
  These currents were read from copies of the enable deck with vrep, top and bot saved, which are
  not kept. Taken with the disable step and the loop bench's Kvco, the droop walked fb by about 0.3
  reference cycles at tt, 0.4 at ss and 0.5 at ff over the hold, against the 0.1 that the fine trim
  aims for.

  Two changes went in together. A disabled pump now moves Rd's far end from vctrl to the dump through
  a pair of one-fin pass gates (Mdampn and Mdampp, Mparkn and Mparkp). The dump follows vctrl, so
  the replica loop keeps its damping, and the pass gate left on vctrl has under 1 mV across it. Each
  preset switch is now two rvt devices in series at twice the fins, and while the preset is off a
  two-fin clamp pulls their middle node to the far rail (Mpclamp, Mnclamp in the filter). The device
  next to vctrl then sits at about 0.3 V of reverse vgs, and the outer device leaks into the clamp.
  In the same saved-node copies, the current through Rtop fell to 0.00 nA and through Rbot to 0.05
  to 0.08 nA. The preset still lands within 1.7 mV of VDD/2 (1.612 mV at ss against 1.608 mV
  before).

  The bench now prints ``hold_walk_cycles``, the move of vctrl from its value 1 ns before the
  disable, integrated over the 2.4 us and scaled by 46 GHz/V over 16. That Kvco is the top of the
  loop bench's range at the three corners. With the changes the pfdcp bench gives the following
  (``signoff sim signoff/elvquad.toml pfdcp --corner <c>``, schematic).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Enable step (mV)
       - Disable step (mV)
       - Droop (mV)
       - Walk (cycles)
       - Window mismatch (%)
       - Static error (ps)
     * - tt
       - 0.0267
       - 0.0205
       - 0.0007
       - 0.026
       - 1.72
       - 9.87
     * - ss
       - 0.0180
       - 0.0168
       - 0.0005
       - 0.020
       - 1.17
       - 8.85
     * - ff
       - 0.0366
       - 0.0253
       - 0.0014
       - 0.048
       - 1.86
       - 12.32

  Most of the walk that is left is not droop. While the pump is enabled with the detector idle, Rd's
  offset current flows through R1, and when it stops at the disable vctrl rises by that drop (about
  4 uV at tt and 8 uV at ff) within 20 ns. In a locked loop the detector's mean current cancels Rd's,
  so the real walk should be smaller still. The loop bench at tt with the new pump and filter gave a
  303.5 ps step, 22.5 ps of error and 1.45 ps of drift over the last ten cycles, against 303.8, 21.4
  and 1.17 ps before (``signoff sim signoff/elvquad.toml loop --corner tt``, schematic).

Spike at the disable (open)
  The disable step that the bench prints is the peak of a spike that lasts about 30 ps. The nmos
  switches' gates fall one inverter delay before the pmos switches' gates rise, and the overlap
  charge of the first edge shows on Cp alone until the second edge cancels it. At tt vctrl reads
  -20.5 uV 20 ps after the edge and -3.5 uV at 50 ps. The spike holds almost no charge, so it adds
  nothing to the integrated walk. Counted as a step held over the whole 2.4 us, as the first estimate
  of the walk did, it alone gives 0.14 cycles at tt, 0.09 at ss and 0.15 at ff with each corner's own
  Kvco. Moving Rd's switch onto vctrl raised the spike from 17.6 to 20.5 uV at tt, and a 6-fin
  inverter for enb lowered it only to 15.3 uV. Retiming the switch gates brought it to about 8 uV of
  either sign at tt, through a pass gate in the nmos gates' path, an inverter and a pass gate from a
  common first inverter, or 40 kOhm in both gate paths. In 12 of 25 such runs of the enable deck,
  however, ngspice stopped on a time step too small at the internal node of the kit inverter that
  drives en, at one of the enable edges. With 40 kOhm the deck ran at tt and ss at a 20 ps step (a
  spike of 6.9 and 4.5 uV) but still stopped at ff. Gear integration stopped at the same node, and
  did so on the committed cell at tt as well, so none of these was kept.

Cost of the enable deck
  At a 20 ps step the 2.6 us deck took 137 s of CPU at tt. At 100 ps it takes about 30 s and gives
  the same enable step to 0.1 uV, but the re-enable step moves by up to 0.02 mV with the step size.

Pump start in the loop deck (fixed)
  The loop deck starts from initial conditions with most nodes at 0 V. Once the pump's bias ran all
  the time, its replica loop sat on a rail for about 15 ns after that start and pushed vctrl 2.9 mV
  high before ref started. fb then ran 2 % fast, and the 150 ps step came out at 49 ps (loop bench at
  tt). The deck now starts the pump's nodes from the disabled pump's own operating point at the
  preset (``loop.pump_start``).

Whole deck off the subdeck's lock voltage (fixed)
  At the loop deck's 3 ps step the ring runs 650 to 750 ppm slow at the lock voltage that the
  subdeck finds at 1 ps. The loop takes that as a frequency step on top of the phase step. In the
  sampled linear loop at tt, 100 ppm of it moves the error by 1.3 ps, which is 12 % of the undershoot
  after a 150 ps step. The bench now measures the ring over the last 5 ns of a probe run and moves
  the preset by the error, and the step is 300 ps with fb ahead of ref.

Divider lock state follows the preset (fixed)
  Moving the preset by 0.11 mV after the probe put the divider in another of its lock states, two
  ring periods away, so the step came out at 618 ps instead of 300 ps (tt). A second, shorter probe
  at the moved preset now gives fb's edge.

Loop at ff stopped in the trim (open)
  On the core of commit 62390d1 both loop bench runs at ff stopped inside the divider's trim, on time
  step failures and on a lock test that ended early. On the core of commit 37f5e4e, with the trim at
  4 ps, the loop bench at ff (``signoff sim signoff/elvquad.toml loop --corner ff``, schematic) stopped
  again in its trim at 6.4 GHz with "no trim code locks (lowest 17, highest 16)". Lock tests of single
  codes on that run's deck show why. At 6.4 GHz codes 4 to 11 lock, code 3 runs behind (+11), codes
  12 to 15 run behind (+92 at code 12, +21 at code 15), code 16 settles into a three-period pattern
  that counts +1, and code 17 runs ahead (-20). At 6.05 GHz codes 12 and 14 run behind too (+72 and
  +20), inside the window 4 to 16 that the ilfd bench's binary search reports, because that search
  never tests them. So at ff the divider still has a hole of four codes, now above the codes that
  lock, and the binary search of the trim and of the logic lands in it at 6.4 GHz. The output edges of
  those tests show no slow divide-by-4. Code 12 repeats three periods of 821, 1398 and 906 ps, three
  output cycles in 20 input cycles, code 15 runs irregularly between 0.46 and 0.90 ns, and code 9 runs
  at exactly 625 ps. More tail current at ff pulls the divider into other lock ratios, and the divider
  has to be mended there before the trim can work at ff. With the code held
  at 9 (``ELVQUAD_TRIM_CODE=9``, same bench at ff, 9.9 CPU-minutes), the loop at ff meets its rows:
  302.6 ps step, 32.0 ps error and 2.0 ps drift over the last ten cycles, an undershoot of 32.9 ps
  against 28.5 ps from the linear loop and a first zero at 32.8 ns against 38.0 ns, 2.76 mW.

Divider against the mismatch bench (ilfd, trimdac, injbuf, mismatch)
--------------------------------------------------------------------

The figures below are from ngspice on the schematic at tt unless an entry names another corner. The
single-device runs, the coarse trims and the ss lock-range screen were made by standalone scripts
that drive the mismatch bench's deck and the trim rule (``trim.Divider``) outside signoff, and are
not kept in the repository. In a single-device run one core device gets +1 sigma (20 mV over the
root of its fins), every other device is nominal, the trim code is held, and the figure is the
largest move of a phase spacing from 90 degrees.

Offsets after an inline comment
  The first screening seed gave 0.01 degrees, the same as without mismatch. The cells fed to it still
  held their ``$`` comments, and ``delvtrand`` was appended after them, where ngspice ignores it.
  The offset now goes in ahead of any inline comment, and a unit test holds it there.

Trim deck without the converters
  Without the quadrature buffers' input pairs on its outputs, the first cut's parked divider ran at
  1.6 to 14.7 GHz over the code range, against 2.0 to 3.1 GHz with them. Its coarse code at 6.4 GHz
  was 1, and the window search ran into code 0. The converters stay in every trim deck of the bench,
  and only the clock-spine loads behind them are left out.

Sizing attempts
  Each row is one candidate. The load and pair columns are single-device runs at the code named.

  .. list-table::
     :header-rows: 1

     * - Candidate
       - Code
       - Load +1 sigma
       - Pair +1 sigma
       - Result
     * - First cut: 4-fin pairs, 3-fin loads, 16-fin tail, 300 Ohm, 1 uA DAC step
       - 11
       - 3.91 deg, duty 48.6 to 51.1 %
       - 1.76 deg
       - superposed over the core's eight devices, about 17 degrees for the worst of 30 seeds (an
         estimate, not a seed run)
     * - Four times the fins, same DAC, no output capacitor
       - coarse 2
       -
       -
       - the converters' input load dominates the outputs, so the current at the target frequency
         hardly rises and the current per fin falls to about a quarter, which raises gm/ID; dropped
         after the coarse trim
     * - Four times the fins, 40 fF on each output, 3 uA DAC step
       - 16 to 31
       -
       -
       - the parked divider stayed between 1.46 and 1.50 GHz, short of its 2.64 GHz target; dropped
     * - Four times the fins, 10 fF, 3 uA DAC step into a 64-fin tail
       - 3
       - 0.24 deg
       - 0.59 deg
       - coarse code 3 sits at the bottom of the range
     * - Eight times the fins, 25 fF, 128-fin tail, 3 uA step
       - 3
       -
       -
       - outputs stuck at vdd in the phases deck; dropped
     * - Six times the fins, 15 fF, 96-fin tail, 1 uA step
       - 11, 12
       -
       -
       - both codes fall behind at 6.4 GHz, and code 12 runs in an irregular mode with periods of 1.3
         to 4.7 ns, which the lock test cannot judge; dropped
     * - Four times the fins, 10 fF, 2 uA step, 8 times the buffer driver (commit 62390d1)
       - 6 / 7 / 8 / 9 / 10
       - 0.53 / 0.96 / 1.26 / 2.02 / 4.50 deg
       - 0.52 deg at code 8
       - see below

Core of commit 62390d1 misses 3 degrees
  That core is four times the first cut's fins (16-fin pairs, 12-fin loads, 64-fin tail) with
  10 fF on each output and the DAC's step doubled, so the tail carries about 320 uA at code 8. The
  injection buffer's gain stage, enable gate and driver grew with it (driver 192 and 256 fins), and its
  first stage is unchanged. At 6.4 GHz the nominal window is codes 6 to 10.

  The mismatch bench (then ``signoff sim signoff/elvquad.toml mismatch --corner tt``, schematic) was
  stopped after its first four seeds, because each seed took 5 to 8 CPU-minutes:

  .. list-table::
     :header-rows: 1

     * - Seed
       - Window
       - Code
       - quad_error_deg
       - duty_min_pct
       - duty_max_pct
       - CPU s
     * - 1
       - 8 to 14
       - 10
       - 4.46
       - 48.60
       - 51.09
       - 498
     * - 2
       - 4 to 9
       - 5
       - 3.94
       - 48.80
       - 50.94
       - 389
     * - 3
       - 5 to 11
       - 7
       - 2.03
       - 49.19
       - 50.53
       - 372
     * - 4
       - 7 to 11
       - 8
       - 2.96
       - 48.64
       - 51.05
       - 288

  The worst of 30 seeds can be no better than 4.46 degrees, so quad_error is missed, and duty already
  comes within 0.6 % of both limits. With offsets on the converters alone (``make
  mismatch-converters``, 30 seeds, schematic, 23.6 CPU-minutes) the worst seed gave 0.89 degrees and a
  duty of 49.60 to 50.17 %, inside the converters' share of 1 degree and 1 %, so the miss is the
  core's. The single-device runs show where it comes from. A load's phase
  error per sigma grows from 0.53 degrees at the low end of the nominal window (code 6, where 6.4 GHz
  is the divider's upper lock edge) to 4.5 degrees at its top (code 10, where 6.4 GHz is the lower
  edge). The placement rule, four sixteenths up the window, puts the nominal divider at code 7 (0.96
  degrees), but a seed whose window the offsets widen or shift lands two or three codes above its low
  end, as seed 1 did. The candidate with a 3 uA step gave 0.24 degrees at 240 uA, near the low end of
  its window. Where the input sits in the lock range, which the tail current against the output
  capacitance sets, is therefore the lever to take up next, ahead of more fins. The output capacitors
  did not slow the edge that the converters slice. The phases bench at tt on this core
  (``signoff sim signoff/elvquad.toml phases --corner tt``, schematic) gave 11.6 mV/ps at the
  converter input, 0.004 degrees and a duty of 49.88 %, with the window 6 to 10 and code 7.

  The whole 30-seed run on this core (the same bench, four seeds side by side, on commit f28cddc,
  schematic) took 163 CPU-minutes and gave figures for 28 seeds. The worst quadrature error is
  7.32 degrees (seed 28), 9 of the 28 seeds exceed 3 degrees, and the duty spans 48.12 to 51.61 %.
  Seeds 16 and 18 stopped on a lock test that ended one output edge short, which the test does not
  judge, so the bench failed. Because 30 seeds cost more than five times the bench's price, it now
  runs outside CI from ``sweeps/mismatch.toml`` (``make mismatch``).

Lock range at ss on the core of commit 62390d1
  The ilfd bench at ss (``signoff sim signoff/elvquad.toml ilfd --corner ss``, schematic) placed code
  8 in the window 7 to 11 and gave 5.26 to 6.52 GHz, 1.26 GHz or 21.4 %, against the first cut's 1.18
  GHz. ilfd_low is met at ss and ilfd_high is missed by 0.28 GHz. The edges' slope ratio is 0.72
  (0.23 GHz a code on the lower edge, 0.31 on the upper), the divider takes about 65 uW, and with the
  trim held at 0 C the divider locks from 4.59 to 6.80 GHz. Four times the fins at six times the
  current moved the ss range by only 0.08 GHz, as scaling predicts, and no lever of its own has been
  tried on this core yet.

Lock range at tt on the core of commit 62390d1
  The ilfd bench at tt (``signoff sim signoff/elvquad.toml ilfd --corner tt``, schematic) placed code
  6 in the window 5 to 9 and gave 4.60 to 6.76 GHz, 38.1 %, so ilfd_low is met and ilfd_high is missed
  by 0.04 GHz. The edges now move almost alike, 0.42 GHz a code on the lower edge and 0.47 on the
  upper (ratio 0.88), where the first cut's moved 0.16 and 0.48, so four sixteenths up the window
  places the range low. The bench's centring fraction is 0.47. One code higher would give about 5.0
  to 7.2 GHz at tt, but it also moves the phases toward the top of the window, where the single-device
  runs show them most sensitive to mismatch. The ff corner was not run on this core.

Cost of a seed (open)
  A seed costs four to ten lock tests of about 45 s each, because the offsets move its window by up
  to four codes from the nominal one, and one phases run of about 35 s. Thirty seeds then need 150 to
  200 CPU-minutes, against the bench's 30.

Bypassed tail bias and a 1 uA DAC step (commit 37f5e4e)
  This core keeps the devices of commit 62390d1 (64-fin tail, 16-fin pairs, 12-fin loads, 10 fF on
  each output) and adds 500 fF on vb, with the DAC's step halved to 1 uA over a 2 uA floor (divider
  and trim DAC, above). At tt and 6.05 GHz its window is 6 to 14, and the divider and DAC take
  58 uW at code 8 (``trim.Divider`` in a standalone run, schematic).

  The ilfd bench at ss (``signoff sim signoff/elvquad.toml ilfd --corner ss``, schematic) placed
  code 11 in the window 9 to 15. Code 11 held lock from 5.135 to 6.688 GHz, while 5.126 and
  6.695 GHz did not lock, so the range is 1.553 GHz or 26.3 %, against 1.26 GHz on the core of
  commit 62390d1. ilfd_low is met at ss and ilfd_high is missed by 0.11 GHz. The lower edge moves
  0.203 GHz a code and the upper 0.255 (ratio 0.80, centring fraction 0.44). At 7/16 the rule
  would place code 12, which these slopes put at about 5.34 to 6.94 GHz, inside both ss rows with
  0.04 and 0.14 GHz to spare. The run was stopped during its 0 C edges to free the cores for the
  mismatch run after 17.1 CPU-minutes, so it printed no figures and its drift edges are missing. The ilfd
  bench was not run at tt on this core, and at ff it was stopped after its trim.

  No mismatch screen was run on this core ahead of the 30-seed run, because the ff window took the
  time.

Bypass capacitor uncharged in the phases deck (fixed)
  The 30-seed run on this core (``make mismatch``, four seeds side by side) trimmed its first twelve
  seeds, and every phases run that followed gave no clk0 edge. The phases deck starts with ``uic``,
  so vb started at 0 V, and the 500 fF bypass takes about 12 ns to charge on the DAC current, far
  beyond the deck's 9.6 ns. The run was stopped after 88 CPU-minutes. The bench now finds vb from an operating point of
  the reference and the DAC alone at the seed's code and starts vb there. Dropping ``uic`` instead
  was tried on seed 2, whose operating point then failed. The phases bench and the loop bench start
  with ``uic`` too, and all three now take vb's start from ``trim.dac_start``.

  The seeds whose trim had finished were then run again with the fixed deck (the stopped run's lock
  tests reused by a standalone script, schematic, tt, code at 4/16):

  .. list-table::
     :header-rows: 1

     * - Seed
       - Window
       - Code
       - quad_error_deg
       - duty_min_pct
       - duty_max_pct
       - Core of 62390d1, quad_error_deg
     * - 1
       - 8 to 18
       - 11
       - 4.73
       - 48.07
       - 51.59
       - 4.46
     * - 2
       - 4 to 11
       - 6
       - 4.99
       - 48.62
       - 51.09
       - 3.94
     * - 3
       - 5 to 15
       - 8
       - 1.12
       - 49.64
       - 50.09
       - 2.03
     * - 4
       - 7 to 17
       - 10
       - 4.61
       - 48.09
       - 51.56
       - 2.96
     * - 5
       - 6 to 13
       - 8
       - 1.78
       - 49.09
       - 50.69
       - 2.31
     * - 6
       - 9 to 23
       - 13
       - 0.46
       - 49.72
       - 49.98
       - 0.33
     * - 7
       - 5 to 12
       - 7
       - 1.43
       - 49.44
       - 50.31
       - 1.23
     * - 9
       - 7 to 17
       - 10
       - 4.19
       - 48.58
       - 51.15
       - 2.40
     * - 11
       - 7 to 14
       - 9
       - 1.77
       - 49.04
       - 50.64
       - 1.20
     * - 12
       - 6 to 16
       - 9
       - 7.37
       - 47.90
       - 51.84
       - 3.69

  On these ten seeds the bypassed core is worse than the core of commit 62390d1: five exceed
  3 degrees and seed 12 misses duty_low (47.90 %). The nominal window at 6.4 GHz is 7 to 15, and
  the seeds' windows spread from 4 to 11 up to 9 to 23, mostly at their upper ends. No 30-seed run
  has been made on this core, so quad_error and the duty rows have no 30-seed figures on it.

Thirty seeds on the bypassed core (open)
  The whole bench on commit b3adced (``signoff sim sweeps/mismatch.toml mismatch --corner tt``, six
  seeds side by side, trim lock tests at 4 ps, schematic) took 85.7 CPU-minutes and gave figures for
  26 of the 30 seeds, so the bench failed. The worst quadrature error is 6.41 degrees (seed 12), 17
  of the 26 exceed 3 degrees, and the duty spans 47.04 to 52.60 % (seed 26 misses both duty rows).
  Seeds 3, 6 and 28 stopped in the window search with "no trim code locks near the guess", and seed
  17's placed code ran clk0 at 1.057 GHz. The trim log of seed 3 shows why: codes 5 to 7 lock, and
  at the guessed upper end code 15 counts +1 while code 16 runs ahead (-48), so the search takes
  code 15 for a code that falls behind. The codes just above a window run a pattern of a few unequal
  periods that averages close to a quarter of the input, as code 16 does at ff, and the sign of
  its count says nothing about the side of the window it lies on. Seeds 6 and 12 also found other
  windows than in the ten-seed rerun above (9 to 23 there, a failed search here, and 6 to 16 against
  6 to 15), because that rerun reused lock tests at 2 ps. The bypass moved the ss range but not the
  phases, and a divider that runs cleanly ahead above its window is needed before its trim can be
  trusted under mismatch.
