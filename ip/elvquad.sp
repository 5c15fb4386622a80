* elvquad top level
.subckt elvquad ref iref fb pre clk0 clk90 clk180 clk270 b0 b1 b2 t0 t1 t2 t3 t4
+ preset preset_high preset_low preset_half cp_en reg_en inj_en pre_en ring_tap ring_tap90 vdd vss

* bias
xbias iref icp ireg idac vdd vss bias

* detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl cp_en icp vdd vss cp
xlpf vctrl preset preset_high preset_low preset_half vdd vss lpf

* regulated ring and its buffer
xreg vctrl vreg reg_en ireg vdd vss reg
xvco vreg b0 b1 b2 ring ring1 ring2 vss vco
xinjbuf ring inj inj_en vdd vss injbuf
xpre inj pre_en pre vdd vss prescaler

* taps of the ring for the logic's wander detector, sampled on fb
xtap ring1 ring2 ring_tap ring_tap90 vdd vss ringtap

* divider with its trimmed tail
xdac t0 t1 t2 t3 t4 vb idac vdd vss trimdac
xilfd inj vb ip in qp qn vdd vss ilfd

* quadrature buffers
xqbufi ip in clk0 clk180 vdd vss qbuf
xqbufq qp qn clk90 clk270 vdd vss qbuf

* feedback divider on clk0 and equal loads on the other phases
xfbdiv clk0 fb vdd vss fbdiv
xdummy90 clk90 dummy90 vdd vss fbdiv
xdummy180 clk180 dummy180 vdd vss fbdiv
xdummy270 clk270 dummy270 vdd vss fbdiv
.ends elvquad
