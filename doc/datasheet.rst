elvquad datasheet
=================

elvquad is a supply-regulated ring PLL that gives four quadrature clocks at 1.4 to 1.6 GHz from a
350 to 400 MHz reference, on the ASAP7 FinFET models at 0.7 V ±5 % from 0 to 105 °C. This is a
pre-layout design: every figure here comes from the schematic netlists in ngspice, or from the
behavioural model where it says so, and names the run that made it. Results gives every row of the
specification at each condition, with its margin.

Operating conditions
--------------------

Every row is judged at the three corners below. The ss corner is hot and the ff corner cold, the
worst cases for the divider and the logic. The ring runs near threshold, where it is faster hot than
cold, so its rows, the bandwidth, the peaking and the cold start are also judged at its own slowest
and fastest conditions, ss at 0 °C and ff at 105 °C. Resistors and capacitors are ideal and scale with
the corner, and every local net carries a wire capacitor, doubled under Doubled wire loads in place
of layout.

.. list-table::
   :header-rows: 1

   * - Condition
     - Process
     - VDD (V)
     - Temperature (°C)
     - R and C
     - Wire load a net (fF)
   * - tt
     - typical
     - 0.700
     - 25
     - nominal
     - 0.15
   * - ss
     - slow
     - 0.665
     - 105
     - +15 %
     - 0.15
   * - ff
     - fast
     - 0.735
     - 0
     - -15 %
     - 0.15
   * - ss at 0 °C
     - slow
     - 0.665
     - 0
     - +15 %
     - 0.15
   * - ff at 105 °C
     - fast
     - 0.735
     - 105
     - -15 %
     - 0.15

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Condition
   * - Supply (VDD)
     - 0.665
     - 0.700
     - 0.735
     - V
     - one supply for the analog core and the logic
   * - Temperature
     - 0
     -
     - 105
     - °C
     -
   * - Reference (ref)
     - 350
     -
     - 400
     - MHz
     - square wave from an INVx2_ASAP7_75t_R, PLACE_SIXTEENTHS written to 8 below 375 MHz
   * - Ring
     - 5.6
     -
     - 6.4
     - GHz
     - 16 times the reference
   * - Outputs (clk0 to clk270)
     - 1.4
     -
     - 1.6
     - GHz
     - four phases, each into an INVx8_ASAP7_75t_R and 20 fF of clock spine
   * - Bias current (iref)
     -
     - 10
     -
     - uA
     - into the chip's bias mirror
   * - Threshold mismatch
     -
     - 20
     -
     - mV
     - sigma of a one-fin device, over the square root of the fins, 30 fixed seeds at tt

Operation
---------

The loop runs at N = 16. A TSPC phase-frequency detector drives a 23.2 uA current-steering pump into a
passive filter (1 kOhm, 200 pF, 5 pF). The filter voltage vctrl sets, through a regulator with a gain
of 1.2, the supply of a three-stage slvt inverter ring (L = 40 nm) that runs at 5.6 to 6.4 GHz, so the
ring's gain is its supply sensitivity. A 3-bit capacitor band on each ring node sets the range. An AC-coupled,
self-biased buffer squares the ring's output to full swing and drives two loads: a gated TSPC
divide-by-16 prescaler, which the control logic counts, and the tail of the injection-locked divider.

The divider is a two-stage differential ring. Each cell is an NMOS pair with a cross-coupled PMOS load,
and both cells share one source node. The injection enters that node through a common-gate NMOS tail
whose gate is set by a 5-bit current DAC and whose source the buffer drives. Since both cells see the
injection in phase, which is the optimum for a divide-by-4, the four outputs are quadrature at a
quarter of the ring frequency. Two differential-to-CMOS converters turn them into clk0 to clk270, each
of which drives the PHY's clock spine (an INVx8_ASAP7_75t_R and 20 fF). A TSPC divide-by-4 on clk0
closes the loop, and dummy copies on the other three phases keep the loads equal.

Signal interface
----------------

The top level, ``ip/elvquad.sp``, is a subcircuit with the ports below. Every control input comes
from the control logic on the reference clock, and every bench drives it through a kit inverter.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Meaning
   * - ref
     - in
     - ref
     - reference clock, 350 to 400 MHz, from a kit inverter
   * - iref
     - in
     - analog
     - 10 uA reference current into the chip's bias
   * - fb
     - out
     - fb
     - loop divider output (clk0/4), to the detector and the logic
   * - pre
     - out
     - pre
     - prescaler output (ring/16), to the logic
   * - clk0, clk90, clk180, clk270
     - out
     - clk
     - quadrature clocks at 1.4 to 1.6 GHz, each into the PHY's clock spine
   * - b0 to b2
     - in
     - ref
     - ring band, a higher code is slower
   * - t0 to t4
     - in
     - ref
     - divider tail trim
   * - preset
     - in
     - ref
     - holds vctrl at VDD/2
   * - preset_high, preset_low
     - in
     - ref
     - with preset, hold vctrl at VDD/2 + 25 mV or VDD/2 - 25 mV (at 0.7 V, in proportion to VDD)
   * - preset_half
     - in
     - ref
     - with preset_high or preset_low, move vctrl half as far from VDD/2
   * - cp_en
     - in
     - ref
     - pump enable
   * - reg_en
     - in
     - ref
     - regulator enable
   * - inj_en
     - in
     - ref
     - injection enable, low parks the divider
   * - pre_en
     - in
     - ref
     - prescaler enable
   * - ring_tap
     - out
     - ring
     - the first ring tap (ringtap), which the logic samples on fb
   * - ring_tap90
     - out
     - ring
     - the second ring tap, a quarter ring cycle after ring_tap (0.233 to 0.265 cycles between
       transitions), which the logic samples on fb
   * - vdd, vss
     - supply
     - 
     - 0.7 V +-5 % and ground

Each block is one subcircuit in ``ip/``. Every block but vco also has vdd and vss, and vco takes its
supply from vreg.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Domain
     - Function
   * - pfd
     - ref, fb in; up, upb, dn, dnb out
     - ref, fb
     - TSPC detector with a delayed reset
   * - cp
     - up, upb, dn, dnb, en, ibias in; vctrl inout
     - analog
     - 23.2 uA steering pump with a replica amplifier on the dump
   * - lpf
     - vctrl inout; preset, preset_high, preset_low, preset_half in
     - analog
     - 1 kOhm, 200 pF, 5 pF, and the preset to VDD/2, either edge of the calibration window or halfway to it
   * - reg
     - vctrl, en, ibias in; vreg out
     - analog
     - regulator with a gain of 1.2 (a 100 and 500 Ohm divider), the ring's supply
   * - vco
     - vreg, b0 to b2 in; out, ring1, ring2 out
     - ring
     - three-stage ring with its band capacitors
   * - ringtap
     - ring1, ring2 in; tap, tap90 out
     - ring
     - two capacitive sums of ring1 and ring2 with level restore, a quarter ring cycle apart
   * - injbuf
     - in, inj_en in; inj out
     - ring
     - AC-coupled buffer, full-swing edges into the divider's tail
   * - prescaler
     - in, en in; out
     - ring, pre
     - gated TSPC divide-by-16
   * - trimdac
     - t0 to t4, ibias in; vb out
     - analog
     - 5-bit tail current DAC into the tail's replica
   * - ilfd
     - inj, vb in; ip, in, qp, qn out
     - clk
     - injection-locked divide-by-4
   * - qbuf
     - inp, inn in; outp, outn out
     - clk
     - differential-to-CMOS converter and spine driver
   * - fbdiv
     - in in; out
     - clk, fb
     - TSPC divide-by-4 on clk0
   * - bias
     - iref in; icp, ireg, idac out
     - analog
     - 10 uA mirror for the pump, regulator and DAC

Control logic interface
-----------------------

The control logic, elvquad_ctrl (rtl/elvquad_ctrl.sv), runs on the reference clock and drives every
control input of the analog top level. Its ports and registers are below, and its operation is
described under Control logic.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Meaning
   * - ref_clk
     - in
     - ref
     - reference clock, 350 to 400 MHz
   * - rst_n
     - in
     - asynchronous
     - active-low reset, released through two flops in each clock domain
   * - fb
     - in
     - fb
     - loop divider output, clocks its Gray counter and the slip test
   * - pre
     - in
     - pre
     - prescaler output (ring/16), clocks its Gray counter
   * - ring
     - in
     - ring
     - the first ring tap (ring_tap), sampled on fb's rising edge through two flops
   * - ring90
     - in
     - ring
     - the second ring tap (ring_tap90), sampled on fb's rising edge through its own two flops
   * - reg_addr[3:0], reg_wdata[15:0], reg_we
     - in
     - ref
     - register write port
   * - reg_rdata[15:0]
     - out
     - ref
     - read data, combinational from reg_addr
   * - band[2:0]
     - out
     - ref
     - ring band, a higher code is slower (reset 4)
   * - trim[4:0]
     - out
     - ref
     - divider tail trim (reset 16)
   * - preset
     - out
     - ref
     - holds vctrl at VDD/2 (reset 1), also in HOLD and FAIL
   * - preset_high, preset_low
     - out
     - ref
     - with preset, hold vctrl at the window's upper or lower edge for an end band (reset 0)
   * - preset_half
     - out
     - ref
     - with preset_high or preset_low, hold vctrl halfway to that edge (reset 0)
   * - cp_en
     - out
     - ref, fb
     - pump enable (reset 0), low in HOLD and FAIL and while the reference is missing
   * - reg_en
     - out
     - ref
     - regulator enable (0 in reset)
   * - inj_en
     - out
     - ref
     - injection enable, low parks the divider (reset 0)
   * - pre_en
     - out
     - ref
     - prescaler enable (reset 1), low in HOLD and FAIL
   * - lock
     - out
     - ref, fb
     - lock flag, low while the reference is missing
   * - lost
     - out
     - ref, fb
     - sticky loss of lock, also set when the reference stops
   * - cal_fail
     - out
     - ref
     - calibration failure, held until reset or RECAL

