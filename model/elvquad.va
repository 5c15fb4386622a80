// Behavioural blocks of the elvquad loop, by phase

`include "disciplines.vams"
`include "constants.vams"

// Every phase node holds the phase in cycles less fnom*t, where fnom is the nominal frequency
// of that signal. The node then stays within a few cycles, so reltol on it still means a
// fraction of a picosecond, and edges come out of a sine of the whole phase.

module regulator(vctrl, en, vreg);
  inout vctrl, en, vreg;
  electrical vctrl, en, vreg;
  parameter real gain = 1.0;
  parameter real pole = 300e6 from (0:inf);
  parameter real vmax = 0.64;
  parameter real vlogic = 0.35;
  parameter real gunit = 1e-3 from (0:inf);
  real target;

  // Disabled, the pass device is off and vreg falls to 0 V through the feedback divider
  analog begin
    target = (V(en) > vlogic) ? min(gain*V(vctrl), vmax) : 0.0;
    I(vreg) <+ gunit*(V(vreg) - target);
    I(vreg) <+ gunit/(`M_TWO_PI*pole)*ddt(V(vreg));
  end
endmodule

module ring(vreg, b0, b1, b2, phase);
  inout vreg, b0, b1, b2, phase;
  electrical vreg, b0, b1, b2, phase;
  parameter real fnom = 6.4e9 from (0:inf);
  parameter real vcenter = 0.35;
  parameter real vlogic = 0.35;
  parameter real cunit = 1e-12 from (0:inf);

  // frequency at vcenter and gain, per band code
  parameter real freq0 = 7.00e9;
  parameter real freq1 = 6.75e9;
  parameter real freq2 = 6.50e9;
  parameter real freq3 = 6.25e9;
  parameter real freq4 = 6.00e9;
  parameter real freq5 = 5.75e9;
  parameter real freq6 = 5.50e9;
  parameter real freq7 = 5.25e9;
  parameter real kvco0 = 25e9;
  parameter real kvco1 = 25e9;
  parameter real kvco2 = 25e9;
  parameter real kvco3 = 25e9;
  parameter real kvco4 = 25e9;
  parameter real kvco5 = 25e9;
  parameter real kvco6 = 25e9;
  parameter real kvco7 = 25e9;

  integer band;
  real center, gain, freq;

  analog begin
    band = (V(b0) > vlogic) + 2*(V(b1) > vlogic) + 4*(V(b2) > vlogic);
    case (band)
      0: begin center = freq0; gain = kvco0; end
      1: begin center = freq1; gain = kvco1; end
      2: begin center = freq2; gain = kvco2; end
      3: begin center = freq3; gain = kvco3; end
      4: begin center = freq4; gain = kvco4; end
      5: begin center = freq5; gain = kvco5; end
      6: begin center = freq6; gain = kvco6; end
      default: begin center = freq7; gain = kvco7; end
    endcase
    freq = center + gain*(V(vreg) - vcenter);

    // excess phase integrator
    I(phase) <+ cunit*ddt(V(phase));
    I(phase) <+ -cunit*(freq - fnom);
  end
endmodule

// Injection-locked divider by Adler's equation. Out of lock the phase difference slips,
// and the mean output frequency then moves against the injection's.
module adler_divider(inj, en, phase);
  inout inj, en, phase;
  electrical inj, en, phase;
  parameter real fnom = 6.4e9 from (0:inf);
  parameter integer ratio = 4 from [1:inf);
  parameter real free = 1.5125e9 from (0:inf);
  parameter real half_range = 0.75e9 from [0:inf);
  parameter real vlogic = 0.35;
  parameter real cunit = 1e-12 from (0:inf);
  real pull;

  analog begin
    pull = (V(en) > vlogic) ? half_range/ratio : 0.0;
    I(phase) <+ cunit*ddt(V(phase));
    I(phase) <+ -cunit*(free - fnom/ratio + pull*sin(`M_TWO_PI*(V(inj) - ratio*V(phase))));
  end
endmodule

