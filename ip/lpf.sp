* second-order loop filter with preset to VDD/2, or to either edge of the control window or halfway to it
.subckt lpf vctrl preset preset_high preset_low preset_half vdd vss

* filter
R1 vctrl nz {1k*rscale}
Cz nz vss {200p*cscale}
Cp vctrl vss {5p*cscale}

* Preset divider, 1 kOhm seen from vctrl. It draws current only while preset is
* high. The switch fins are set for equal drops so that vctrl lands within 1.3 mV
* of VDD/2 at every corner and at both crossings. The switches are rvt because lvt ones leak 0.1 uA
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
Rtop top vctrl {2.32k*rscale}
Rbot vctrl bot {2k*rscale}

* Edge presets. Rtop with the middle leg beside it makes the 2 kOhm of the divider's
* top. Opening the middle leg moves the tap 25 mV down at 0.7 V, and closing the upper
* leg as well moves it 25 mV up, both in proportion to VDD. Every edge switch is a pmos
* between top and a leg, nodes that rest at vctrl while the preset is off, so it adds
* no leakage into vctrl. A 24-fin nmos switch in a leg from bot leaked 0.03 nA out of
* vctrl at tt, half as much again as the preset's own stacks. No leg can act unless
* the preset's own pmos stack is on.

* preset_half turns the whole-edge legs into half-edge ones: the upper leg gives way to one of about
* twice its resistance, and with preset_low a third leg gives back about half of the middle leg. The
* half levels land at +12.5 and -12.4 mV at tt.
Mpfinv halfb preset_half vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70
Mnfinv halfb preset_half vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70
Mphnand1 highb preset_high vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND, delay.csv row lvt 20 2 0.70
Mphnand2 highb halfb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mphnand1
Mnhnand1 highb preset_high highn vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND, its series pair slower but never timed
Mnhnand2 highn halfb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnhnand1
Mpuhnand1 uhalfb preset_high vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND, delay.csv row lvt 20 2 0.70
Mpuhnand2 uhalfb preset_half vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpuhnand1
Mnuhnand1 uhalfb preset_high uhalfn vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND, its series pair slower but never timed
Mnuhnand2 uhalfn preset_half vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnuhnand1
Mplhnand1 lhalfb preset_low vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND, delay.csv row lvt 20 2 0.70
Mplhnand2 lhalfb preset_half vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mplhnand1
Mnlhnand1 lhalfb preset_low lhalfn vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND, its series pair slower but never timed
Mnlhnand2 lhalfn preset_half vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnlhnand1

* The middle leg's switch is on only while the preset is on and preset_low is off. An
* on pmos with its channel at vctrl leaked 6 pA out of vctrl through its gate at tt,
* 10 % of the preset's own leakage, so it must be off with the preset.
Mplinv lowb preset_low vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70
Mnlinv lowb preset_low vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70
Mpnand1 midb preset vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND, delay.csv row lvt 20 2 0.70
Mpnand2 midb lowb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as Mpnand1
Mnnand1 midb preset midn vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND, its series pair slower but never timed
Mnnand2 midn lowb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Mnnand1
Mpmid xmid midb top vdd pmos_rvt l=20n nfin=32 $ 32 fins: about 0.25 kOhm, 2 % of its leg at 25 uA, gmid_rvt_l20.csv row pmos 0.700 0.35
Rmid xmid vctrl {13.95k*rscale}
Mphigh xhigh highb top vdd pmos_rvt l=20n nfin=32 $ 32 fins: as Mpmid
Rhigh xhigh vctrl {11.8k*rscale}
Mpuhalf xuhalf uhalfb top vdd pmos_rvt l=20n nfin=16 $ 16 fins: about 0.5 kOhm, 2 % of its leg, gmid_rvt_l20.csv row pmos 0.700 0.35
Ruhalf xuhalf vctrl {24.8k*rscale}
Mplhalf xlhalf lhalfb top vdd pmos_rvt l=20n nfin=16 $ 16 fins: as Mpuhalf
Rlhalf xlhalf vctrl {29.2k*rscale}

* wire loads
Cw_nz nz vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_top top vss {cwire}
Cw_bot bot vss {cwire}
Cw_ptop ptop vss {cwire}
Cw_nbot nbot vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_highb highb vss {cwire}
Cw_lowb lowb vss {cwire}
Cw_midb midb vss {cwire}
Cw_midn midn vss {cwire}
Cw_xmid xmid vss {cwire}
Cw_xhigh xhigh vss {cwire}
Cw_halfb halfb vss {cwire}
Cw_highn highn vss {cwire}
Cw_uhalfb uhalfb vss {cwire}
Cw_uhalfn uhalfn vss {cwire}
Cw_lhalfb lhalfb vss {cwire}
Cw_lhalfn lhalfn vss {cwire}
Cw_xuhalf xuhalf vss {cwire}
Cw_xlhalf xlhalf vss {cwire}
.ends lpf