The registers are 16 bits wide.

.. list-table::
   :header-rows: 1

   * - Address
     - Field
     - Bits
     - Reset
     - Meaning
   * - 0 CTRL
     - AUTO_RECAL
     - 0
     - 1
     - rerun calibration after a loss of lock
   * - 0 CTRL
     - BAND_OVERRIDE
     - 1
     - 0
     - skip the band search and use OVERRIDE.band
   * - 0 CTRL
     - TRIM_OVERRIDE
     - 2
     - 0
     - skip the coarse and fine trim and use OVERRIDE.trim
   * - 0 CTRL
     - RECAL
     - 3
     - 0
     - write 1 to restart calibration, reads 0
   * - 1 OVERRIDE
     - band, trim
     - 2:0, 12:8
     - 4, 16
     - codes used under the overrides
   * - 2 STATUS
     - LOCK, LOST, CAL_FAIL
     - 0, 1, 2
     - 0
     - LOST is cleared by writing 1 to bit 1
   * - 2 STATUS
     - WANDER
     - 3
     - 0
     - the last lock test saw both ring taps move, cleared by RECAL
   * - 2 STATUS
     - CAUSE
     - 6:4
     - 0
     - 1 no band brackets the target or lies within reach of it, 2 no agreement in acquire or a second slip there, 3 no
       locked code in the anchor search or at a window end, 4 window at a code end, 5 no lock after
       the fine trim
   * - 2 STATUS
     - STATE
     - 11:8
     - 0
     - sequencer state
   * - 3 RESULT
     - band, trim
     - 2:0, 12:8
     - 4, 16
     - codes in use
   * - 4 WINDOW
     - low, high
     - 4:0, 12:8
     - 0
     - the fine trim's lock window
   * - 5 COUNT_WINDOW
     - length
     - 9:0
     - 128
     - reference cycles in each coarse-trim and band window
   * - 6 SETTLE_WAIT
     - length
     - 11:0
     - 352
     - reference cycles of wait before the fine trim
   * - 7 TRIM
     - TRIM_TARGET
     - 11:0
     - 211
     - fb edges in a COUNT_WINDOW (211/128)
   * - 7 TRIM
     - PLACE_SIXTEENTHS
     - 15:12
     - 4
     - placement fraction in sixteenths of the window, 4 for references from 375 MHz and 8 below
   * - 8 REACH
     - FAST_REACH
     - 7:0
     - 54
     - band 0's reach below the target, in 512ths of COUNT_WINDOW
   * - 8 REACH
     - SLOW_REACH
     - 15:8
     - 59
     - band 7's reach above the target, in 512ths of COUNT_WINDOW

Addresses 0 to 8 are registers, and bits that the table does not list read 0. The coarse-trim and
band counts are kept in 13 bits that saturate at 8191, above any TRIM_TARGET (up to 4095) and any
count over a COUNT_WINDOW (up to 1023), so no writable setting wraps a count. A COUNT_WINDOW of 0 ends
calibration with cause 1. Addresses 9 to 15 read
0 and ignore writes. A count lies within a reach when its distance from COUNT_WINDOW is less than
COUNT_WINDOW times the field over 512, rounded down, which leaves one count for the count's own
resolution. The reach reset values are the measured edge presets' pull at each end's worst condition,
band 0 at ss and band 7 at ff at 105 °C (vco bench on commit e447f28 and ``make preset-levels`` on
commit 4852b3a, schematic). Writes
are ignored in reset and for two reference cycles after its release. A write to COUNT_WINDOW,
SETTLE_WAIT, TRIM or the overrides takes effect at the next step that reads the field, so these are
written while the sequencer is in FAIL or HOLD, or just before RECAL. The same holds for REACH. STATE
reads 0 coarse, 1 coarse zero, 2 band, 3 band zero, 4 anchor, 5 acquire, 6 settle, 7 fine low, 8 fine
high, 9 place, 10 lock, 11 locked, 12 hold, 13 fail and 14 edge.

Results
-------

The table below gives every row of the specification at each condition where the sign-off judges
it, with its margin. Rows marked stretch are printed and gate nothing. A row missed or not yet
measured stays on the pending list (signoff/pending) with its reason, and the sections that follow
give the figures behind each block's rows. The table is written by ``tools/corner_table.py`` from the
sign-off's values (``make datasheet``).

.. include:: results.rst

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
  switched, placing the code at a fixed fraction of the window of codes that hold lock).

G'm/Gm below 1 by a wide margin
  The original sets the cross-coupled load's G'm slightly below the input pair's Gm at its one fixed
  bias, and the specification's overview asks for the same. Our tail current runs from about 0.2 mA at
  code 0 to 1.2 mA at code 31 (about 67 uA a code at tt, less than the 96 uA a DAC step that the
  replica's ratio gives, because the tail keeps only about 80 mV), and the divider must oscillate at
  every code that the trim visits. Loads near 0.9 narrowed the locking range, and at 0.75 the parked
  divider latched at ff below code 6, where the coarse trim searches. The loads therefore have 104
  fins against the pairs' 208, carry the same current at twice the density and a lower gm/ID, and
  G'm/Gm at the placed code is 0.62 at tt (code 6), 0.57 at ss (code 8) and 0.67 at ff (code 4). It
  falls from 0.69 to 0.75 at code 0 to 0.55 to 0.61 at code 31, highest cold (``make gm-ratio``,
  ``sizing/tables/gm_ratio.csv``, commit 4884546, schematic operating points with the tail on). A lower
  ratio also helps matching, because a cell switches on the difference between its pair's and its
  load's current, so a load's current error weighs less (design review DR-21).

Tail gate's ripple on the trim
  The 384-fin tail's gate kicks the DAC's vb at each injection edge. The ilfd bench prints the ripple
  at the placed code over its counted cycles: 7.9 mV at tt, 6.6 mV at ss and 9.9 mV at ff (ilfd bench
  debug runs on commits a717cc6 and 2acf7be, schematic). The ripple lowers the tail's mean current and
  so the lock edges. A 1 pF bypass in place of 500 fF raises the smaller spare by 0.05 to 0.08 GHz, but
  2 pF leaves only 0.25 GHz of upper spare at ff and 5 pF stalls the ff divider's downward chirp, so
  the bypass stays at 500 fF (``make ilfd-bypass``, doc/failures.rst).

Divider
-------

The divider's locking range is reported, as in the paper, as a percentage of its centre input
frequency, and its figure of merit is that range in GHz over the divider's own power in mW (divider
and trim DAC, locked at its trim frequency). The core has 208-fin pairs and 104-fin loads at 40 nm, a 384-fin
tail and 56 fF on each output, and the injection buffer's later stages are three times the size they
had with the earlier 16-fin core, while its first stage, which loads the ring, stayed. The core was
sized from the contribution table below. The loads are smaller than the pairs would suggest, because
160-fin loads held the parked latch at ff below code 6. With 104 fins the parked divider runs from
code 3 at ff and holds still at codes 0 to 2, where the trim never parks it (its ff search visits
codes 16, 8, 4, 6 and 7). The DAC holds 500 fF on vb, because each
injection edge kicked the tail's gate by about 0.13 V through its gate capacitance and left the ff
divider without a steady pattern at some codes. Its three low bits switch binary sources of one, two
and four steps, and its two high bits switch three equal units of eight steps, one more at each
carry, so every step adds current under mismatch. The sources are rvt devices in weak inversion at
128 fins a step, and a 4 uA step into a 16-fin replica (a twenty-fourth of the tail) gives the tail 96 uA
a code over a 192 uA floor, within 1.3 % of the binary DAC that it replaced at every code and corner
(``make dac-steps`` on commit 0cc9d60). The DAC draws 52 uA at code 8 and 143 uA at code 31 at tt. A
5-fin device pulls ibias down for about 0.3 ns after a supply step, because the sources' 160 fF of
gate would otherwise hold it near vdd for 3 ns and delay the divider's start.

The bench trims at 5.6 and 6.4 GHz, where the ring runs at the two ends of the reference range, by
the logic's anchored rule: the coarse code from parked runs, the nearest code that locks as the anchor,
the window stepped outward from it, and the code placed at the window's low end plus
PLACE_SIXTEENTHS/16 of its width, 8/16 at 5.6 GHz and 4/16 at 6.4 GHz as the host sets it (Control
logic). A code locks only with zero count difference over 64 output cycles after 20 settle cycles and
with every counted output edge within a quarter input period of the edges' mean phase. Each placed
code's lock edges are then bracketed at 4 ps from a chirp's slip and finished at 2 ps to 20 MHz, and
the rows ilfd_low and ilfd_high take the worse edge of the two codes. The table is from ``signoff sim
signoff/elvquad.toml ilfd --corner <c>`` on the files of commit eb37368 (schematic), at 11.5, 11.4 and
23.2 CPU-minutes at tt, ss and ff. The tt and ss runs were made before the chirp's rerun after a late
start was added, and every chirp there made 22 or more output edges before its hold ended, so none
would have rerun. The codes beyond the window are the first failing code on each side, a visible
slip or a pattern that counts zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference, MHz (ring, GHz)
     - Coarse, anchor, window, code
     - Lock (GHz)
     - Range (%)
     - FoM (GHz/mW)
     - Spare below 5.3 and above 6.8 GHz (GHz)
     - Slope ratio, centring fraction
     - Codes beyond the window, low and high (count)
     - Parked to switched
   * - tt
     - 350 (5.6)
     - 8, 8, 4 to 8, 6
     - 4.426 to 7.462
     - 51.1
     - 12.9
     - +0.874, +0.662
     - 0.63, 0.39
     - slip (92), slip (63)
     - 1.35
   * - tt
     - 400 (6.4)
     - 10, 10, 5 to 12, 7
     - 4.771 to 8.038
     - 51.0
     - 12.6
     - +0.529, +1.238
     - 0.45, 0.31
     - slip (86), pattern (-1)
     - 1.36
   * - ss
     - 350 (5.6)
     - 8, 8, 5 to 11, 8
     - 4.735 to 7.190
     - 41.2
     - 9.3
     - +0.565, +0.390
     - 0.54, 0.35
     - slip (69), slip (-46)
     - 1.59
   * - ss
     - 400 (6.4)
     - 10, 10, 7 to 14, 9
     - 5.029 to 7.666
     - 41.5
     - 9.3
     - +0.271, +0.866
     - 0.49, 0.33
     - slip (54), slip (-40)
     - 1.58
   * - ff
     - 350 (5.6)
     - 7, 6, 2 to 6, 4
     - 4.290 to 7.475
     - 54.2
     - 15.6
     - +1.010, +0.675
     - 0.70, 0.41
     - slip (21), slip (138)
     - 1.16
   * - ff
     - 400 (6.4)
     - 9, 9, 3 to 9, 5
     - 4.751 to 8.261
     - 53.9
     - 15.3
     - +0.549, +1.461
     - 0.49, 0.33
     - slip (14), slip (84)
     - 1.18

