* ilfd: two-stage ring injection-locked divide-by-4
.subckt ilfd inj vb ip in qp qn vdd vss

* common-gate tail, injection at the source
Mtail common vb tail_source vss nmos_lvt l=20n nfin=384 $ 384 fins: 24 times the DAC's 16-fin replica, which runs 3 uA/fin at code 10 (gm/ID 18, gmid_lvt_l20.csv rows vgs 0.3 to 0.325); with about 80 mV across it the tail conducts 0.86 mA there (gm_ratio.csv, tt)
* Degenerate the tail from the buffer's edge on purpose. With the source tied straight to inj the
* low lock edge stopped following the code.
Rdegeneration tail_source inj {3.125*rscale} $ 3.125 ohm: an eighth of the old 25 ohm for eight times the current, 2.7 mV at the tail's 0.86 mA (code 10)

* I cell, inverting from the Q outputs
Mi_left ip qp common vss nmos_lvt l=40n nfin=208 $ 208 fins at 40 nm: 1.4 mV offset sigma; a quarter of the tail is 1.04 uA/fin at code 10, gm/ID 24, gmid_lvt_l40.csv rows vgs 0.275 to 0.3
Mi_right in qn common vss nmos_lvt l=40n nfin=208 $ 208 fins: matches Mi_left
Mi_load_left ip in vdd vdd pmos_lvt l=40n nfin=104 $ 104 fins at 40 nm: 2.1 uA/fin at the crossing at code 10, gm/ID 14.6, so G'm/Gm is 0.6 (gmid_lvt_l40.csv pmos rows vgs 0.325 to 0.35; 0.57 to 0.67 at the placed codes, gm_ratio.csv); 160 fins (0.75) latched at ff below code 6
Mi_load_right in ip vdd vdd pmos_lvt l=40n nfin=104 $ 104 fins: matches Mi_load_left

* Q cell
Mq_left qn ip common vss nmos_lvt l=40n nfin=208 $ 208 fins: same cell as Mi_left
Mq_right qp in common vss nmos_lvt l=40n nfin=208 $ 208 fins: same cell as Mi_right
Mq_load_left qp qn vdd vdd pmos_lvt l=40n nfin=104 $ 104 fins: same load as Mi_load_left
Mq_load_right qn qp vdd vdd pmos_lvt l=40n nfin=104 $ 104 fins: same load as Mi_load_right

* The output capacitors trade the ss range against matching. Fixed capacitance narrows the ss range
* while the 40 nm pairs' own gate capacitance does not, so the pairs carry much of each node's load.
* More fixed capacitance lowers a load's phase error per sigma, and less widens the ss range.
Cout_ip ip vss {56f*cscale} $ 56 fF: 7 fF for every 26 pair fins; 72 fF left 0.09 GHz of spare at the ss high edge and with 88 fF the ss window ran past code 31, for 1.03 and 0.95 degrees of load mismatch against 1.08
Cout_in in vss {56f*cscale} $ 56 fF: matches Cout_ip
Cout_qp qp vss {56f*cscale} $ 56 fF: matches Cout_ip
Cout_qn qn vss {56f*cscale} $ 56 fF: matches Cout_ip

Cw_common common vss {cwire}
Cw_tail_source tail_source vss {cwire}
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_qp qp vss {cwire}
Cw_qn qn vss {cwire}
.ends ilfd
