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
xvco vreg b0 b1 b2 ring vss vco
xinjbuf ring inj inj_en vdd vss injbuf
xpre inj pre_en pre vdd vss prescaler

* Ring taps for the logic's wander detector, sampled on fb. The second lags the first by about a
* quarter ring period (0.19 to 0.24 ring cycles at tt), so a transition of one tap is at least
* 0.13 ring cycles from any of the other's over the five conditions (sizing/tables/tap_delay.csv).
* Its level is inverted, which the logic ignores.
xtapa vss vdd inj ring_tap_b INVx1_ASAP7_75t_R $ x1 rather than xp33 or xp67: its 3-fin gate is still no load for inj's 576-fin driver, and it drives both taps
xtapb vss vdd ring_tap_b ring_tap INVx1_ASAP7_75t_R $ x1: drives the logic's synchroniser input only
xtapc vss vdd ring_tap_b ring_tap_1 INVx1_ASAP7_75t_R $ x1 into Ctap: the lag comes from one slow edge, since every further kit cell costs the loop bench time steps at each ring edge
Ctap ring_tap_1 vss {5f*cscale} $ 5 fF: the least gap falls at ff at 5.6 GHz or at ss at 6.4 GHz, where the slow edge's rise lags most, and 5 fF sets them equal (4 fF gives 0.11 cycles, 6 fF 0.09)
xtapd vss vdd ring_tap_1 ring_tap90 INVx1_ASAP7_75t_R $ x1 as xtapb: restores a fast edge for the synchroniser
Cw_ring_tap_b ring_tap_b vss {cwire}
Cw_ring_tap ring_tap vss {cwire}
Cw_ring_tap_1 ring_tap_1 vss {cwire}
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
