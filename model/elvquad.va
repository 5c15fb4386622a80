// Behavioural blocks of the elvquad loop, by phase

`include "disciplines.vams"
`include "constants.vams"

// Every phase node holds the phase in cycles less fnom*t, where fnom is the nominal frequency
// of that signal. The node then stays within a few cycles, so reltol on it still means a
// fraction of a picosecond, and edges come out of a sine of the whole phase.

module regulator(vctrl, vreg);
  inout vctrl, vreg;
  electrical vctrl, vreg;
  parameter real gain = 1.0;
  parameter real pole = 300e6 from (0:inf);
  parameter real vmax = 0.64;
  parameter real gunit = 1e-3 from (0:inf);
  real target;

  analog begin
    target = min(gain*V(vctrl), vmax);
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
// parked_ratio times a quarter of the switched centre. Switched, its lock edges at the input move
// linearly with the code, and Adler's equation holds between them. All frequencies move together
// by drift, ramped in from drift_start over drift_ramp.
module trimmed_divider(inj, en, t0, t1, t2, t3, t4, phase);
  inout inj, en, t0, t1, t2, t3, t4, phase;
  electrical inj, en, t0, t1, t2, t3, t4, phase;
  parameter real fnom = 6.4e9 from (0:inf);
  parameter integer ratio = 4 from [1:inf);
  parameter real low0 = 3.33e9;
  parameter real low_step = 0.16e9;
  parameter real high0 = 1.73e9;
  parameter real high_step = 0.48e9;
  parameter real parked_ratio = 1.65 from (0:inf);
  parameter real drift = 0.0;
  parameter real drift_start = 1.0;
  parameter real drift_ramp = 1e-6 from (0:inf);
  parameter real vlogic = 0.35;
  parameter real cunit = 1e-12 from (0:inf);
  integer code;
  real scale, low, high, centre, pull, free;

  analog begin
    code = (V(t0) > vlogic) + 2*(V(t1) > vlogic) + 4*(V(t2) > vlogic) + 8*(V(t3) > vlogic)
           + 16*(V(t4) > vlogic);
    scale = 1 + drift*min(max(($abstime - drift_start)/drift_ramp, 0.0), 1.0);
    low = scale*(low0 + low_step*code);
    high = scale*(high0 + high_step*code);
    centre = 0.5*(low + high)/ratio;
    if (V(en) > vlogic) begin
      free = centre;
      pull = 0.5*(high - low)/ratio;
    end else begin
      free = parked_ratio*centre;
      pull = 0.0;
    end
    I(phase) <+ cunit*ddt(V(phase));
    I(phase) <+ -cunit*(free - fnom/ratio + pull*sin(`M_TWO_PI*(V(inj) - ratio*V(phase))));
  end
endmodule