Every divider row is met at both ends of the reference range at every corner, and half a code's move
of either edge plus 20 MHz fits inside the spare at each end (at ss 0.145 GHz against 0.271 GHz at
the low end with a 400 MHz reference and 0.247 GHz against 0.390 GHz at the high end with 350 MHz,
design review DR-22). The window follows 16 f_ref and moves two to three codes over the reference
range, while the codes that lock from 5.3 to 6.8 GHz stay where they are (8 and 9 alone at ss), so the
placement follows the reference: with PLACE_SIXTEENTHS at 4 the 5.6 GHz windows place codes 5, 7 and
3, which hold lock only up to 6.843, 6.703 and 6.633 GHz (the bench on the files of commit cd04827),
and no one fraction finds 8 or 9 in both ss windows. The bench trims at the two ends only. Between
them the switch at 375 MHz rests on the windows of the earlier 6.05 GHz trim (a 378 MHz reference),
which placed codes 6, 8 and 4 with the reset value (ilfd bench on commit e0aee84), and no transistor
run trims just below 375 MHz with 8/16. The wider ss range came from fixed output
capacitance against the core's own device capacitance, at the price of power: the FoM fell from 44.4
to 12.8 GHz/mW at tt (sign-off run of commit c5032b1 on the 16-fin core), and the divider with its DAC
takes 0.24, 0.26 and 0.20 mW at tt, ss and ff, within its 0.5 mW budget. The parked-to-switched ratio
moves from 1.16 at ff to 1.59 at ss, and TRIM_TARGET 1.65 leaves the coarse code inside the window at
tt and ss and at ff with a 400 MHz reference, and one code above it at ff with 350 MHz. At ff the codes
above the window count behind, which the anchored search steps back from. At tt and 6.4 GHz the code
above the window (code 13) runs a pattern that counts -1, which the count rejects. At ff and 5.6 GHz
the 4 ps lock test reads code 4 with a three-cycle pattern of 0.123 input periods, which lock tests of
the same deck at 2 and 1 ps do not show (0.0008 and 0.00004 input periods, standalone runs of
``trim.Divider``), so its downward chirp reads a slip at once and only seeds the held search.

The trim's lock tests run at a 4 ps step. On the codes next to each window end and on held
frequencies next to each edge of the placed code, we compared the first trim deck (bare converter
outputs, kit inverters on the trim bits, 2 ps) with today's at 4 ps (core of commit 62390d1,
schematic, tt runs reusing the ilfd bench's decks and ss decks written by ``trim.deck``). A count is
the input edges over the 64 counted output cycles less 256, so a positive count falls behind and zero
is locked. Every trim decision is the same, but near the upper edge 4 ps slips where 2 ps locks, so
the bench finishes its held edges at 2 ps.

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

Held at its trim and moved to the far end of the temperature range, the divider keeps lock from
5.07 to 7.15 GHz at tt (to 105 °C), from 4.43 to 6.92 GHz at ss (to 0 °C) and from 5.02 to 7.02 GHz
at ff (to 105 °C), edges found to 80 MHz (sign-off run of commit 546b7f8). These edges cost about a
quarter of the bench and feed stretch rows only, so they now run outside CI (``make ilfd-drift``).

Driven from the regulated ring itself near both edges (``make ilfd-real-ring``, tt, code 6, on the
core of commit 62390d1 before the bypass), the divider locked down to 4.588 GHz and up to 6.834 GHz,
0.18 % below and 1.10 % above the edges with the sine stand-in. That run was not repeated on the
bypassed core.

Oscillator over temperature
---------------------------

The ring runs near threshold, where a FinFET is faster hot than cold. Its slowest case within 0.7 V
±5 % and 0 to 105 °C is therefore ss at 0 °C and its fastest ff at 105 °C, not the ss and ff corners,
which are set hot and cold for the divider and the logic. The vco, bandwidth, peaking and cold-start
rows are judged at those two conditions too.

