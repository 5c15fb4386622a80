* trimdac: 5-bit tail-current DAC into a replica of the divider's tail
.subckt trimdac t0 t1 t2 t3 t4 vb ibias vdd vss

* reference diode, 10 uA
Mreference ibias ibias vdd vdd pmos_lvt l=40n nfin=10 $ 10 fins: 1 uA/fin, gm/ID 19, gm/gds 70, gmid_lvt_l40.csv row vgs 0.3

* fixed floor and binary-weighted sources, 1 uA a fin
Mfloor vb ibias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2 uA floor keeps the ring running at code 0
Msource0 drain0 ibias vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: LSB, 1 uA, 16 uA in the tail
Msource1 drain1 ibias vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: 2 uA
Msource2 drain2 ibias vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: 4 uA
Msource3 drain3 ibias vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: 8 uA
Msource4 drain4 ibias vdd vdd pmos_lvt l=40n nfin=16 $ 16 fins: MSB, 16 uA

* bit switches
Mswitch0 drain0 t0 vb vss nmos_slvt l=20n nfin=2 $ 2 fins: 1 uA, well below 7 uA/fin at 0.3 V gate drive, gmid_slvt_l20.csv row vgs 0.3
Mswitch1 drain1 t1 vb vss nmos_slvt l=20n nfin=2 $ 2 fins: 2 uA, same row
Mswitch2 drain2 t2 vb vss nmos_slvt l=20n nfin=4 $ 4 fins: 4 uA, same row
Mswitch3 drain3 t3 vb vss nmos_slvt l=20n nfin=6 $ 6 fins: 8 uA, same row
Mswitch4 drain4 t4 vb vss nmos_slvt l=20n nfin=12 $ 12 fins: 16 uA, same row

* tail replica
Mreplica vb vb vss vss nmos_lvt l=20n nfin=4 $ 4 fins: a sixteenth of the 64-fin tail, 3 uA/fin at code 10, gmid_lvt_l20.csv rows vgs 0.3 to 0.325

* Bypass vb hard. Each inj edge kicked it by about 0.13 V through the tail's gate, so the tail
* started every pulse starved and the ff window had a chaotic code inside it.
Cbypass vb vss {500f*cscale} $ 500 fF: 2.3 ns against the replica's 0.22 mS at code 10 (gm/ID 18), well inside the 20 settle cycles

Cw_vb vb vss {cwire}
Cw_drain0 drain0 vss {cwire}
Cw_drain1 drain1 vss {cwire}
Cw_drain2 drain2 vss {cwire}
Cw_drain3 drain3 vss {cwire}
Cw_drain4 drain4 vss {cwire}
.ends trimdac
