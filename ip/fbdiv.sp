* fbdiv: TSPC divide-by-4
.subckt fbdiv in out vdd vss

* input buffer
Min clock in vss vss nmos_slvt l=20n nfin=1 $ 1 fin: light load on the phase, 0.2 fF/fin into stage 1, delay.csv slvt 20 1 0.70 0.2
Mip clock in vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: matches the pull-down

* divide-by-2, stage 1
M1pd feed1 div2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: divides above 20 GHz at tt, far beyond 1.6 GHz
M1pc sample1 clock feed1 vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1nd sample1 div2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1pp eval1 clock vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1ns eval1 sample1 foot1 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1nc foot1 clock vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1po div2 eval1 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1nh div2 clock hold1 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1ne hold1 eval1 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd

* divide-by-2, stage 2
M2pd feed2 div4 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum, half the rate of stage 1
M2pc sample2 div2 feed2 vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2nd sample2 div4 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2pp eval2 div2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2ns eval2 sample2 foot2 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2nc foot2 div2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2po div4 eval2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2nh div4 div2 hold2 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2ne hold2 eval2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd

* output buffer
Mon out div4 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: drives the detector's TSPC input, delay.csv slvt 20 1 0.70 0.3
Mop out div4 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches the pull-down

Cw_clock clock vss {cwire}
Cw_feed1 feed1 vss {cwire}
Cw_sample1 sample1 vss {cwire}
Cw_eval1 eval1 vss {cwire}
Cw_foot1 foot1 vss {cwire}
Cw_hold1 hold1 vss {cwire}
Cw_feed2 feed2 vss {cwire}
Cw_sample2 sample2 vss {cwire}
Cw_eval2 eval2 vss {cwire}
Cw_foot2 foot2 vss {cwire}
Cw_hold2 hold2 vss {cwire}
Cw_div2 div2 vss {cwire}
Cw_div4 div4 vss {cwire}
Cw_out out vss {cwire}
.ends fbdiv