At a unity-gain regulator the ring sat at 0.35 V, and band 7's frequency at the preset moved 3.1 times
from ss at 0 °C to ff at 105 °C, while one condition's eight bands spanned only 2.0 to 2.6 times. At
ff at 105 °C the slowest band made 6.84 GHz at the preset and 6.03 GHz at the window's low edge
(vco bench on commit 833dabb, schematic). We now run the ring further above threshold: the regulator
feeds back vreg through a 100 and 500 Ohm divider, so vreg is 1.2 times vctrl (1.16 to 1.19 over the
window, because the loop's own gain is finite) and sits at 0.40 to 0.45 V. A unit ring's spread from
its slowest to its fastest condition falls from 2.33 times at 0.34 V to 1.97 times at 0.42 V
(``sizing/tables/ring_spread.csv``, written by ``sizing/ring_spread.py``). The band is also wider and
no longer binary: a fixed 52.7 fF on each node and units of 19.2, 41.7 and 90.8 fF, set so that both
end bands keep about six counts to spare. The regulator's amplifier runs at 1.2 mA for its noise on
vreg, and the ring and regulator draw about 3.5 mA at tt.

Each end band is taken by the logic only while its count lies within that end's reach of the target
(Control logic). The reach is what 25 mV of vctrl moves that band at its lowest Kvco over the
conditions where it lies beyond its end of the range, less one count. The table gives the bands on
the calibration window at the five conditions (``signoff run`` of commit 14037cd, schematic). Counts
are of the prescaler over 128 reference cycles, 128 at the target.

.. list-table::
   :header-rows: 1

   * - Condition
     - Band 0 at VDD/2 (GHz)
     - Band 7 at VDD/2 (GHz)
     - Lowest, highest on the window (GHz)
     - Least overlap (%)
     - Band 0 up, band 7 down (GHz/V)
     - vreg (V), ring current (mA)
     - CPU-min
   * - ss at 0 °C
     - 5.959
     - 2.169
     - 1.782, 6.985
     - 15.06
     - 41.1, 15.5
     - 0.395, 0.68
     - 1.49
   * - ss, 105 °C
     - 6.331
     - 2.346
     - 2.037, 7.114
     - 6.22
     - 31.3, 12.4
     - 0.399, 0.75
     - 1.44
   * - tt, 25 °C
     - 9.167
     - 3.622
     - 3.088, 10.420
     - 10.64
     - 50.1, 21.3
     - 0.420, 1.08
     - 1.63
   * - ff, 0 °C
     - 13.550
     - 5.906
     - 5.085, 15.216
     - 10.73
     - 66.6, 32.8
     - 0.442, 1.65
     - 2.12
   * - ff at 105 °C
     - 13.353
     - 5.935
     - 5.302, 14.604
     - 5.22
     - 50.0, 25.3
     - 0.447, 1.71
     - 2.07

Band 0 lies below 6.4 GHz at ss and at ss at 0 °C, where it moves up by 31.3 GHz/V at the least, and
band 7 lies above 5.6 GHz at ff and at ff at 105 °C, where it moves down by 25.3 GHz/V at the least.
The reach is what the edge preset itself moves the band at that worst condition. The preset lands at
+21.8 mV at ss and at -25.5 mV at ff at 105 °C (``make preset-levels`` on commit 4852b3a, schematic),
so band 0 moves 0.681 GHz and band 7 0.647 GHz. That sets the REACH register's reset values at 54 and
59 in 512ths, 12 counts below the window for band 0 (counted at 6.4 GHz) and 13 above it for band 7
(at 5.6 GHz). Band 0 counts 119.2 at 400 MHz at ss at 0 °C and band 7 135.7 at 350 MHz at ff at
105 °C, so band 0 keeps 3.2 counts to spare and band 7 5.3. Band 7 tunes
least at ss (12.4 GHz/V near 2.3 GHz), where it is never an end band, so its reach is not taken there.
``doc/plots/bands_conditions.png`` shows every band at the five conditions.

Ring taps
---------

The logic's wander detector samples two taps of the ring on fb, and they must sit a quarter ring cycle
apart at every corner, on both edges. A delay stage at VDD cannot do that, because its delay is fixed
while the ring's period moves with the corner and the band. We therefore take both taps from the ring
itself. ring1 and ring2 sit a third of a cycle apart, and each tap sums them through a pair of
capacitors (1.45 fF from one node and 0.55 fF from the other), mirrored between the two taps. The two
sums then lie a quarter cycle apart in phase whatever the period. Each sum is restored to full swing
by a self-biased inverter (200 kOhm feedback, as in the ring's buffer) and two more inverters, the same
for both taps, so their delay drops out of the spacing. The capacitors put 2 fF on ring1 and ring2,
as the buffer's coupling capacitor does on out, so the three ring nodes stay equally loaded. The
ratio and fins come from ``sizing/tables/tap_spacing.csv`` (``python3 sizing/tap_spacing.py``).

The vco bench runs the ring with its taps at the band and vctrl that its band table gives for 5.6
and 6.4 GHz and measures every gap from a transition of one tap to the next transition of the other,
each against its own ring cycle. The table gives the least and greatest gap and the widest stretch
between two transitions of one tap over both frequencies (vco bench on commit 701185a, schematic;
the sign-off run of commit f0cdb3a printed the same figures to within 0.0005 cycles).
The band table above is measured without the taps. Their 2 fF slows the ring by 0.4 to 1.1 %, so the
runs aimed at 6.4 GHz run at 6.33 to 6.37 GHz. Both taps draw 39 to 111 uA from VDD, mostly in the
self-biased first stages.

.. list-table::
   :header-rows: 1

   * - Condition
     - Least gap (cycles)
     - Greatest gap (cycles)
     - Widest stretch (cycles)
   * - tt, 25 °C
     - 0.242
     - 0.258
     - 0.512
   * - ss, 105 °C
     - 0.233
     - 0.265
     - 0.516
   * - ff, 0 °C
     - 0.244
     - 0.259
     - 0.511
   * - ss at 0 °C
     - 0.240
     - 0.262
     - 0.513
   * - ff at 105 °C
     - 0.234
     - 0.265
     - 0.514

The earlier tap, a chain of kit inverters on the buffer's output with 5 fF on one node, delayed its
rising and falling edges differently (57.5 and 42.2 ps at ss), and its transitions came as close as
0.13 cycles (design review DR-39).

Closed loop
-----------

The loop bench runs the whole transistor deck (ip/elvquad.sp with every block, control inputs
through kit inverters, each clock loading an INVx8_ASAP7_75t_R and 20 fF) at 400 MHz. It picks the
band by the logic's rule with its own short fits, and the trim code by the logic's anchored rule at
6.4 GHz, and finds the lock voltage on a subdeck of regulator, ring and buffer with the pump off. One
probe run of the whole deck measures the ring's frequency error at that voltage, and ref then runs at
a sixteenth of the whole deck's ring (350 to 800 ppm under 400 MHz), so vctrl and the Cz node start
at the subdeck's lock voltage. fb starts 150 ps ahead of ref, so the transient is the loop's response
to a phase step. The run ends 10 ns after the sampled linear loop (elvquad/linear.py, at the Kvco the
bench measured) has let its faster modes fade to 1 ps of drift, so the drift row reads the slowest
mode of a settled loop. With a fixed run and a 300 ps step the ff loop passed the drift row only
because two modes cancelled at the run's end (design failures). The bench compares its undershoot and
first zero crossing with the linear loop. The figures below are from the sign-off run of commit
3e21ef6 (schematic), and those at ss at 0 °C and ff at 105 °C from single runs outside CI on commit
dcf8331, before the second ring tap (``signoff sim signoff/elvquad.toml loop --corner ss --at temp=0``, and ff at 105).

.. list-table::
   :header-rows: 1

   * - Condition
     - Step (ps)
     - Error, last ten cycles (ps)
     - Drift (ps)
     - Undershoot, measured and linear (ps)
     - First zero, measured and linear (ns)
     - Run (ns)
     - Power (mW)
     - Band, trim
     - Kvco near lock (GHz/V)
   * - tt
     - 153.7
     - 16.4
     - 0.40
     - 16.4, 12.0
     - 41.1, 39.9
     - 123.3
     - 4.11
     - 2, 7
     - 37.3
   * - ss
     - 154.9
     - 12.2
     - 0.94
     - 12.2, 11.1
     - 44.4, 40.7
     - 117.4
     - 3.42
     - 0, 9
     - 31.5
   * - ff
     - 152.2
     - 24.2
     - 0.97
     - 24.8, 17.0
     - 46.8, 47.6
     - 163.6
     - 5.37
     - 6, 5
     - 35.0
   * - ss at 0 °C
     - 155.5
     - 9.5
     - 1.23
     - 
     - 
     - 124.1
     - 3.18
     - 
     - 
   * - ff at 105 °C
     - 152.8
     - 27.9
     - 1.21
     - 
     - 
     - 217.3
     - 5.96
     - 
     - 

The whole deck locks at the ring's slowest and fastest conditions too. The loop is overdamped, so
after the step fb crosses zero once and undershoots before it settles slowly. The transistor
undershoot exceeds the linear one by 10 to 46 % at the corners (48 % at ff at 105 °C), while the
first zero crossings agree within 9 % (``doc/plots/lock_tt.png``). Power in lock rose from 2.95 to
4.11 mW at tt, mostly in the regulator's divider and amplifier and the ring now running at 0.42 V.

After the transistor run the loop bench fits the behavioural model at its own corner (Behavioural model)
and runs it on the same step. The ring is measured 10 mV either side of the bench's lock voltage,
which gives the regulator's gain and its load, and the model's band is placed so that it meets 16
times the bench's reference at that voltage with the bench's own Kvco. The regulator's pole comes from
an .ac at the lock voltage, the pump's current and mismatch from its held window there, and the
detector's reset delay and the filter (preset resistance included) from their cells at the corner. The
model then starts at the same lock voltage with fb ahead of ref by the transistors' first error, and
the pump acts from its first ref edge, as it does from the first counted edge of the transistor run.
agreement_pct is the largest difference between the two phase errors, edge by edge over the
transistor run, in percent of that first error. The figures below are from single runs of the loop
bench on commit 6d91970 (``signoff sim signoff/elvquad.toml loop --corner tt``, and ss and ff), the
transistors from the schematic and the model fitted to it.

.. list-table::
   :header-rows: 1

   * - Corner
     - agreement_pct (%)
     - Largest gap at (ns)
     - Undershoot, transistors, model and linear (ps)
     - First zero, transistors, model and linear (ns)
     - Model's Icp (uA), regulator gain and pole (MHz)
   * - tt
     - 3.00
     - 95.1
     - 16.3, 12.4, 12.0
     - 41.0, 38.7, 39.9
     - 23.43, 1.181, 1748
   * - ss
     - 4.03
     - 35.0
     - 12.2, 11.8, 11.1
     - 44.4, 39.5, 40.7
     - 23.26, 1.157, 537
   * - ff
     - 5.04
     - 135.1
     - 24.8, 17.9, 17.0
     - 46.7, 45.6, 47.6
     - 23.68, 1.191, 4232

The model follows the linear loop within about 1 ps of undershoot, so its gap to the transistors is
the transistors' own extra undershoot at tt and ff, and their later first zero at ss, both well inside
the 20 % of the row. The model's part cost 0.13 to 0.18 CPU-minutes a corner, and the loop bench took
9.54, 9.16 and 11.87 CPU-minutes at tt, ss and ff in these runs.

Since then the ring's taps hang on ring1 and ring2 and slow it by 0.5 to 1.1 %, so the loop bench
finds its band and lock voltage on the ring with its taps (design failures, Closed loop). In the
sign-off run of commit f0cdb3a (fresh clone, schematic and model) agreement_pct was 3.26, 3.92 and
5.07 % at tt, ss and ff, at 32.5, 35.0 and 137.6 ns. The transistors undershot 15.9, 12.3 and 24.9 ps
against the model's 12.6, 11.8 and 17.9 ps, and the whole deck's probe ran 680, 745 and 520 ppm slow,
the coarser step's share. The loop bench took 25.02, 23.94 and 30.41 CPU-minutes there, on a slower
machine (Bench run time).

The pump is one fixed current, 23.2 uA (a 65-fin source over a 28-fin diode, a 35-fin sink, replicas
at a fifth). On this ring Kvco at the lock voltage runs from 25.4 GHz/V (band 7, ff at 105 °C) to
41.0 GHz/V (band 0, ss at 0 °C), and R moves 15 % with the corner, so the pump current that would
put each case at the row's geometric middle runs from 15.8 to 36.0 uA, 2.3 times. A fixed current
keeps every case at least 15 % inside 6 to 18 MHz only near 23.2 uA (Behavioural model). A current
switched on band bit 2 would leave about 30 %, but the pump would need a band port that every deck
carrying it must drive, and the pfdcp bench would run once a setting. The margin at ff at 105 °C is
15.3 %, so a ring that spreads its gain further will need that setting.

The pump keeps its bias, replica loop and dump running while it is disabled and steers both currents
to the dump. While it is off, Rd is switched from vctrl to the dump, and each preset switch is a stack
of two devices whose middle node is clamped to the far rail. An enable with the detector idle moves
vctrl by 0.027 mV at tt, 0.018 mV at ss and 0.037 mV at ff with the 23.2 uA pump, where the first pump
moved it by 2.97 mV. Over the fine trim's 2.4 us with the pump off, vctrl droops by 0.0007, 0.0005 and
0.0014 mV, and vctrl's move integrated over the hold at 46 GHz/V walks fb by 0.027, 0.023 and 0.048
reference cycles (``hold_walk_cycles``), against the 0.1 cycle aimed for. The disable step that the
bench prints (0.021, 0.017 and 0.025 mV) is the peak of a spike of about 30 ps from the enable
switches' gates, which holds almost no charge. The pump's window mismatch is 1.07, 0.81 and 1.18 %
and the static phase error 11.3, 9.6 and 14.3 ps (sign-off run of commit 14037cd, schematic). The
preset lands vctrl 0.11, 1.32 and 0.88 mV from VDD/2, and the edge presets at +25.1 and -24.8 mV at
tt (+21.8 and -24.4 mV at ss, +27.5 and -25.6 mV at ff) with the preset's leakage into vctrl at
0.04 to 0.12 nA when off (``make preset-levels`` on commit fb5409f, schematic). With preset_half the
edge presets land at +12.5 and -12.4 mV at tt (+10.2 and -12.9 mV at ss, +14.1 and -12.4 mV at ff,
+11.3 and -12.2 mV at ss at 0 °C, +13.7 and -12.5 mV at ff at 105 °C), and the whole-edge levels and
the leakage are unchanged within 0.01 mV and 0.005 nA (``make preset-levels`` on commit c51da83,
schematic).
The logic still brings the pump back at one cycle in eight for 256 cycles after the fine trim, which
the logic bench's cases were run with.

Mismatch
--------

The mismatch bench runs the divider with its DAC and buffer, both converters and the phases bench's
loads at 1.6 GHz over 30 fixed seeds, in the sign-off. Every device of those blocks gets a threshold
offset through delvtrand, drawn from a Gaussian of 20 mV over the square root of its fin count. Each
seed is trimmed as a chip would trim itself, and its phases are not trimmed. Its window is found by
the anchored rule's scans from guessed ends: the codes whose DAC current, measured on the seed with
its output held, comes nearest the nominal window ends' currents, the upper guess moved by as far as
the lower end came from its own. This gives the logic's window whenever the codes between are one
run, in about six lock tests a seed. The bench also prints the DAC's smallest step from one code to
the next over the seeds. The sign-off run of commit eeca52a (schematic, the 104-fin-load core) gave
figures for all 30 seeds. Seed 22's lock test at code 13 failed its first operating point there and
solved with the next solver option, where ``make mismatch`` on commit e0aee84 had lost that seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of 30 seeds
     - Limit
   * - Quadrature error
     - 3.158 degrees (seed 27), the only seed above 3 (the next is 2.74)
     - 3 degrees
   * - Lowest duty
     - 48.63 % (seed 28)
     - 48 %
   * - Highest duty
     - 51.11 % (seed 28)
     - 52 %
   * - Smallest DAC step
     - +1.82 uA (seed 8, code 23 to 24), 0 seeds with a backward step
     - above 0

The nominal window at 6.4 GHz is 5 to 12 and the placed code 7. One seed pulled in late and ran its
phases again with 10 ns to settle. The sign-off run of commit 14037cd gave the same worst figures in
33.6 CPU-minutes, against 54.8 in that of eeca52a, and ``make mismatch`` on commit 38310df gave the
same window, code, quadrature error, duty and DAC step for every seed as a run without the change
below, from which the saving comes. Each lock test is now watched as it runs: it is judged once the
input covers its counted window, a run too short to judge goes on instead of starting again, and a
test whose counted edges already spread over half an input period ends unlocked. The points it reads
match the batch run's digit for digit, so every verdict, count and edge is unchanged (155 lock tests
compared, 64 of them ended early). The phase error from one load's offset grows with the trim code
across the window, so seeds whose offsets push the window up are the worst (design review DR-21). The
16-fin core before it gave 7.63 degrees and 46.97 to 52.64 % over 30 seeds (sign-off run of commit
cd4a7ee), with the binary DAC 7.60 degrees and a backward step in 17 seeds (commit c5032b1), and
earlier cores 7.32 degrees over 28 seeds (commit f28cddc) and 6.41 degrees over 26 (commit b3adced).
The phases run at a 2 ps step, which moved the quadrature error by at most 0.024 degrees against 1 ps
on three seeds of an earlier core.

The contribution table (``make contributions``, about 117 CPU-minutes) puts each device of the core,
the DAC, the injection buffer and both converters at +1 sigma alone, with the code held at the
nominal placed code 7 and two codes either side, at tt, and sums the moves as a root sum of squares.
The run on commit c93825f (schematic, 365 runs, 116.5 CPU-minutes) gave the figures below. One run
gave none: with the DAC's replica at +1 sigma, code 5, the window's low end, no longer locks 6.4 GHz
(clk0 at 1.423 GHz), so the target ends in an error and the code 5 row lacks that device.

.. list-table::
   :header-rows: 1

   * - Held code
     - Core, buffer and DAC (degrees, % duty)
     - Converters (degrees, % duty)
     - Total (degrees, % duty)
   * - 5
     - 0.82, 0.31 (replica missing)
     - 0.52, 0.19
     - 0.97, 0.37
   * - 6
     - 1.09, 0.41
     - 0.48, 0.18
     - 1.19, 0.45
   * - 7 (placed)
     - 1.09, 0.41
     - 0.45, 0.17
     - 1.18, 0.44
   * - 8
     - 0.99, 0.36
     - 0.42, 0.16
     - 1.08, 0.39
   * - 9
     - 0.98, 0.35
     - 0.40, 0.15
     - 1.06, 0.38

The duty budget (0.6 % for the core, 0.3 % for the converters, 0.7 % in all) is met at every code.
The quadrature budget (1.0 degree for the core, 0.4 for the converters, 1.1 in all) is missed at the
placed code by the core (1.09) and by the converters (0.45, against 0.39 with the 16-fin core), 1.18
degrees in all. Nearly all of the
core's share comes from the four cross-coupled loads, about 0.8 degrees each, and unlike the 16-fin
core's, whose share rose from 1.92 degrees at code 7 to 3.32 at code 11 (the same target on commit
cd4a7ee), this core's changes little across the window, so a lower placement would not help. More
output capacitance lowers it (0.95 degrees with 88 fF a node) but costs the ss range and the ff lock
of the placed code (design failures).

