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
M2n second first vss vss nmos_slvt l=20n nfin=24 $ 24 fins: 4:3 against the pull-up skews the trip point down, three times the old stage for the larger driver
M2p second first vdd vdd pmos_slvt l=20n nfin=18 $ 18 fins: fanout 6 into the enable gate, delay.csv slvt 20 1 0.70 0.2

* enable gate
M3na gated second mid vss nmos_slvt l=20n nfin=144 $ 144 fins in series: twelve times the first cut, whose fall speed was trimmed for 50 % duty at inj
M3nb mid inj_en vss vss nmos_slvt l=20n nfin=144 $ 144 fins in series with M3na
M3pa gated second vdd vdd pmos_slvt l=20n nfin=96 $ 96 fins: fanout 6 into the driver, delay.csv slvt 20 1 0.70 0.3
M3pb gated inj_en vdd vdd pmos_slvt l=20n nfin=96 $ 96 fins: holds the driver input high when parked

* driver
M4n inj gated vss vss nmos_slvt l=20n nfin=576 $ 576 fins: 8 ohm on, 7 mV at the tail's 0.86 mA (code 10)
M4p inj gated vdd vdd pmos_slvt l=20n nfin=768 $ 768 fins: rise matched to fall, 4:3 as in the first cut

Cw_bias bias vss {cwire}
Cw_first first vss {cwire}
Cw_second second vss {cwire}
Cw_gated gated vss {cwire}
Cw_mid mid vss {cwire}
Cw_inj inj vss {cwire}
.ends injbuf
