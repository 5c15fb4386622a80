* second-order loop filter with preset to VDD/2
.subckt lpf vctrl preset vdd vss

* filter
R1 vctrl nz {1k*rscale}
Cz nz vss {200p*cscale}
Cp vctrl vss {5p*cscale}

* Preset divider, 1 kOhm seen from vctrl. It draws current only while preset is
* high. The switch fins are set for equal drops so that vctrl lands within 1.7 mV
* of VDD/2 at every corner. The switches are rvt because lvt ones leak 0.1 uA
* into vctrl at ss and 105 C, which the pump must cancel with 10 ps of phase error.
Mpinv presetb preset vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70
Mninv presetb preset vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70

* Single rvt switches still leaked a net 22 nA into vctrl at ss and 105 C, which
* drooped vctrl while the pump was off for the fine trim. Each switch is now two in
* series, and while the preset is off a clamp pulls their middle node to the far
* rail. The device next to vctrl then sits at a reverse vgs of about 0.3 V, and the
* outer device's leakage goes to the rail.
Mptop1 ptop presetb vdd vdd pmos_rvt l=20n nfin=128 $ 128 fins: two in series drop as one 64-fin switch, 21 mV at 170 uA, gmid_rvt_l20.csv row pmos 0.700 0.35
Mptop2 top presetb ptop vdd pmos_rvt l=20n nfin=128 $ 128 fins: inner half of the stack
Mpclamp ptop presetb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sinks the outer device's leakage, tens of nA at ss and 105 C
Mnbot1 nbot preset vss vss nmos_rvt l=20n nfin=96 $ 96 fins: two in series match the drop of the pmos stack, gmid_rvt_l20.csv row nmos 0.700 0.35
Mnbot2 bot preset nbot vss nmos_rvt l=20n nfin=96 $ 96 fins: inner half of the stack
Mnclamp nbot preset vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpclamp
Rtop top vctrl {2k*rscale}
Rbot vctrl bot {2k*rscale}

* wire loads
Cw_nz nz vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_top top vss {cwire}
Cw_bot bot vss {cwire}
Cw_ptop ptop vss {cwire}
Cw_nbot nbot vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends lpf
