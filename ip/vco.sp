* elvquad regulated three-stage ring with a 3-bit capacitor band
.subckt vco vreg b0 b1 b2 out ring1 ring2 vss

* ring
Mn_out out ring2 vss vss nmos_slvt l=40n nfin=192 $ 192 fins: 1.1 mA of ring current at vreg 0.42 V (tt) for the ring's jitter share, 5.6 uA/fin, ring_spread.csv row tt 0.42 0.5
Mp_out out ring2 vreg vreg pmos_slvt l=40n nfin=192 $ 192 fins, as the NMOS: delay.csv rows slvt 40 with 1 and 2 pmos fins bracket equal edges, and equal counts give 49 % duty
Mn_ring1 ring1 out vss vss nmos_slvt l=40n nfin=192 $ 192 fins: 1.1 mA of ring current at vreg 0.42 V (tt) for the ring's jitter share, 5.6 uA/fin, ring_spread.csv row tt 0.42 0.5
Mp_ring1 ring1 out vreg vreg pmos_slvt l=40n nfin=192 $ 192 fins, as the NMOS: delay.csv rows slvt 40 with 1 and 2 pmos fins bracket equal edges, and equal counts give 49 % duty
Mn_ring2 ring2 ring1 vss vss nmos_slvt l=40n nfin=192 $ 192 fins: 1.1 mA of ring current at vreg 0.42 V (tt) for the ring's jitter share, 5.6 uA/fin, ring_spread.csv row tt 0.42 0.5
Mp_ring2 ring2 ring1 vreg vreg pmos_slvt l=40n nfin=192 $ 192 fins, as the NMOS: delay.csv rows slvt 40 with 1 and 2 pmos fins bracket equal edges, and equal counts give 49 % duty

* Fixed load and band put band 0 near 6.0 GHz at ss at 0 C and band 7 near 5.9 GHz at ff and at ff
* at 105 C, the slowest and fastest cases. The weights are not binary: they even out the steps where
* the window tunes least (ff at 105 C), so that adjacent bands overlap by 3 % there.
Cfixed_out out vss {52.7f*cscale}
Cfixed_ring1 ring1 vss {52.7f*cscale}
Cfixed_ring2 ring2 vss {52.7f*cscale}

* band, where a higher code adds capacitance and lowers the frequency
Cband0_out out plate0_out {19.2f*cscale}
Mswitch0_out plate0_out b0 vss vss nmos_lvt l=20n nfin=73 $ 73 fins: about 125 ohm at vgs 0.7 (37.7 uA/fin, gmid_lvt_l20.csv row nmos 0.700 0.35), 2.4 ps with its 19.2 fF, and lvt leaks less than slvt while the plate floats
Cband1_out out plate1_out {41.7f*cscale}
Mswitch1_out plate1_out b1 vss vss nmos_lvt l=20n nfin=158 $ 158 fins: same time constant as bit 0
Cband2_out out plate2_out {90.8f*cscale}
Mswitch2_out plate2_out b2 vss vss nmos_lvt l=20n nfin=343 $ 343 fins: same time constant as bit 0
Cband0_ring1 ring1 plate0_ring1 {19.2f*cscale}
Mswitch0_ring1 plate0_ring1 b0 vss vss nmos_lvt l=20n nfin=73 $ 73 fins: about 125 ohm at vgs 0.7 (37.7 uA/fin, gmid_lvt_l20.csv row nmos 0.700 0.35), 2.4 ps with its 19.2 fF, and lvt leaks less than slvt while the plate floats
Cband1_ring1 ring1 plate1_ring1 {41.7f*cscale}
Mswitch1_ring1 plate1_ring1 b1 vss vss nmos_lvt l=20n nfin=158 $ 158 fins: same time constant as bit 0
Cband2_ring1 ring1 plate2_ring1 {90.8f*cscale}
Mswitch2_ring1 plate2_ring1 b2 vss vss nmos_lvt l=20n nfin=343 $ 343 fins: same time constant as bit 0
Cband0_ring2 ring2 plate0_ring2 {19.2f*cscale}
Mswitch0_ring2 plate0_ring2 b0 vss vss nmos_lvt l=20n nfin=73 $ 73 fins: about 125 ohm at vgs 0.7 (37.7 uA/fin, gmid_lvt_l20.csv row nmos 0.700 0.35), 2.4 ps with its 19.2 fF, and lvt leaks less than slvt while the plate floats
Cband1_ring2 ring2 plate1_ring2 {41.7f*cscale}
Mswitch1_ring2 plate1_ring2 b1 vss vss nmos_lvt l=20n nfin=158 $ 158 fins: same time constant as bit 0
Cband2_ring2 ring2 plate2_ring2 {90.8f*cscale}
Mswitch2_ring2 plate2_ring2 b2 vss vss nmos_lvt l=20n nfin=343 $ 343 fins: same time constant as bit 0

* wire loads
Cw_out out vss {cwire}
Cw_ring1 ring1 vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_plate0_out plate0_out vss {cwire}
Cw_plate1_out plate1_out vss {cwire}
Cw_plate2_out plate2_out vss {cwire}
Cw_plate0_ring1 plate0_ring1 vss {cwire}
Cw_plate1_ring1 plate1_ring1 vss {cwire}
Cw_plate2_ring1 plate2_ring1 vss {cwire}
Cw_plate0_ring2 plate0_ring2 vss {cwire}
Cw_plate1_ring2 plate1_ring2 vss {cwire}
Cw_plate2_ring2 plate2_ring2 vss {cwire}
.ends vco