With offsets on the converters only (``make mismatch-converters`` on commit f28cddc), the 30 seeds
give 0.89 degree and a duty of 49.60 to 50.17 %. That run was not repeated on the bypassed core,
whose converters did not change.

Behavioural model
-----------------

Each of the model, noise and startup benches fits the model to the blocks at its own corner with
elvquad/fits.py and writes the fit into its run folder: the ring's bands at VDD/2 and 25 mV either
side, the regulator's gain and pole, the pump's current, mismatch and leakage over the window, the
detector's reset pulse, and R, Cz and Cp read from the netlist. Each bench picks its band by the
logic's rule (elvquad/band.py) and stops, as the logic would, where no band is within reach. Kvco is
taken at the lock voltage, the slope there of a parabola through the band's three points, because an
end band locks up to 25 mV away from VDD/2. The model bench runs the sampled linear loop of
elvquad/linear.py on the fit at 350 and 400 MHz. The noise bench works at 350 MHz, where a given
supply noise gives the most timing jitter. It takes the ring's impulse sensitivity from 48 charge
kicks of 1 fC in one transient and its devices' noise from .noise at 16 bias points of the cycle,
adds the regulator's, the pump's and the filter's .noise, and carries each through the fitted loop
from 1 to 100 MHz (model/noise.md). ngspice's devices are silent in a transient, so the jitter is an
estimate. The startup bench runs the control logic through d_cosim on the fitted model from a cold
start at 350 and 400 MHz, with vctrl, the filter's Cz node and vreg at 0 V and the regulator off until
reg_en. It fits the divider at its own corner and temperature as the logic meets it: the parked
frequency at every code that the coarse trim visits, the switched window at 5.6 and 6.4 GHz, and lock
edges taken as straight lines in the code through those two windows. The placed code is then tested
at the other end of 0 to 105 °C, and where it fails there the window and parked codes are fitted there
too. A band that a cold start tries beyond the ones measured at VDD/2 is measured and its case run
again. lock_time_us is printed only when no case missed, and each run lasts 11.6 us, so that a lock at
the 10 us limit still leaves the spur's window.
The tables are from the sign-off run of commit 14037cd (model fitted to the schematic).

.. list-table::
   :header-rows: 1

   * - Condition
     - Band at 350, 400 MHz
     - Kvco at lock (GHz/V)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Inside the row (%)
     - Icp (uA)
     - Regulator pole (MHz)
     - CPU-min
   * - tt
     - 3, 2
     - 33.0, 37.2
     - 10.53, 11.99
     - 0.72, 0.66
     - 50.1
     - 23.43
     - 1768
     - 0.74
   * - ss
     - 1, 0
     - 26.6, 31.5
     - 9.94, 11.96
     - 0.62, 0.55
     - 50.5
     - 23.27
     - 533
     - 0.86
   * - ff
     - 7, 6
     - 32.8, 35.0
     - 8.73, 9.29
     - 1.03, 0.98
     - 45.5
     - 23.68
     - 4210
     - 0.84
   * - ss at 0 °C
     - 0, 0
     - 40.8, 41.0
     - 15.52, 15.56
     - 0.47, 0.46
     - 15.7
     - 23.01
     - 980
     - 0.69
   * - ff at 105 °C
     - 7, 6
     - 25.4, 27.0
     - 6.92, 7.32
     - 1.23, 1.17
     - 15.3
     - 24.11
     - 1956
     - 0.73

"Inside the row" is how far the worse reference end lies inside 6 to 18 MHz, by ratio, and the design
holds it at 15 % or more. At ss at 0 °C band 0 is the fastest band and lies below 6.4 GHz, so both
ends lock on it, at 400 MHz 11 mV above VDD/2. At ff at 105 °C band 7 is taken at 350 MHz from beyond
its end and locks 13 mV below VDD/2. With the 28 uA pump of the first loop the bandwidth ran from 13.5 MHz at ff
to 22.3 MHz at ss at 0 °C (design failures).

.. list-table::
   :header-rows: 1

   * - Corner
     - Jitter (ps)
     - Ring (ps, share)
     - Regulator
     - Pump
     - Filter
     - Free ring at 1 MHz (dBc/Hz)
     - CPU-min
   * - tt
     - 2.29
     - 0.79 (12 %)
     - 1.14 (25 %)
     - 0.47 (4 %)
     - 1.76 (59 %)
     - -88.0
     - 1.5
   * - ss
     - 2.47
     - 1.04 (18 %)
     - 1.29 (27 %)
     - 0.50 (4 %)
     - 1.77 (51 %)
     - -86.2
     - 1.7
   * - ff
     - 2.10
     - 0.66 (10 %)
     - 1.02 (24 %)
     - 0.42 (4 %)
     - 1.66 (63 %)
     - -89.9
     - 1.6

The filter's resistor is the largest source, because its noise reaches the ring through a Kvco well
above the plan's 25 GHz/V. The ring's share fell with the ring running at 0.42 V instead of 0.35 V.
The divider, the buffers and the reference are left out. ``doc/plots/phase_noise_tt.png`` shows each
source's phase noise at the ring at tt from the same run.

