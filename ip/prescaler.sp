* prescaler: gated TSPC divide-by-16
.subckt prescaler in en out vdd vss

* clock gate
Mgna gateb in gatemid vss nmos_slvt l=20n nfin=2 $ 2 fins in series match a 1-fin pull-down
Mgnb gatemid en vss vss nmos_slvt l=20n nfin=2 $ 2 fins in series with Mgna
Mgpa gateb in vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: 0.2 fF/fin into the clock inverter, delay.csv slvt 20 1 0.70 0.2
Mgpb gateb en vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: holds the clock low when disabled
Mcn clock gateb vss vss nmos_slvt l=20n nfin=2 $ 2 fins: four clock gates of stage 1, 0.15 fF/fin, delay.csv slvt 20 1 0.70 0.1
Mcp clock gateb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches the pull-down
Men enb en vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static control
Mep enb en vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static control

* divide-by-2, stage 1
M1pd feed1 div2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: divides at 20 GHz at tt, 2.5 times the top input
M1pc sample1 clock feed1 vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1nd sample1 div2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1pp eval1 clock vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1ns eval1 sample1 foot1 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1nc foot1 clock vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1po div2 eval1 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1nh div2 clock hold1 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd
M1ne hold1 eval1 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M1pd

* divide-by-2, stage 2
M2pd feed2 div4 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum, clocked at half the rate of stage 1
M2pc sample2 div2 feed2 vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2nd sample2 div4 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2pp eval2 div2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2ns eval2 sample2 foot2 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2nc foot2 div2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2po div4 eval2 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2nh div4 div2 hold2 vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd
M2ne hold2 eval2 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: as M2pd

* divide-by-2, stage 3
M3pd feed3 div8 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3pc sample3 div4 feed3 vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3nd sample3 div8 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3pp eval3 div4 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3ns eval3 sample3 foot3 vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3nc foot3 div4 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3po div8 eval3 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3nh div8 div4 hold3 vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M3ne hold3 eval3 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum

* divide-by-2, stage 4
M4pd feed4 div16 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4pc sample4 div8 feed4 vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4nd sample4 div16 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4pp eval4 div8 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4ns eval4 sample4 foot4 vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4nc foot4 div8 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4po div16 eval4 vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4nh div16 div8 hold4 vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum
M4ne hold4 eval4 vss vss nmos_slvt l=20n nfin=1 $ 1 fin: minimum

* parking
* Every stage output is pulled low while disabled. With its clock low too, each
* stage then has every node driven, so nothing floats to mid-rail and draws current.
Mr1 div2 enb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static reset
Mr2 div4 enb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static reset
Mr3 div8 enb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static reset
Mr4 div16 enb vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static reset

* output
Mon out div16 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: drives the logic's INVx2 input, delay.csv slvt 20 1 0.70 0.5
Mop out div16 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: matches the pull-down

Cw_gateb gateb vss {cwire}
Cw_gatemid gatemid vss {cwire}
Cw_clock clock vss {cwire}
Cw_enb enb vss {cwire}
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
Cw_feed3 feed3 vss {cwire}
Cw_sample3 sample3 vss {cwire}
Cw_eval3 eval3 vss {cwire}
Cw_foot3 foot3 vss {cwire}
Cw_hold3 hold3 vss {cwire}
Cw_feed4 feed4 vss {cwire}
Cw_sample4 sample4 vss {cwire}
Cw_eval4 eval4 vss {cwire}
Cw_foot4 foot4 vss {cwire}
Cw_hold4 hold4 vss {cwire}
Cw_div2 div2 vss {cwire}
Cw_div4 div4 vss {cwire}
Cw_div8 div8 vss {cwire}
Cw_div16 div16 vss {cwire}
Cw_out out vss {cwire}
.ends prescaler
