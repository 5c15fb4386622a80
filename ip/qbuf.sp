* qbuf: differential-to-CMOS converter and clock driver for one phase pair
.subckt qbuf inp inn outp outn vdd vss

* input pair
M1 a inp tail vss nmos_slvt l=20n nfin=48 $ 48 fins: 20 mV*sqrt(2/48) = 4.1 mV offset sigma, 0.45 ps at 9 mV/ps; 1.8 uA/fin at the crossing (86 uA a side at tt), gm/ID 22, gmid_slvt_l20.csv rows vgs 0.200 to 0.225
M2 b inn tail vss nmos_slvt l=20n nfin=48 $ 48 fins: matches M1
Rt tail vss {900*rscale} $ 900 ohm: 0.155 V across it at the inputs' crossing gives 173 uA at tt, and the ratio to the loads holds the crossing of a and b at vdd - 0.25 V

* loads
Rla a vdd {2.7k*rscale} $ 2.7 kohm: 86 uA a side puts the crossing of a and b at 0.45 V, gain 5 with gm 1.9 mS
Rlb b vdd {2.7k*rscale} $ 2.7 kohm: matches Rla

* first inverters
M3 c a vss vss nmos_lvt l=20n nfin=8 $ 8 fins: lvt leaves 0.2 uA/fin at the 0.2 V low of a, gmid_lvt_l20.csv row vgs 0.200; 8 rather than 4 fins halves this stage's share of the edge skew
M4 c a vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: twice the NMOS lifts the trip point to 0.36 V, below the 0.45 V crossing of a and b (tt)
M5 d b vss vss nmos_lvt l=20n nfin=8 $ 8 fins: matches M3
M6 d b vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: matches M4

* duty keeper
M7 c d vss vss nmos_lvt l=20n nfin=6 $ 6 fins: three quarters of the first inverter pulls c and d into opposition without latching against it
M8 c d vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: keeps the first inverter's trip point
M9 d c vss vss nmos_lvt l=20n nfin=6 $ 6 fins: matches M7
M10 d c vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches M8

* second inverters
M11 e c vss vss nmos_lvt l=20n nfin=10 $ 10 fins: fanout of 1.4 into the driver, about 4 ps, delay.csv lvt 20 nm row pmos_fins 1 at 0.1 fF/fin
M12 e c vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: 1.2 times the NMOS, as in the driver
M13 f d vss vss nmos_lvt l=20n nfin=10 $ 10 fins: matches M11
M14 f d vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: matches M12

* drivers
M15 outp e vss vss nmos_lvt l=20n nfin=14 $ 14 fins: 20 fF, INVx8 and fbdiv are 1.6 fF/fin, 26 ps and a 26 ps slew, delay.csv lvt 20 nm row pmos_fins 1 at 1.5 fF/fin
M16 outp e vdd vdd pmos_lvt l=20n nfin=17 $ 17 fins: 1.2 times the NMOS evens the rise and fall into the load, so duty stays within 0.15 % over corners
M17 outn f vss vss nmos_lvt l=20n nfin=14 $ 14 fins: matches M15
M18 outn f vdd vdd pmos_lvt l=20n nfin=17 $ 17 fins: matches M16

Cw_tail tail vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
Cw_e e vss {cwire}
Cw_f f vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends qbuf