The cold starts below are from the sign-off run of commit 3e21ef6 (model fitted to the schematic).
The windows are the divider's at 5.6 and 6.4 GHz, and the move column gives the far temperature and
the placed code that was tested there.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lock time at 350, 400 MHz (us)
     - Reference spur at 350, 400 MHz (dBc)
     - Windows (codes)
     - Move: code locks at
     - Cases missed
     - CPU-min (fits)
   * - tt
     - 7.761, 6.994
     - -88.2, -89.7
     - 4 to 8, 5 to 12
     - 105 °C, code 5
     - 0
     - 5.57 (4.55)
   * - ss
     - 8.150, 8.206
     - -95.4, -97.3
     - 5 to 11, 7 to 14
     - 0 °C, code 9
     - 0
     - 5.42 (4.35)
   * - ff
     - 9.499, 6.776
     - -80.3, -82.2
     - 2 to 6, 3 to 9
     - 105 °C, code 3
     - 0
     - 6.34 (5.75)
   * - ss at 0 °C
     - 8.641, 8.886
     - -94.1, -96.7
     - 6 to 14, 7 to 17
     - 105 °C, code 8
     - 0
     - 5.59 (4.50)
   * - ff at 105 °C
     - 8.001, 6.331
     - -76.2, -78.0
     - 2 to 5, 3 to 7
     - 0 °C, code 4
     - 0
     - 4.55 (3.54)

In that run every cold start at 350 and 400 MHz locked from 0 V, and the case with the divider 3 %
high at ss and ss at 0 °C (DR-1) calibrated without an early flag. The slowest was ff at 350 MHz,
9.50 us, because the coarse code (7) lands one code above the 5.6 GHz window (2 to 6) and the anchor
search, from the whole edge preset, tried several codes before one locked. That run predates the graded
edge preset described under Control logic, and the sweep below replaces its figures at ss at 0 °C,
ff and ff at 105 °C. At every condition the placed code
still locks at the other end of 0 to 105 °C on the transistors, so the divider's temperature move
(design review DR-8) keeps the loop locked, and the model's move case, which runs only where that
lock test fails, was not needed. The startup bench costs 4.6 to 6.3 CPU-minutes a run, most of it in
the divider's lock tests.

The end-band rule matters most between the ends of the reference range, where the target can sit
just beyond an end band. ``make startup-sweep`` runs the cold starts alone at 350, 362.5, 375, 387.5
and 400 MHz at ss at 0 °C, ff at 0 °C and ff at 105 °C, with the model fitted at each condition. The
table gives the lock time of each cold start from the sweep on commit af78306 (model fitted to the
schematic, with the plant's preset through the filter's own 1 kOhm), and the edge preset that the
logic took (none, half or whole). The sweep cost 18.90 CPU-minutes (6.56, 7.03 and 5.31, of which
the fits took 4.43, 5.34 and 3.32) in 21.0 minutes of wall time, with two ngspice runs side by side
and the whole logic bench running beside it for its first 14 minutes. The earlier sweep on commit
d65f310, with the plant's preset still through 1.5 kOhm, took the same presets and gave lock times
within 0.20 us of these.

.. list-table::
   :header-rows: 1

   * - Condition
     - 350 MHz (us)
     - 362.5 MHz (us)
     - 375 MHz (us)
     - 387.5 MHz (us)
     - 400 MHz (us)
   * - ss at 0 °C
     - 8.641
     - 8.602
     - 8.568 (listed miss)
     - 8.941 (half)
     - 8.884 (whole)
   * - ff at 0 °C
     - 8.664 (half)
     - 7.733
     - 7.453
     - 6.756
     - 6.776
   * - ff at 105 °C
     - 8.010 (half)
     - 7.766 (half)
     - 6.779
     - 6.330
     - 6.346

All 15 cold starts of the sweep lock within 9 us. Fourteen pass every check, and the one at ss at 0 °C and 375 MHz
is a listed miss (pending row startup-sweep-375). It locked at 8.568 us, but the logic's window was
codes 6 to 16 against the model's 7 to 16. The fitted divider puts code 6's upper lock edge at
6.000 GHz, 0.4 MHz below the ring held at 6.0004 GHz (0.7 MHz in the sweep on commit d65f310), and
the logic's lock test passed code 6. At ss at 0 °C and 400 MHz band 0 read 118 of 128 with vctrl
still about 1 mV short of VDD/2, one count short of the half edge, so it took the whole edge and
searched its anchor at about 6.93 GHz (sweep on commit d65f310; on commit af78306 it took the whole
edge again; pending row edge-preset-overshoot). The longest lock, 8.941 us at 387.5 MHz (8.944 us on
commit d65f310), makes 387.5 MHz the third reference
of the startup bench in the sign-off. With it the bench at ss at 0 °C took 4.05 CPU-minutes, 3.07 of
them in the fits, and 3.8 minutes of wall time, and locked at 8.944 us (startup bench on commit
faa5e1b, model). From that run each cold start costs about 0.25 CPU-minutes after the fits, so the
new case adds about that at each condition. The divider fit's coarse-code search at 387.5 MHz adds
more, which was not measured apart.

The filter fault (Cz typed as 20 pF) and the band fault (the band's largest capacitor at twice its
value) are planted as patches on a copy, and the sign-off catches them on the peaking and vco_overlap
rows.

Control logic
-------------

elvquad_ctrl (rtl/elvquad_ctrl.sv) runs on the reference clock and sees the analog core through
two counted clocks and one tap: fb, the loop's divide-by-4 of clk0, pre, the prescaler's divide-by-16
of the ring, and ring, the ring buffer's output. After reset it trims the parked divider so that its
free-running output sits at TRIM_TARGET (211/128) times f_ref, and picks the ring's band by counting
pre with vctrl held at VDD/2 (a higher band code gives a slower ring). It takes the nearer of the two
bands that bracket the target. Where even band 7 counts more than COUNT_WINDOW, or band 0 less, that
end band is taken only while the count lies within that end's reach (the REACH register, in 512ths of
COUNT_WINDOW), and vctrl is then preset toward the window's edge on the target's side (preset_high or
preset_low) for SETTLE_WAIT cycles, so the anchor is found near the target's frequency. How far it is
preset follows the count's distance beyond the window. Below a quarter of the reach (in counts,
rounded down) vctrl stays at VDD/2 and the anchor search starts at once. Up to three quarters of the
reach preset_half is raised as well and vctrl moves half the edge, and beyond that it moves the whole
edge. With the reset values and a 128-cycle window band 0's reach is 13 counts, so 1 to 2 counts
short keep VDD/2, 3 to 9 take half the edge and 10 to 12 the whole edge. Band 7's reach is 14
counts, so 1 to 2 counts above keep VDD/2, 3 to 10 take half and 11 to 13 the whole edge. A count
beyond the reach sets CAL_FAIL with cause 1, so band 0 may count down to 116 and band 7 up to 141. elvquad/band.py applies the same rule in the benches and reads the
reaches from the RTL. With the pump still off and
vctrl still preset, it then looks for an anchor: it tests the coarse code, then the codes next to it
on alternate sides (coarse + 1, coarse - 1, coarse + 2, ...) until one locks. Codes beyond the window
can lock in other ratios and count behind, so the sign of a slip never steers this search, or any
other.

The loop is then closed on the anchor. A slip while it pulls in or during the SETTLE_WAIT that
follows holds the pump off where vctrl then is and runs the anchor search once more, with the code
that slipped taken as failed. We skip that code because an anchor near its lower lock edge locks
again at the held vctrl and slips again under the pump's first pulses (the logic bench's cases
anchor_high and acquire_slip_once). A second slip sets CAL_FAIL. After the wait the pump is held off
and the window is found by stepping outward from the anchor one code at a time until a code fails on
each side, so the window is the run of locked codes that holds the anchor. The code is placed at the
window's low end plus PLACE_SIXTEENTHS/16 of its width, the rule that elvquad/trim.py applies in the
benches. The window follows 16 f_ref and moves two to three codes over 350 to 400 MHz, while the
codes that lock from 5.3 to 6.8 GHz stay where they are, and the logic cannot tell its reference. The
host therefore sets the fraction: the reset value 4 serves references from 375 MHz up, and below
375 MHz the host writes 8, the window's middle, before the fine trim ends (Divider). The pump comes back at one cycle in eight for 256 cycles, so that the walk of fb while it
was off does not kick the ring past the divider's lock range.

A code counts as locked only when each of 64 fb cycles, after 20 settle cycles, holds exactly one pre
edge, and the two ring taps sampled on fb's rising edge do not both change in those 64 cycles. The
count is timed by fb, not by ref, so a locked divider reads equal counts whatever frequency error the
open loop holds, and pre's count is taken on both edges of fb so that pre edges that coincide with
fb's rising edge are still judged. The taps catch a divider that runs a pattern of unequal output
periods averaging exactly a quarter of the ring (642, 493, 729, 557 and 704 ps at tt next to the
window), which passes every count. In a clean divide-by-4 fb's edges sit at one phase of the ring,
while such a pattern moves them. Across the window a clean code's fb edge moves by nearly a quarter of
the ring either way, so with one tap some clean code put fb's sample on a tap transition, where jitter
toggled it and cut the window short. The second tap lags the first by a quarter ring cycle, so a clean
code can sit on one tap's transition but never on both, and a code wanders only when both samples
move. The taps' transitions lie 0.233 to 0.265 ring cycles apart, and two transitions of one tap at
most 0.516 cycles apart, over the five conditions at 5.6 and 6.4 GHz (see Ring taps). A pattern that
moves fb's sampled phase by more than 0.52 ring cycles therefore crosses a transition of each tap
wherever it sits and is always caught. One of less than 0.23 cycles crosses at most one tap's
transitions and is never caught, and one in between is caught or not depending on where it sits. The lock flag
needs fb to agree with ref and pre with fb over four windows in a row. A later miss drops it and sets
LOST. With AUTO_RECAL set the calibration runs again. Without it the sequencer enters HOLD, which
disables the pump, presets vctrl and turns the prescaler off, as a calibration failure does, and keeps
band, trim and inj_en, so a divider that has drifted out of range never drives vctrl to a rail. A
calibration that finds no band, no locked code, or a window that reaches code 0 or 31 sets CAL_FAIL
with its cause and never raises the lock flag. Under TRIM_OVERRIDE the anchor search and the fine trim
are skipped.

