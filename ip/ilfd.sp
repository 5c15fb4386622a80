* ilfd: two-stage ring injection-locked divide-by-4
.subckt ilfd inj vb ip in qp qn vdd vss

* common-gate tail, injection at the source
Mtail common vb tail_source vss nmos_lvt l=20n nfin=64 $ 64 fins: sixteen times the DAC replica, 3 uA/fin at code 10, gm/ID 18, gmid_lvt_l20.csv rows vgs 0.3 to 0.325
* Degenerate the tail from the buffer's edge on purpose. With the source tied straight to inj the
* low lock edge stopped following the code.
Rdegeneration tail_source inj {25*rscale} $ 25 ohm: 5 mV at 192 uA (code 10); the ilfd bench's ss lock edges were taken with it

* I cell, inverting from the Q outputs
Mi_left ip qp common vss nmos_lvt l=20n nfin=16 $ 16 fins: 5 mV offset sigma; 3 uA/fin at the crossing at code 10, gm/ID 18, gmid_lvt_l20.csv rows vgs 0.3 to 0.325
Mi_right in qn common vss nmos_lvt l=20n nfin=16 $ 16 fins: matches Mi_left
Mi_load_left ip in vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: 4 uA/fin at the crossing, gm/ID 13, so G'm/Gm is 0.72, gmid_lvt_l20.csv rows vgs 0.325 to 0.35
Mi_load_right in ip vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: matches Mi_load_left

* Q cell
Mq_left qn ip common vss nmos_lvt l=20n nfin=16 $ 16 fins: same cell as Mi_left
Mq_right qp in common vss nmos_lvt l=20n nfin=16 $ 16 fins: same cell as Mi_right
Mq_load_left qp qn vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: same load as Mi_load_left
Mq_load_right qn qp vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: same load as Mi_load_right

* Output capacitors hold the divider's frequency at about three times the first cut's current. That
* current lowers gm/ID on pairs and loads, and with the slower edges the tail rather than the latch
* sets each crossing, so a load's offset moves the phases less. With 14 fF or more and a 2 uA DAC
* step the ss divider never ran ahead at the top codes, and the window search found no upper end.
Cout_ip ip vss {10f*cscale} $ 10 fF: puts the window at 6.05 GHz on codes 9 to 15 at ss with the 1 uA DAC step
Cout_in in vss {10f*cscale} $ 10 fF: matches Cout_ip
Cout_qp qp vss {10f*cscale} $ 10 fF: matches Cout_ip
Cout_qn qn vss {10f*cscale} $ 10 fF: matches Cout_ip

Cw_common common vss {cwire}
Cw_tail_source tail_source vss {cwire}
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_qp qp vss {cwire}
Cw_qn qn vss {cwire}
.ends ilfd
