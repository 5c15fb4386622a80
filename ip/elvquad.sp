* elvquad top level
.subckt elvquad ref iref fb pre clk0 clk90 clk180 clk270 b0 b1 b2 t0 t1 t2 t3 t4
+ preset preset_high preset_low cp_en reg_en inj_en pre_en ring_tap ring_tap90 vdd vss

* bias
xbias iref icp ireg idac vdd vss bias

* detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl cp_en icp vdd vss cp
xlpf vctrl preset preset_high preset_low vdd vss lpf

* regulated ring and its buffer
xreg vctrl vreg reg_en ireg vdd vss reg
xvco vreg b0 b1 b2 ring vss vco
xinjbuf ring inj inj_en vdd vss injbuf
xpre inj pre_en pre vdd vss prescaler

* Ring taps for the logic's wander detector, sampled on fb. The second lags the first by five unloaded
* kit inverters, about a quarter ring period: 27 to 52 ps, 0.15 to 0.33 ring cycles over the five
* conditions, so a transition of one tap is at least 0.15 ring cycles from any of the other's
* (sizing/tables/tap_delay.csv). Its level is inverted, which the logic ignores.
xtapa vss vdd inj ring_tap_b INVx1_ASAP7_75t_R $ x1 rather than xp33 or xp67: its 3-fin gate is still no load for inj's 576-fin driver, and it drives both taps in 19.6 ps at tt
xtapb vss vdd ring_tap_b ring_tap INVx1_ASAP7_75t_R $ x1: drives the logic's synchroniser input only
xtapc vss vdd ring_tap_b ring_tap_1 INVx1_ASAP7_75t_R $ x1 at fanout 1, about 7 ps at tt: the delay comes from the count of stages, not from loads that scale with cscale
xtapd vss vdd ring_tap_1 ring_tap_2 INVx1_ASAP7_75t_R $ as xtapc
xtape vss vdd ring_tap_2 ring_tap_3 INVx1_ASAP7_75t_R $ as xtapc
xtapf vss vdd ring_tap_3 ring_tap_4 INVx1_ASAP7_75t_R $ as xtapc
xtapg vss vdd ring_tap_4 ring_tap_5 INVx1_ASAP7_75t_R $ as xtapc
xtaph vss vdd ring_tap_5 ring_tap90 INVx1_ASAP7_75t_R $ x1 as xtapb, so the two taps end alike
Cw_ring_tap_b ring_tap_b vss {cwire}
Cw_ring_tap ring_tap vss {cwire}
Cw_ring_tap_1 ring_tap_1 vss {cwire}
Cw_ring_tap_2 ring_tap_2 vss {cwire}
Cw_ring_tap_3 ring_tap_3 vss {cwire}
Cw_ring_tap_4 ring_tap_4 vss {cwire}
Cw_ring_tap_5 ring_tap_5 vss {cwire}
Cw_ring_tap90 ring_tap90 vss {cwire}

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