Every output but lock, lost and cp_en is a register on ref_clk, and fb and pre cross into that domain
through Gray counters and two-flop synchronisers. Those three are gated by the reference watchdog,
which runs on fb because a stopped reference clocks nothing. It counts ref's falling edges in Gray
code, brings the count into fb's domain through two flops, and counts the fb cycles in which it holds
still. After six such cycles it asserts ref_missing, which pulls lock and cp_en low and lost high at
once, without waiting for a ref edge. A running reference holds the count still for at most
ceil(f_fb/f_ref) + 1 fb cycles, which stays below six while fb runs slower than four times ref, so
only a stopped reference reaches six. Before its first move after reset the count holds still for
longer, because ref's domain leaves reset two ref edges after rst_n and fb's after two fb edges, and
at ff at 105 °C the parked divider's reset code 16 runs fb at three times a 400 MHz reference. The
idle count therefore starts only once the count has moved. In a cold start there with the reference
running (logic case cold_ff_hot, plant fitted at that condition) LOST still reads 0 when the flag
rises at 6.351 us (signoff sim of the logic bench on commit 2a28b0e, model and RTL). The PHY sees the flag fall about nine fb cycles after the
reference's last rising edge, with the pump off, so vctrl stays where the last comparison left it and
the clocks keep running near their frequency. With the reference stopped for 2 us while locked at
400 MHz, the flag, the pump and LOST moved 24.0 ns (9.6 reference periods) after its last rising edge
and vctrl moved -2.4 mV while it was away. Once it returned, calibration started again within 5.6 ns
and the flag rose 7.45 us later (AUTO_RECAL set), or the loop entered HOLD within 5.6 ns (AUTO_RECAL
clear). These figures come from the logic cases ref_stop_recal and ref_stop_hold on commit 8d73a59
(model and RTL), and the whole logic bench on commit af78306 gave the same. When the reference returns, the
sequencer has already been sent back to the start of calibration (AUTO_RECAL set) or parked in HOLD
(AUTO_RECAL clear), and it acts on the first ref edges. The watchdog releases ref_missing only after
ref's domain has acknowledged it and ref is moving again, so the gates never see both of their inputs
change together. LOST stays set until the host clears it, and a calibration failure already reported
is kept.

