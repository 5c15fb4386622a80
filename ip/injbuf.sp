* injbuf: ring node to full-swing injection edge
.subckt injbuf in inj inj_en vdd vss

* coupling and self-bias
Cc in bias {2f*cscale}
Rf bias first {200k*rscale}
M1n first bias vss vss nmos_slvt l=20n nfin=1 $ 1 fin: 11 uA at the 0.35 V trip point, gm/ID 8.2, gmid_slvt_l20.csv nmos vgs 0.350 vds 0.35
M1p first bias vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: 8.3 uA at 0.35 V, gm/ID 8.8, gmid_slvt_l20.csv pmos vgs 0.350 vds 0.35

* gain stage
* Its trip point is set below the first stage's on purpose. The chain then rests
* near the rails in the operating point, where a balanced chain sat at mid-rail
* and ngspice reported a singular matrix during gmin stepping.
M2n second first vss vss nmos_slvt l=20n nfin=4 $ 4 fins: 4:3 against the pull-up skews the trip point down
M2p second first vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: 0.2 fF/fin into the enable gate, delay.csv slvt 20 1 0.70 0.2

* enable gate
M3na gated second mid vss nmos_slvt l=20n nfin=12 $ 12 fins in series: fall speed trimmed for 50 % duty at inj
M3nb mid inj_en vss vss nmos_slvt l=20n nfin=12 $ 12 fins in series with M3na
M3pa gated second vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: 0.33 fF/fin into the driver, 6 ps, delay.csv slvt 20 1 0.70 0.3
M3pb gated inj_en vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: holds the driver input high when parked

* driver
M4n inj gated vss vss nmos_slvt l=20n nfin=24 $ 24 fins: 200 ohm on, 20 mV at 100 uA of tail current
M4p inj gated vdd vdd pmos_slvt l=20n nfin=32 $ 32 fins: rise matched to fall, 0.1 fF/fin, 3.9 ps slew, delay.csv slvt 20 1 0.70 0.1

Cw_bias bias vss {cwire}
Cw_first first vss {cwire}
Cw_second second vss {cwire}
Cw_gated gated vss {cwire}
Cw_mid mid vss {cwire}
Cw_inj inj vss {cwire}
.ends injbuf
