elvquad datasheet
=================

elvquad is a supply-regulated ring PLL that gives four quadrature clocks at 1.4 to 1.6 GHz from a
350 to 400 MHz reference, on the ASAP7 FinFET models at 0.7 V ±5 % from 0 to 105 °C. This is a
pre-layout design: every figure here comes from the schematic netlists in ngspice, or from the
behavioural model where it says so, and names the run that made it. The results table of the
sign-off is in the README.

Operation
---------

The loop runs at N = 16. A TSPC phase-frequency detector drives a 28 uA current-steering pump into a
passive filter (1 kOhm, 200 pF, 5 pF). The filter voltage vctrl sets, through a unity-gain regulator,
the supply of a three-stage slvt inverter ring (L = 40 nm) that runs at 5.6 to 6.4 GHz, so the ring's
gain is its supply sensitivity. A 3-bit capacitor band on each ring node sets the range. An AC-coupled,
self-biased buffer squares the ring's output to full swing and drives two loads: a gated TSPC
divide-by-16 prescaler, which the control logic counts, and the tail of the injection-locked divider.

The divider is a two-stage differential ring. Each cell is an NMOS pair with a cross-coupled PMOS load,
and both cells share one source node. The injection enters that node through a common-gate NMOS tail
whose gate is set by a 5-bit current DAC and whose source the buffer drives. Since both cells see the
injection in phase, which is the optimum for a divide-by-4, the four outputs are quadrature at a
quarter of the ring frequency. Two differential-to-CMOS converters turn them into clk0 to clk270, each
of which drives the PHY's clock spine (an INVx8_ASAP7_75t_R and 20 fF). A TSPC divide-by-4 on clk0
closes the loop, and dummy copies on the other three phases keep the loads equal.

What changed from the 1.2 V original
------------------------------------

The divider follows "A Ring-Type ILFD with Locking Range of 91% for Divide-by-4 and 40% for
Divide-by-8 with Quadrature Outputs" (sections 3.2 and 3.3), which was designed at 1.2 V in 90 nm CMOS
with a fixed 0.6 V tail bias and a sine injection source. Three things had to change at 0.7 V.

Tail headroom
  With the outputs swinging down to about 0.2 V and the shared source node near 0.1 V, the tail keeps
  only about 60 to 100 mV. A tail biased as a current source in saturation, as in the original, has no
  room left, so we use the tail as a switch whose on-current is set by its gate.

Rail-to-rail injection in place of a sine source
  The ring's buffer drives the tail's source from rail to rail. While the source is low, the tail
  conducts and pulls the shared node down; while it is high, the tail is off. A full-swing edge gives
  the strongest fourth harmonic of the tail current for the headroom available, and the buffer
  isolates the ring from the divider's load.

A trimmed tail bias in place of a fixed one
  A fixed gate voltage leaves the divider's free-running frequency, and so the centre of its locking
  range, to move with process and temperature by far more than the locking range allows. The 5-bit
  DAC sets the tail's gate through a diode-connected replica of the tail, so the tail is set by
  current, and the control logic trims the code (coarse with the injection parked, fine with it
  switched, taking the middle of the codes that hold lock).

Closed loop
-----------

The loop bench runs the whole transistor deck (ip/elvquad.sp with every block, control inputs
through kit inverters, each clock loading an INVx8_ASAP7_75t_R and 20 fF) at 400 MHz. It picks the
band and the trim code with its own short fits, finds the lock voltage on a subdeck of regulator, ring
and buffer with the pump off, presets vctrl and the Cz node to it, and starts ref about 150 ps ahead
of fb. The figures below are from the sign-off run of commit 690e90f (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Error, last ten cycles (ps)
     - Drift (ps)
     - Power (mW)
     - Band, trim
     - Kvco near lock (GHz/V)
   * - tt
     - 145.2
     - 1.44
     - 0.017
     - 1.85
     - 2, 14
     - 42.6
   * - ss
     - 147.9
     - 4.10
     - 0.049
     - 1.58
     - 1, 11
     - 32.7
   * - ff
     - 143.4
     - 0.20
     - 0.009
     - 2.42
     - 6, 15
     - 41.9

Note that Kvco near lock is 33 to 43 GHz/V, not the planned 25 GHz/V, so the first-cut loop is wider
and peaks more than the plan's linear model (the error overshoots to about -300 ps after the 145 ps
step at tt, ``doc/plots/lock_tt.png``). The bandwidth and peaking rows wait for the fitted model.

Divider
-------

The divider's locking range is reported, as in the paper, as a percentage of its centre input
frequency, and its figure of merit is that range in GHz over the divider's own power in mW (divider
and trim DAC, locked at 6.05 GHz). The figures come from the ilfd bench
(``signoff sim signoff/elvquad.toml ilfd --corner <c>``, schematic), after the trim that the
control logic would make at 6.05 GHz, with the injection through the ring's buffer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock (GHz)
     - Range (%)
     - FoM (GHz/mW)
     - Parked to switched
     - Trim code
   * - tt
     - 5.43 to 7.98
     - 37.9
     - 84.7
     - 1.64
     - 13
   * - ss
     - 5.50 to 6.68
     - 19.4
     - 51.9
     - 1.77
     - 9
   * - ff
     - 5.58 to 8.58
     - 42.5
     - 81.0
     - 1.55
     - 16

The lower edge misses 5.3 GHz at every corner, because the logic's middle-code trim lands the lock
centre 6 to 11 % above 6.05 GHz, and at ss the range falls short of the 6.8 GHz edge too. Both rows
are open (see the design failures).

The parked divider runs 55 to 77 % faster than the
switched one, because the tail conducts all the time when parked, so the coarse trim alone would
leave the divider far from lock. The fine trim with the injection switched is what centres it.

Held at its trim and moved to the far end of the temperature range, the divider keeps lock only over
about 5.95 to 6.15 GHz at tt and ff (to 105 °C), and 4.21 to 6.34 GHz at ss (to 0 °C). A one-time trim
therefore does not survive a large temperature change, and the logic's AUTO_RECAL is needed.

Bench run time
--------------

Each bench was timed once at ss, the slowest corner, in its own ``signoff sim signoff/elvquad.toml
BENCH --corner ss`` run, one ngspice thread each. The figures are user CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at ss
     - What dominates
   * - vco
     - 4.2 min
     - 24 short runs, eight bands at three points of the window
   * - pfdcp
     - 3.7 min
     - the window's 18 pumps and the static-error sweep
   * - phases
     - 6.2 min
     - the trim search (7 runs), then 20 output cycles at 1 ps
   * - ilfd
     - 12.2 min
     - coarse and fine trim at 6.05 GHz, then the staged chirps
   * - loop
     - 25.1 min
     - the 300 ns run of the whole deck (about 470 devices) at a 3 ps step

The loop bench was timed on the deck that started from the operating point with ref at 8 ns. The
current deck starts from initial conditions with ref at 15 ns, which adds about 2 % to the run. The
loop bench is given 45 minutes. With five to seven other simulations on the machine, the ff loop run took 29.5
minutes of wall time. The whole of CI (commit 690e90f) took 37.8 minutes on eight cores.

Plots
-----

``doc/plots/tuning_tt.png`` shows the oscillator's bands on the calibration window and
``doc/plots/lock_tt.png`` the lock transient, both at tt from the schematic. They are written by
``tools/plots.py`` from the sign-off run's bench outputs (``make datasheet``).