// Fixed divider or prescaler as a phase ratio, with a sine output between 0 and vhigh
module phase_divider(in, out);
  inout in, out;
  electrical in, out;
  parameter real fnom = 1.6e9 from (0:inf);
  parameter integer ratio = 4 from [1:inf);
  parameter real vhigh = 0.7;

  analog begin
    V(out) <+ 0.5*vhigh*(1 + sin(`M_TWO_PI*(fnom*$abstime + V(in))/ratio));
  end
endmodule

// Divider with its tail trim, for the control logic's bench. Parked (inj_en low), it runs free at
// parked_ratio times a quarter of the switched centre, or with parked_table set at the frequency
// that the parked node gives in GHz (a table over the codes, built in the deck). Switched, its lock
// edges at the input move linearly with the code, and Adler's equation holds between them. All
// frequencies move together by drift, ramped in from drift_start over drift_ramp, and the lower and
// upper lock edges move by drift_low and drift_high more, as a change of temperature with the code
// held moves them. With far set, the edges move over the same ramp to the lines far_low0 +
// far_low_step*code and far_high0 + far_high_step*code, the divider's own at the other temperature.
//
// Two sets of codes break that rule when switched. Codes other_first to other_last lock in another
// ratio, which we model as a divider running free other_slow below a quarter of fnom, so they count
// behind. Codes pattern_first to pattern_last stay locked on the count, but their output phase (out)
// swings by pattern_depth ring cycles peak to peak at pattern_rate times the output frequency, the
// way a pattern of unequal output periods moves fb's edges against the ring.
module trimmed_divider(inj, en, t0, t1, t2, t3, t4, parked, phase, out);
  inout inj, en, t0, t1, t2, t3, t4, parked, phase, out;
  electrical inj, en, t0, t1, t2, t3, t4, parked, phase, out;
  parameter real fnom = 6.4e9 from (0:inf);
  parameter integer ratio = 4 from [1:inf);
  parameter real low0 = 3.33e9;
  parameter real low_step = 0.16e9;
  parameter real high0 = 1.73e9;
  parameter real high_step = 0.48e9;
  parameter real parked_ratio = 1.65 from (0:inf);
  parameter integer parked_table = 0 from [0:1];
  parameter real drift = 0.0;
  parameter real drift_start = 1.0;
  parameter real drift_ramp = 1e-6 from (0:inf);
  parameter real drift_low = 0.0;
  parameter real drift_high = 0.0;
  parameter integer far = 0 from [0:1];
  parameter real far_low0 = 3.33e9;
  parameter real far_low_step = 0.16e9;
  parameter real far_high0 = 1.73e9;
  parameter real far_high_step = 0.48e9;
  parameter integer other_first = -1;
  parameter integer other_last = -1;
  parameter real other_slow = 0.1 from (0:1);
  parameter integer pattern_first = -1;
  parameter integer pattern_last = -1;
  parameter real pattern_depth = 0.84 from [0:inf);
  parameter real pattern_rate = 0.2 from (0:inf);
  parameter real vlogic = 0.35;
  parameter real cunit = 1e-12 from (0:inf);
  integer code, switched, other, pattern;
  real done, scale, low, high, centre, pull, free, swing;

  analog begin
    code = (V(t0) > vlogic) + 2*(V(t1) > vlogic) + 4*(V(t2) > vlogic) + 8*(V(t3) > vlogic)
           + 16*(V(t4) > vlogic);
    switched = V(en) > vlogic;
    other = switched && code >= other_first && code <= other_last;
    pattern = switched && code >= pattern_first && code <= pattern_last;
    done = min(max(($abstime - drift_start)/drift_ramp, 0.0), 1.0);
    scale = 1 + drift*done;
    low = low0 + low_step*code;
    high = high0 + high_step*code;
    if (far) begin
      low = (1 - done)*low + done*(far_low0 + far_low_step*code);
      high = (1 - done)*high + done*(far_high0 + far_high_step*code);
    end
    low = (scale + drift_low*done)*low;
    high = (scale + drift_high*done)*high;
    centre = 0.5*(low + high)/ratio;
    pull = 0.5*(high - low)/ratio;
    if (!switched) begin
      free = parked_table ? scale*1e9*V(parked) : parked_ratio*centre;
      pull = 0.0;
    end else if (other) begin
      free = scale*(1 - other_slow)*fnom/ratio;
      pull = 0.0;
    end else if (pattern)
      free = fnom/ratio;
    else
      free = centre;
    I(phase) <+ cunit*ddt(V(phase));
    I(phase) <+ -cunit*(free - fnom/ratio + pull*sin(`M_TWO_PI*(V(inj) - ratio*V(phase))));

    // the swing in output cycles is a quarter of its size in ring cycles
    swing = pattern ? 0.5*pattern_depth/ratio*sin(`M_TWO_PI*pattern_rate*fnom/ratio*$abstime) : 0.0;
    V(out) <+ V(phase) + swing;
  end
endmodule
