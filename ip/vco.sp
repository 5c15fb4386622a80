* elvquad regulated three-stage ring with a 3-bit capacitor band
.subckt vco vreg b0 b1 b2 out vss

* ring
Mn_out out ring2 vss vss nmos_slvt l=40n nfin=192 $ 192 fins: 0.6 mA of ring current for the ring's jitter share, 8.2 uA/fin peak at 0.35 V, gmid_slvt_l40.csv row nmos 0.350 0.35
Mp_out out ring2 vreg vreg pmos_slvt l=40n nfin=192 $ 192 fins, as the NMOS: delay.csv rows slvt 40 with 1 and 2 pmos fins at 0.35 V bracket equal edges, and equal counts give 49 % duty
Mn_ring1 ring1 out vss vss nmos_slvt l=40n nfin=192 $ 192 fins: 0.6 mA of ring current for the ring's jitter share, 8.2 uA/fin peak at 0.35 V, gmid_slvt_l40.csv row nmos 0.350 0.35
Mp_ring1 ring1 out vreg vreg pmos_slvt l=40n nfin=192 $ 192 fins, as the NMOS: delay.csv rows slvt 40 with 1 and 2 pmos fins at 0.35 V bracket equal edges, and equal counts give 49 % duty
Mn_ring2 ring2 ring1 vss vss nmos_slvt l=40n nfin=192 $ 192 fins: 0.6 mA of ring current for the ring's jitter share, 8.2 uA/fin peak at 0.35 V, gmid_slvt_l40.csv row nmos 0.350 0.35
Mp_ring2 ring2 ring1 vreg vreg pmos_slvt l=40n nfin=192 $ 192 fins, as the NMOS: delay.csv rows slvt 40 with 1 and 2 pmos fins at 0.35 V bracket equal edges, and equal counts give 49 % duty

* The fixed load keeps band 0 near 9.2 GHz at tt. Band 0 still clears 6.4 GHz at ss,
* and the step from band 0 to band 1 stays small enough for the bands to overlap there.
Cfixed_out out vss {26f*cscale}
Cfixed_ring1 ring1 vss {26f*cscale}
Cfixed_ring2 ring2 vss {26f*cscale}

* band, where a higher code adds capacitance and lowers the frequency
Cband0_out out plate0_out {12.7f*cscale}
Mswitch0_out plate0_out b0 vss vss nmos_lvt l=20n nfin=48 $ 48 fins: about 190 ohm at vgs 0.7 (37.7 uA/fin, gmid_lvt_l20.csv row nmos 0.700 0.35), 2.4 ps with its 12.7 fF unit, and lvt leaks less than slvt while the plate floats
Cband1_out out plate1_out {25.4f*cscale}
Mswitch1_out plate1_out b1 vss vss nmos_lvt l=20n nfin=96 $ 96 fins: two units, same time constant as bit 0
Cband2_out out plate2_out {50.8f*cscale}
Mswitch2_out plate2_out b2 vss vss nmos_lvt l=20n nfin=192 $ 192 fins: four units, same time constant as bit 0
Cband0_ring1 ring1 plate0_ring1 {12.7f*cscale}
Mswitch0_ring1 plate0_ring1 b0 vss vss nmos_lvt l=20n nfin=48 $ 48 fins: about 190 ohm at vgs 0.7 (37.7 uA/fin, gmid_lvt_l20.csv row nmos 0.700 0.35), 2.4 ps with its 12.7 fF unit, and lvt leaks less than slvt while the plate floats
Cband1_ring1 ring1 plate1_ring1 {25.4f*cscale}
Mswitch1_ring1 plate1_ring1 b1 vss vss nmos_lvt l=20n nfin=96 $ 96 fins: two units, same time constant as bit 0
Cband2_ring1 ring1 plate2_ring1 {50.8f*cscale}
Mswitch2_ring1 plate2_ring1 b2 vss vss nmos_lvt l=20n nfin=192 $ 192 fins: four units, same time constant as bit 0
Cband0_ring2 ring2 plate0_ring2 {12.7f*cscale}
Mswitch0_ring2 plate0_ring2 b0 vss vss nmos_lvt l=20n nfin=48 $ 48 fins: about 190 ohm at vgs 0.7 (37.7 uA/fin, gmid_lvt_l20.csv row nmos 0.700 0.35), 2.4 ps with its 12.7 fF unit, and lvt leaks less than slvt while the plate floats
Cband1_ring2 ring2 plate1_ring2 {25.4f*cscale}
Mswitch1_ring2 plate1_ring2 b1 vss vss nmos_lvt l=20n nfin=96 $ 96 fins: two units, same time constant as bit 0
Cband2_ring2 ring2 plate2_ring2 {50.8f*cscale}
Mswitch2_ring2 plate2_ring2 b2 vss vss nmos_lvt l=20n nfin=192 $ 192 fins: four units, same time constant as bit 0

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
