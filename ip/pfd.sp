* TSPC phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* The keepers on ry and rx (and fy, fx) give the dynamic nodes a defined operating
* point. ry has no nmos keeper because that makes a loop through the reset path
* with two stable states, and ngspice then fails to find an operating point.

* up and dn reach their inverters through an always-on pass gate that stands in for
* the extra inverter on upb and dnb, so the four switch gates of the pump toggle
* together and their skew stays out of the static phase error.

* ref flop
Mpr1 ra rst vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge in series with Mpr2, delay.csv row lvt 20 2 0.70 0.2
Mpr2 rx ref ra vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpr1
Mnr1 rx rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: reset pulls rx down within the reset pulse, delay.csv row lvt 20 2 0.70 0.2
Mpr3 ry rx vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: restores ry after reset, delay.csv row lvt 20 2 0.70 0.2
Mnr2 ry rx rb vss nmos_lvt l=20n nfin=2 $ 2 fins: evaluate stack with Mnr3, delay.csv row lvt 20 2 0.70 0.2
Mnr3 rb ref vss vss nmos_lvt l=20n nfin=2 $ 2 fins: evaluate stack with Mnr2
Mpr4 ryi ry vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the upb inverter, the nand and a keeper, delay.csv row lvt 20 2 0.70 0.5
Mnr4 ryi ry vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mpr4
Mpr5 upb ryi vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives a 10-fin switch gate, delay.csv row lvt 20 2 0.70 1
Mnr5 upb ryi vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mpr5
Mtrn ry vdd ryt vss nmos_lvt l=20n nfin=1 $ 1 fin: pass gate as slow as the ryi inverter, aligned by simulation
Mtrp ry vss ryt vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Mtrn
Mpr6 up ryt vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: same drive as upb
Mnr6 up ryt vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same drive as upb
Mkr1 ry ryi vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin at l=40n: keeper, far weaker than the evaluate stack, delay.csv row rvt 40 1 0.70
Mkr3 rx ry vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin at l=40n: keeper, far weaker than Mnr1
Mkr4 rx ry rk vss nmos_rvt l=40n nfin=1 $ 1 fin at l=40n: keeper, far weaker than the precharge
Mkr5 rk ref vss vss nmos_rvt l=40n nfin=1 $ 1 fin at l=40n: keeps rx low only while ref is high

* fb flop
Mpf1 fa rst vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpr1
Mpf2 fx fb fa vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpr2
Mnf1 fx rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnr1
Mpf3 fy fx vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpr3
Mnf2 fy fx fbb vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnr2
Mnf3 fbb fb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnr3
Mpf4 fyi fy vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpr4
Mnf4 fyi fy vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnr4
Mpf5 dnb fyi vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as Mpr5
Mnf5 dnb fyi vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnr5
Mtfn fy vdd fyt vss nmos_lvt l=20n nfin=1 $ 1 fin: as Mtrn
Mtfp fy vss fyt vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Mtrp
Mpf6 dn fyt vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as Mpr6
Mnf6 dn fyt vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnr6
Mkf1 fy fyi vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin at l=40n: as Mkr1
Mkf3 fx fy vdd vdd pmos_rvt l=40n nfin=1 $ 1 fin at l=40n: as Mkr3
Mkf4 fx fy fk vss nmos_rvt l=40n nfin=1 $ 1 fin at l=40n: as Mkr4
Mkf5 fk fb vss vss nmos_rvt l=40n nfin=1 $ 1 fin at l=40n: as Mkr5

* reset nand and delay, about 20 ps from ryi and fyi to rst
Mpn1 rstb ryi vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up, delay.csv row lvt 20 1 0.70 0.3
Mpn2 rstb fyi vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Mnn1 rstb ryi nn vss nmos_lvt l=20n nfin=2 $ 2 fins: two in series, so twice the fins
Mnn2 nn fyi vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnn1
Mpd1 d1 rstb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: delay stage, 7 ps, delay.csv row lvt 20 1 0.70 0.3
Mnd1 d1 rstb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay stage
Mpd2 d2 d1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: delay stage, 7 ps, delay.csv row lvt 20 1 0.70 0.3
Mnd2 d2 d1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay stage
Mpd3 rst d2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives four reset gates, delay.csv row lvt 20 2 0.70 0.5
Mnd3 rst d2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mpd3

* wire loads
Cw_ra ra vss {cwire}
Cw_rx rx vss {cwire}
Cw_ry ry vss {cwire}
Cw_rb rb vss {cwire}
Cw_rk rk vss {cwire}
Cw_fa fa vss {cwire}
Cw_fx fx vss {cwire}
Cw_fy fy vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_fk fk vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_nn nn vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_rst rst vss {cwire}
Cw_up up vss {cwire}
Cw_ryi ryi vss {cwire}
Cw_ryt ryt vss {cwire}
Cw_fyi fyi vss {cwire}
Cw_fyt fyt vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
