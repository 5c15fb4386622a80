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

Cost of the exact lock test (open)
  At a 2 ps step one switched run of 87 input cycles took about 70 s of CPU at tt, and a parked run
  about 13 s (``signoff sim signoff/elvquad.toml ilfd --corner tt``, schematic, core of commit
  4dcb7d9). Ten switched runs for the window and about 28 for four bisected edges put the bench
  near 45 CPU-minutes a corner, far over its 10. The coarsest step that keeps the count exact has
  not been measured yet.
