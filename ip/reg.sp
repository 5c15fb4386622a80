* elvquad supply regulator for the ring
.subckt reg vctrl vreg en ibias vdd vss

* bias from the 10 uA reference
Mbias_diode ibias ibias vdd vdd pmos_slvt l=40n nfin=2 $ 2 fins: 5 uA/fin at vsg 0.35, gm/ID 9.7, gmid_slvt_l40.csv row pmos 0.350
Mbias_mirror bias_source ibias vdd vdd pmos_slvt l=40n nfin=8 $ 8 fins: four times the diode, 40 uA
Men_switch bias_source en tail_gate vss nmos_slvt l=20n nfin=10 $ 10 fins: 4 uA/fin keeps it in triode at vgs 0.45, so the PMOS mirror keeps its vds
Mtail_diode tail_gate tail_gate vss vss nmos_slvt l=40n nfin=40 $ 40 fins: 1 uA/fin, gm/ID 24, just under gmid_slvt_l40.csv row nmos 0.225 (1.2 uA/fin, gm/ID 23)
Mtail tail tail_gate vss vss nmos_slvt l=40n nfin=1350 $ 1350 fins: 34 times the diode, 1.2 mA with vds near 0.09 V at a 0.35 V common mode


* enable
Men_inv_p en_b en vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: static inverter
Men_inv_n en_b en vss vss nmos_slvt l=20n nfin=1 $ 1 fin: static inverter
Mtail_off tail_gate en_b vss vss nmos_slvt l=20n nfin=1 $ 1 fin: pulls the tail gate low when disabled
Mmirror_off mirror en vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: shuts the load mirror when disabled
Mamp_off amp_out en vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: holds the amplifier output high when disabled, so no node floats
Mpass_off gate en vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: parks the pass gate at vdd when disabled

* error amplifier
Min_ref mirror vctrl tail vss nmos_slvt l=40n nfin=240 $ 240 fins: 2.5 uA/fin at vgs 0.26, gm/ID 18, gmid_slvt_l40.csv rows nmos 0.250 to 0.275; gm set by 4 nV/rtHz on vreg after the gain of 1.2
Min_feedback amp_out fb tail vss nmos_slvt l=40n nfin=240 $ 240 fins: matches the reference side
Mload_diode mirror mirror vdd vdd pmos_slvt l=40n nfin=432 $ 432 fins: 1.4 uA/fin at vsg 0.25, gm/ID 17, gmid_slvt_l40.csv row pmos 0.250; low vsg keeps the pair saturated at 0.55 V
Mload amp_out mirror vdd vdd pmos_slvt l=40n nfin=432 $ 432 fins: matches the diode

* The pass gate is driven by a resistor-loaded stage rather than straight from the amplifier.
* This lets the gate swing down to 0.35 V in dropout while the amplifier output stays near 0.4 V,
* where the input pair keeps its headroom at the top of the window.
Mdrive gate amp_out drive_source vss nmos_rvt l=20n nfin=100 $ 100 fins: 2 to 4.5 uA/fin at vgs 0.37 to 0.41, gm/ID 15 to 18, gmid_rvt_l20.csv rows nmos 0.375 to 0.400; rvt keeps the amplifier output near 0.4 V
Rdegen drive_source drive_switch {50*rscale}
Mdrive_switch drive_switch en vss vss nmos_slvt l=20n nfin=60 $ 60 fins: about 80 ohm on, the rest of the driver's degeneration; opens the driver when disabled
Rgate vdd gate {500*rscale}

* pass device
Mpass vreg gate vdd vdd pmos_slvt l=20n nfin=1000 $ 1000 fins: 1 uA/fin at 1 mA, vsg 0.2, gm/ID 22, gmid_slvt_l20.csv row pmos 0.200; count set by dropout, vreg reaches 0.59 V at ss with 2.8 mA into the ring and divider

* The output capacitor sets the dominant pole. Rzero and Czero cap the amplifier's gain above
* about 70 MHz, so vreg follows vctrl to 560 MHz at ss and 4.5 GHz at ff with the ring's load.
Rzero amp_out comp {650*rscale}
Czero comp vss {3p*cscale}
Cout vreg vss {30p*cscale}

* vreg is 1.2 times vctrl, so the ring runs further above threshold, where it spreads less over
* process and temperature. The divider is low in resistance for its noise (1.7 nV/rtHz on vreg at ss),
* and it also takes the pass device's leakage when the ring is off.
Rtop vreg fb {100*rscale}
Rbottom fb vss {500*rscale}

* wire loads
Cw_fb fb vss {cwire}
Cw_bias_source bias_source vss {cwire}
Cw_tail_gate tail_gate vss {cwire}
Cw_tail tail vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_amp_out amp_out vss {cwire}
Cw_drive_source drive_source vss {cwire}
Cw_drive_switch drive_switch vss {cwire}
Cw_gate gate vss {cwire}
Cw_comp comp vss {cwire}
Cw_vreg vreg vss {cwire}
.ends reg