The logic bench (``signoff sim signoff/elvquad.toml logic``) closes the loop around the behavioural
plant (model/plant.py with the trimmed_divider module of model/elvquad.va) in ngspice, with the
SystemVerilog in Icarus through d_cosim. The plant starts cold, with vctrl, Cz and vreg at 0 V and
the regulator off until reg_en. Its divider can hold codes that lock in another ratio (they run free
10 % below a quarter of the injection and count behind) and codes that run a pattern (locked on the
count, with the output's phase swinging 0.84 ring cycles at a fifth of the output rate), and it forms
both ring taps from the phases, so no 6.4 GHz edge is simulated. The bench checks the calibration in
48 cases: cold starts at 350 and 400 MHz, one at ff at 105 °C in which LOST must still read 0 when
the flag rises, the ring 25 and 30 % slow with the divider 3 and 4 % high, TRIM_TARGET 10 % off, a divider that locks at no code, a divider that drifts after lock and relocks
through AUTO_RECAL, the same drift with AUTO_RECAL clear, which must park the loop in HOLD with vctrl
at the preset, a reset in the middle of the fine trim, a model whose two lock edges have equal
slopes, the fine trim at ss and 350 MHz, an ff-like divider (window 4 to 11, codes 12 to 15 in other
ratios, 16 a pattern) with the coarse code on 12 and on 13, an anchor at each end of the window, a
pattern next to the window, one with the taps spaced as at ss and one at the coarse code, one and two
slips in acquire, seven end-band cases (band 7 counting 136 and 130 and band 0 counting 119, 127 and,
with the gain at ss, 117, which must lock through the edge preset, and band 7 at 144 and band 0 at 106, beyond reach, which must fail with cause 1 and the flag
low), COUNT_WINDOW at 1023 with TRIM_TARGET 1686 and at 620 with TRIM_TARGET 1023, each tap's
transition on fb's edge at code 15 with 1.6 ps of jitter, the reference stopped for 2 us in lock
with AUTO_RECAL set and clear, and thirteen slip-test cases on held
clocks (4 MHz of held error, pre a quarter period from fb, on fb's edges and 1.25 ps ahead of them,
and taps moving, still, coincident, and one moving while the other stays). Every loop case checks the
found window, the anchor and the placed code against the rule applied to the plant's own lock edges,
and no anchor or placed code may be a pattern or other-ratio code. The register case
(rtl/bench/elvquad_ctrl_register_test.sv in Icarus) reads every register's reset value, writes ten
patterns to every address and reads each back at every address, checks that STATUS, RESULT and
WINDOW ignore writes, checks RECAL, the overrides, LOST, WANDER, AUTO_RECAL and the controls in HOLD
around a lock with ideal clocks, writes and reads REACH, and checks that a COUNT_WINDOW of 0 ends
calibration with cause 1. A separate Icarus run reads every output and register after reset and
counts unknown bits.

In the sign-off run of commit 3e21ef6 (model and RTL) 40 of the 43 cases pass and three are listed
misses, which the bench prints with their causes and does not count as failures: acquire_slip_once,
whose second anchor sits 0.19 GHz above its lower lock edge and slips on the phase transient as the
pump comes back (pending row logic-acquire-phase), and cold_350 and trim_target_10, which took band 5
where the plant's rule gives band 6, because from 0 V the plant's preset, then 1.5 kOhm, left vctrl
about 1.3 mV low at band 6's compare. With the filter's own 1 kOhm it is 0.30 mV low there, and all 43
cases pass in the logic bench on commit b878408 (model and RTL), so those two are no longer listed.
acquire_slip_once passed in that run too, and stays listed because it slips in some runs. The whole
logic bench on commit af78306 (model and RTL), with the reference-stop cases and pattern_ss_taps,
passed all 47 cases with no listed miss in 11.30 CPU-minutes. No output is
unknown after reset, and Yosys maps the logic to 4,716 cells at the slow corner (Control logic flow). pattern_next and pattern_coarse pass
because the taps reject their patterns. The fault one-tap-wander, which lets either tap call a code
wandering, is planted as a patch on a copy and caught on the logic bench's failure count.

Control logic flow
------------------

The flow bench takes elvquad_ctrl through the stock OpenROAD flow for asap7 (``flow/config.mk``) in
one thread. Yosys reads the SystemVerilog through slang and maps it at the slow corner to 4,716 cells
(594 um2). The floorplan is placed at 40 % utilisation and a placement density of 0.5, and the flow
repairs timing at the slow and fast corners with a 20 ps hold margin. Each of ref_clk, fb and pre is
constrained at 2.5 ns, its fastest (400 MHz), and the three are asynchronous groups, because every
crossing between them is a Gray count or a two-flop synchroniser (``flow/elvquad_ctrl.sdc``). After
detailed routing the bench extracts the wires and times the design at the slow and the fast Liberty
corners with a 5 % derate (``set_timing_derate -early 0.95`` and ``-late 1.05``), and prints the worst
slack of the two corners, the violations left by the router and the derate read back from the
constraints that the timing applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, worst of slow and fast
     - 0.2130 ns (slow corner, a path from the sequencer's state into its timer, both on ref_clk)
     - at least 0
   * - Hold slack, worst of slow and fast
     - 0.0218 ns (fast corner, between the two flops of the slip test's echo synchroniser)
     - at least 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Derate
     - 5 %
     - at least 5 %

These figures come from the sign-off run of commit c84179c (17.6 minutes of wall time and 17.64
CPU-minutes), after the watchdog gained its start flag. The sign-off run of commit 71a04c5, before
it, gave 0.1979 and 0.0228 ns in 30.71 CPU-minutes on a slower machine. Most of the time is detailed
routing and pin access, which the global and the detailed router each compute.

The planted fault sdc-units writes each clock period in ns (2.5) where the platform reads ps, so
every clock runs a thousand times too fast. Its own command synthesises and floorplans the logic and
times it without wires (``python3 -m benches.flow --floorplan-setup``). In the sign-off run of commit
c84179c the clean copy gave a setup slack of 0.368 ns in 0.85 CPU-minutes and the planted copy gave
-2.023 ns in 1.23 CPU-minutes, which fails the command, so the fault is caught.

.. include:: wire_loads.rst

Only two rows lose more than a third of their margin. ilfd_high at tt keeps 0.057 GHz of its
0.651 GHz, because the trim placed code 5 instead of 6, and lock_time_ss_cold keeps 0.234 us of its
1.059 us. The mismatch run's worst quadrature error rises from 3.158 to 3.256 degrees (seed 27), and
the phases bench at ff gives no figure: its trim places code 5 at 6.4 GHz, but in the phases deck
that code does not hold lock and clk0 runs at 1.5847 GHz. Both are on the pending list
(wire-loads-quad-error, wire-loads-phases-ff), with no design change made for them yet.

.. include:: crossings.rst

The phases bench at ff with R and C 15 % high gives no figure: its placed code 7 locks, but the
quadrature error of its settled run is 0.366 degrees in the first half of the window and 0.003 in the
second, outside the bench's settling check (pending row crossing-phases-ff-passives-high).
ilfd_high at ss at 0 °C is 6.999 GHz against at least 6.8, about half of the margin it has at ss.
Every other block row is met at every crossing. The loop bench was not run at any crossing.

Bench run time
--------------

Each bench is priced before it is written, so that the whole of CI stays under 200 CPU-minutes and
lands within CI's 120 minutes on a two-core machine. The measured figures are the CPU time that each
bench prints (cpu_min, user time of the bench and its ngspice or OpenROAD runs) and its wall time, in
the sign-off run of commit c84179c (``.ci/run`` in a fresh clone with an empty HOME, eight cores, one
ngspice thread a run, schematic). The wall time of a run is from the first file of its run folder to
the last line of its log. The time-out is the bench's ``minutes`` in ``signoff/elvquad.toml``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Price (CPU-min)
     - Measured (CPU-min)
     - Longest wall time a run, and time-out (min)
     - What dominates
   * - vco
     - 2 a run, five runs
     - 2.17 tt, 1.94 ss, 2.74 ff, 2.04 ss at 0 °C, 2.61 ff at 105 °C
     - 2.8 of 30
     - 24 runs of 6 ns, each at a time step of 80 steps a cycle of its own band (1 to 2.5 ps), and the two tap runs
   * - pfdcp
     - 4 a corner
     - 5.05 tt, 5.01 ss, 5.11 ff
     - 5.1 of 30
     - the window's pumps, the static-error sweep and the 2.4 us enable deck
   * - ilfd
     - 8 a corner
     - 12.09 tt, 12.27 ss, 25.06 ff
     - 12.9 of 60
     - the anchored trims at 5.6 and 6.4 GHz and the edges of both placed codes, each lock test watched as it runs and judged once its counted window is covered; at ff two chirps run again after a late start
   * - phases
     - 4 a corner
     - 3.50 tt, 3.61 ss, 3.88 ff
     - 3.9 of 30
     - the anchored trim at 6.4 GHz, then a settled run at 1 ps
   * - loop
     - 12 a corner
     - 14.46 tt, 13.82 ss, 17.18 ff
     - 17.4 of 75
     - the main run of 117 to 164 ns, the divider's trim, one probe and the lock search on the tapped ring
   * - mismatch
     - 40
     - 39.95
     - 12.5 of 120
     - the nominal trim, then about five lock tests and one phases run a seed, on half the cores
   * - logic
     - 5, and 1 for each of its two faults
     - 10.02
     - 12.5 of 30
     - Icarus through d_cosim, 48 cases on two processes
   * - model
     - 1 a run, five runs, and 3 for the filter fault
     - 0.91 tt, 0.92 ss, 0.91 ff, 0.77 ss at 0 °C, 0.96 ff at 105 °C
     - 1.0 of 30
     - the block fits (ring bands, regulator, pump) and the linear loop
   * - noise
     - 2 a corner
     - 1.79 tt, 1.87 ss, 1.81 ff
     - 1.9 of 30
     - .noise at the cycle's bias points and the impulse sensitivity run
   * - startup
     - 4 a run, five runs
     - 4.41 tt, 4.63 ss, 5.31 ff, 4.95 ss at 0 °C, 4.25 ff at 105 °C
     - 5.2 of 30
     - the divider's fit (mostly lock tests), the other block fits and the cold starts at 350, 387.5 and 400 MHz
   * - flow
     - 5
     - 17.64
     - 17.6 of 90
     - detailed routing and the pin access that the global and the detailed router each compute
   * - faults
     - 23
     - band-msb 2.00, 2.00 and 1.97 (vco at tt, ss and ff), filter-cz 0.85, 1.00 and 0.94 (model), band-search 0.73 clean and 0.34 planted, one-tap-wander 0.61 clean and 0.59 planted (logic cases), sdc-units 0.85 clean and 1.23 planted (floorplanned flow)
     - 6.1 for the whole fault step
     - band-msb and filter-cz rerun their row's bench at every corner, and the logic and flow faults run their own commands

The whole of CI on commit c84179c took 64.5 minutes of wall time and 263.1 CPU-minutes (246.6 user
and 16.6 system) and ended in SIGNOFF OPEN, with one spec row open (quad_error, on the pending list)
and the five faults caught in a fault step of 6.1 minutes. The benches printed 233.6 CPU-minutes.
Every bench's longest run took less than half its time-out. The run is over the 200 CPU-minute budget
(pending row ci-cost). The machine was faster than the one of the run below: the unchanged mismatch,
pfdcp and noise benches cost 0.45, 0.55 and 0.43 times their figures there.

The run before it, of commit 71a04c5 on an older processor, took 99.5 minutes of wall time and
423.1 CPU-minutes (413.4 user and 9.7 system) and ended in SIGNOFF OPEN, with one spec row open (quad_error, on the pending list) and the five
faults caught. The benches printed 394.6 CPU-minutes and the faults 18.3. Every bench's longest run
took less than half its time-out. The run is over the 200 CPU-minute budget (pending row ci-cost).
The flow bench was priced at 5 CPU-minutes and costs 30.7, and because it comes last in the
configuration it started about 60 minutes into the run and set its wall time. The previous whole run
on the same machine, of commit f0cdb3a before the flow, took 88.8 minutes and 390.0 CPU-minutes, with
the loop bench's longest run 30.4 of 75 minutes and the mismatch bench's 25.4 of 120.

Part of the excess is the machine. Both runs were made on an eight-core virtual machine with an older
processor (AMD EPYC, family 23) than the earlier whole runs, where in the run of commit f0cdb3a the
mismatch, pfdcp and noise benches cost 1.5 to 1.6 times their figures in the run of commit 3e21ef6
(mismatch 81.5 against 51.7, pfdcp 26.9 against 17.2, noise 11.3 against 7.5). At that ratio the run
of commit f0cdb3a would have cost about 250 CPU-minutes on the earlier machine, an estimate and not a
measurement, still over 200 and above
the 211.6 and 216.3 of the two later runs there, because the benches grew since: the startup bench's
387.5 MHz case, the logic bench's four new cases, the vco bench's two tap runs, and the loop bench's
model step and its tapped lock search. The logic faults now cost 3.9 CPU-minutes for their clean and
planted copies together, against 19.97 in the run of commit 3e21ef6. Alone on the machine at the end
of the run of commit 71a04c5, the flow's first routing iteration took 6.8 CPU-minutes, against 9.3 in
an earlier run of the flow bench beside other benches on the files of commit 58fb3cd (42.6 CPU-minutes
in all), so the flow's cost depends on the load too.

An earlier whole run on the same machine, in a fresh clone of commit c6a4f5c, took 80.3 minutes of
wall time and 377.3 CPU-minutes (366.1 user and 11.2 system) and ended in SIGNOFF FAIL: the loop
bench stopped at every corner because its subdeck left out the ring's taps, the pfdcp bench's enable
deck stopped at tt, and the band-msb fault gave no value at ff (design failures, Oscillator, Detector
and Closed loop). Commit f0cdb3a mends the three. The earlier whole runs, all on a faster machine,
took 262.1 CPU-minutes and 56.4 minutes of wall time (commit 3e21ef6), 211.6 and 44.9 (commit
7835e7a, the same design) and 216.3 and 46.0 (commit 500ee0f), and a fresh clone of commit 4852b3a
ended in SIGNOFF FAIL after 188.2 CPU-minutes when the band-search fault outlasted the logic bench's
10-minute time-out (design review DR-42). Beside a sign-off, the vco bench at tt (signoff sim on
commit 6d54ad1, schematic) cost 1.84, 1.87 and 1.93 CPU-minutes with none, three and seven other lock
tests running, so running fewer processes side by side would save little. The sign-off runs on half
the cores (two at least), and the mismatch bench's seeds on half of them, because with more
processes than cores every bench costs more CPU time.

The band-search fault outlasted the logic bench's 10-minute time-out in a fresh clone of commit
4852b3a (design review DR-42), so each logic fault now runs only the
cases that its patch must fail (``python3 -m benches.logic --cases``), and a loop case ends as soon
as the sequencer is in FAIL out of reset with the case's register writes made, because only a reset
or RECAL leaves FAIL. The bench's own cases end the same way. Each command was run alone on commit
bdb3740, on a clean copy and on a copy with its patch applied. The CPU column is user and system time
of the whole command, about twice the ``cpu_min`` it prints, because d_cosim spends as much time in
the system as in user code.

.. list-table::
   :header-rows: 1

   * - Fault
     - Cases
     - Clean copy
     - Planted copy
   * - band-search
     - cold_400, end_slow_within, end_fast_within
     - 3 pass, 85.9 s, 1.31 CPU-min
     - 3 misses, each "calibration failed with cause 1", 26.7 s, 0.57 CPU-min
   * - one-tap-wander
     - tap_edge_jitter, tap90_edge_jitter, held_ring_first_moving, held_ring_second_moving
     - 4 pass, 43.8 s, 1.00 CPU-min
     - 4 misses, two of them "read wandering, expected still", 46.9 s, 1.01 CPU-min

The logic bench's time-out went from 10 to 30 minutes and the loop bench's from 45 to 75, each at
least twice the bench's longest wall time a run in the two whole runs on the slower machine. Lock
tests on a smaller deck (the conducting cells, which keep only the bias and DAC branches that carry
current at the code under test) were tried and not taken, because they turned the top code of both
trim windows at ff (design failures, Divider bench and trim). The lock tests stay on the whole cells.

Plots
-----

``doc/plots/tuning_tt.png`` shows the oscillator's bands on the calibration window at tt,
``doc/plots/bands_conditions.png`` every band at the five conditions from ss at 0 °C to ff at 105 °C
against the 5.6 to 6.4 GHz target, and ``doc/plots/lock_tt.png`` the lock transient at tt with the
fitted model's response beside the schematic's. They are written by ``tools/plots.py`` from the
sign-off run's bench outputs (``make datasheet``), here from the run of commit 3e21ef6, except the lock
plot, which was drawn from the loop bench's run at tt on commit 6d91970. ``doc/plots/phase_noise_tt.png`` shows the phase
noise at the ring by source at tt (model and .noise), drawn by ``make noise-plot`` from the noise
bench's folder of the run of commit 14037cd, whose noise figures the run of commit 3e21ef6 repeats.
