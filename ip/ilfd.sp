* ilfd: two-stage ring injection-locked divide-by-4
.subckt ilfd inj vb ip in qp qn vdd vss

* common-gate tail, injection at the source
Mtail common vb tail_source vss nmos_lvt l=20n nfin=16 $ 16 fins: four times the DAC replica, 3 uA/fin at code 13, gm/ID 19, gmid_lvt_l20.csv row vgs 0.3; 8 fins fell out of saturation at high codes
* Degenerate the tail from the buffer's edge on purpose. With the source tied straight to inj,
* the low lock edge stayed near 5.75 GHz whatever the code, and 300 ohm brings it to 4.6 GHz.
Rdegeneration tail_source inj {300*rscale} $ 300 ohm: 1 kohm starved the tail and lost lock at 6.05 GHz

* I cell, inverting from the Q outputs
Mi_left ip qp common vss nmos_lvt l=20n nfin=4 $ 4 fins: 2 uA/fin at the crossing, gm/ID 21, gmid_lvt_l20.csv rows vgs 0.275 to 0.3
Mi_right in qn common vss nmos_lvt l=20n nfin=4 $ 4 fins: matches Mi_left
Mi_load_left ip in vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: 2.7 uA/fin at the crossing, gm/ID 15.5, so G'm/Gm is 0.75, gmid_lvt_l20.csv rows vgs 0.3 to 0.325
Mi_load_right in ip vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: matches Mi_load_left

* Q cell
Mq_left qn ip common vss nmos_lvt l=20n nfin=4 $ 4 fins: same cell as Mi_left
Mq_right qp in common vss nmos_lvt l=20n nfin=4 $ 4 fins: same cell as Mi_right
Mq_load_left qp qn vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: same load as Mi_load_left
Mq_load_right qn qp vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: same load as Mi_load_right

Cw_common common vss {cwire}
Cw_tail_source tail_source vss {cwire}
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_qp qp vss {cwire}
Cw_qn qn vss {cwire}
.ends ilfd
