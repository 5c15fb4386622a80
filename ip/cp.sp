* current-steering charge pump, 23.2 uA
.subckt cp up upb dn dnb vctrl en ibias vdd vss

* Current devices are three l=40n devices in series for output resistance. The
* replica amplifier sets the sink equal to the source at the present vctrl, which
* holds the match out to the edges of the window, where 150 mV is left.

* reference diode
Mpd1 ibias ibias pd1 vdd pmos_lvt l=40n nfin=28 $ 28 fins: 0.36 uA/fin at vsg just under 0.30, a third of one device, gmid_lvt_l40.csv row pmos 0.300 0.70; 28 so that a 65-fin source gives 23.2 uA
Mpd2 pd1 ibias pd2 vdd pmos_lvt l=40n nfin=28 $ 28 fins: middle of the diode stack
Mpd3 pd2 ibias vdd vdd pmos_lvt l=40n nfin=28 $ 28 fins: bottom of the diode stack

* Enable. The bias, replica loop and dump follower run whether or not the pump is
* enabled, so an enable moves no bias node. Disabled, the pump's currents go to the
* dump and a series switch on each side holds vctrl off the detector's switches.
Mnenb enb en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70
Mpenb enb en vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter, delay.csv row lvt 20 2 0.70

* tail bias, 10 uA
Mpm1 nbias ibias pm1 vdd pmos_lvt l=40n nfin=28 $ 28 fins: same stack as the diode, 10 uA
Mpm2 pm1 ibias pm2 vdd pmos_lvt l=40n nfin=28 $ 28 fins: middle of the stack
Mpm3 pm2 ibias vdd vdd pmos_lvt l=40n nfin=28 $ 28 fins: bottom of the stack
Mnd1 nbias nbias nd1 vss nmos_lvt l=40n nfin=15 $ 15 fins: 0.67 uA/fin at vgs 0.32, gmid_lvt_l40.csv row nmos 0.300 0.35
Mnd2 nd1 nbias nd2 vss nmos_lvt l=40n nfin=15 $ 15 fins: middle of the diode stack
Mnd3 nd2 nbias vss vss nmos_lvt l=40n nfin=15 $ 15 fins: bottom of the diode stack

* source and sink
Mps1 sp ibias ps1 vdd pmos_lvt l=40n nfin=65 $ 65 fins: 65/28 of the diode, 23.2 uA, which keeps the fitted loop 15 % inside its bandwidth row at every corner and crossing
Mps2 ps1 ibias ps2 vdd pmos_lvt l=40n nfin=65 $ 65 fins: middle of the source stack
Mps3 ps2 ibias vdd vdd pmos_lvt l=40n nfin=65 $ 65 fins: bottom of the source stack
Mns1 sn ng ns1 vss nmos_lvt l=40n nfin=35 $ 35 fins: five times the replica sink, 0.66 uA/fin at vgs 0.32, gmid_lvt_l40.csv row nmos 0.300 0.35
Mns2 ns1 ng ns2 vss nmos_lvt l=40n nfin=35 $ 35 fins: middle of the sink stack
Mns3 ns2 ng vss vss nmos_lvt l=40n nfin=35 $ 35 fins: bottom of the sink stack

* steering switches
Mup uo upb sp vdd pmos_slvt l=20n nfin=10 $ 10 fins: about 30 mV drop at 23.2 uA (36 mV at 28 uA), gmid_slvt_l20.csv row pmos 0.350 0.35
Mupd dump up sp vdd pmos_slvt l=20n nfin=10 $ 10 fins: same as Mup, so sp does not move when steering
Mdn do dn sn vss nmos_slvt l=20n nfin=10 $ 10 fins: about 20 mV drop at 23.2 uA (24 mV at 28 uA), gmid_slvt_l20.csv row nmos 0.350 0.35
Mdnd dump dnb sn vss nmos_slvt l=20n nfin=10 $ 10 fins: same as Mdn

* output switches and the dump path while disabled
Mpen vctrl enb uo vdd pmos_slvt l=20n nfin=10 $ 10 fins: same as Mup; it is weak only at the window's bottom, where the source has 0.4 V to spare
Mnen vctrl en do vss nmos_slvt l=20n nfin=10 $ 10 fins: same as Mdn; weak only at the window's top, where the sink has room
Mpdis dump en sp vdd pmos_slvt l=20n nfin=10 $ 10 fins: same as Mupd, takes the source current while disabled
Mndis dump enb sn vss nmos_slvt l=20n nfin=10 $ 10 fins: same as Mdnd

* replica branch, one fifth of the pump
Mrs1 rp ibias rs1 vdd pmos_lvt l=40n nfin=13 $ 13 fins: a fifth of the source, 4.6 uA
Mrs2 rs1 ibias rs2 vdd pmos_lvt l=40n nfin=13 $ 13 fins: middle of the stack
Mrs3 rs2 ibias vdd vdd pmos_lvt l=40n nfin=13 $ 13 fins: bottom of the stack
Mrup ru vss rp vdd pmos_slvt l=20n nfin=2 $ 2 fins: a fifth of Mup, always on
Mrpen vrep vss ru vdd pmos_slvt l=20n nfin=2 $ 2 fins: a fifth of Mpen, always on
Mrdn rd vdd rn vss nmos_slvt l=20n nfin=2 $ 2 fins: a fifth of Mdn, always on
Mrnen vrep vdd rd vss nmos_slvt l=20n nfin=2 $ 2 fins: a fifth of Mnen, always on
Mrn1 rn ng rn1 vss nmos_lvt l=40n nfin=7 $ 7 fins: a fifth of the sink
Mrn2 rn1 ng rn2 vss nmos_lvt l=40n nfin=7 $ 7 fins: middle of the stack
Mrn3 rn2 ng vss vss nmos_lvt l=40n nfin=7 $ 7 fins: bottom of the stack

* Replica amplifier, nmos half. Both halves reach ng through mirrors, because ng
* can sit beyond either pair's tail node at the edges of the window.
Mqnt qtn nbias vss vss nmos_lvt l=40n nfin=8 $ 8 fins: 15 uA tail, about 1.9 uA/fin, gmid_lvt_l40.csv row nmos 0.300 0.35
Mqna qna vrep qtn vss nmos_slvt l=20n nfin=4 $ 4 fins: 2 uA/fin, gm/ID 21, gmid_slvt_l20.csv row nmos 0.225 0.35
Mqnb qnb vctrl qtn vss nmos_slvt l=20n nfin=4 $ 4 fins: pair with Mqna
Mqpla qna qna vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: diode load at 1 uA/fin, gmid_lvt_l40.csv row pmos 0.300 0.70
Mqplb ng qna vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: mirrors Mqna into ng
Mqplc qnb qnb vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: diode load, as Mqpla
Mqpld qnm qnb vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: mirrors Mqnb down to qnm
Mqnm1 qnm qnm vss vss nmos_lvt l=40n nfin=8 $ 8 fins: diode at 1 uA/fin, gmid_lvt_l40.csv row nmos 0.300 0.35
Mqnm2 ng qnm vss vss nmos_lvt l=40n nfin=8 $ 8 fins: mirrors Mqnb out of ng

* replica amplifier, pmos half
Mqpt qtp ibias vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: 9 uA tail at vsg 0.31, gmid_lvt_l40.csv row pmos 0.300 0.70
Mqpa qpa vrep qtp vdd pmos_slvt l=20n nfin=4 $ 4 fins: 1.2 uA/fin, gm/ID 22, gmid_slvt_l20.csv row pmos 0.200 0.35
Mqpb qpb vctrl qtp vdd pmos_slvt l=20n nfin=4 $ 4 fins: pair with Mqpa
Mqnla qpa qpa vss vss nmos_lvt l=40n nfin=8 $ 8 fins: diode load at 0.6 uA/fin, gmid_lvt_l40.csv row nmos 0.300 0.35
Mqnlb ng qpa vss vss nmos_lvt l=40n nfin=8 $ 8 fins: mirrors Mqpa out of ng
Mqnlc qpb qpb vss vss nmos_lvt l=40n nfin=8 $ 8 fins: diode load, as Mqnla
Mqnld qpm qpb vss vss nmos_lvt l=40n nfin=8 $ 8 fins: mirrors Mqpb up to qpm
Mqpm1 qpm qpm vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: diode at 0.6 uA/fin, gmid_lvt_l40.csv row pmos 0.300 0.70
Mqpm2 ng qpm vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: mirrors Mqpb into ng

* ng is the dominant pole. Rd lowers the impedance at vrep so the second pole
* sits above the loop's crossover.
Cc ng vss {2p*cscale}
Rd vrep rdm {100k*rscale}

* The amplifier's offset leaves vrep 0.35 to 0.9 mV off vctrl, and the 3.6 to 9 nA
* through Rd would droop vctrl while the pump is off. A disabled pump therefore
* moves Rd to the dump, which follows vctrl and keeps the damping, and the pass
* gate left on vctrl has under 1 mV across it.
Mdampn rdm en vctrl vss nmos_lvt l=20n nfin=1 $ 1 fin: 6 uA at vgs 0.35, a few kOhm beside Rd, gmid_lvt_l20.csv row nmos 0.350 0.35
Mdampp rdm enb vctrl vdd pmos_lvt l=20n nfin=1 $ 1 fin: 4.3 uA at vgs 0.35, carries the top of the window, gmid_lvt_l20.csv row pmos 0.350 0.35
Mparkn rdm enb dump vss nmos_lvt l=20n nfin=1 $ 1 fin: as Mdampn
Mparkp rdm en dump vdd pmos_lvt l=20n nfin=1 $ 1 fin: as Mdampp

* dump follower, nmos half
Mnt tn nbias vss vss nmos_lvt l=40n nfin=8 $ 8 fins: 15 uA tail, gmid_lvt_l40.csv row nmos 0.300 0.35
Mna na vctrl tn vss nmos_slvt l=20n nfin=4 $ 4 fins: 2 uA/fin, gmid_slvt_l20.csv row nmos 0.225 0.35
Mnb dump dump tn vss nmos_slvt l=20n nfin=4 $ 4 fins: pair with Mna, unity gain
Mpla na na vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: mirror load, gmid_lvt_l40.csv row pmos 0.300 0.70
Mplb dump na vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: mirror load

* dump follower, pmos half
Mpt tp ibias vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: 9 uA tail, gmid_lvt_l40.csv row pmos 0.300 0.70
Mpa pa vctrl tp vdd pmos_slvt l=20n nfin=4 $ 4 fins: 1.2 uA/fin, gmid_slvt_l20.csv row pmos 0.200 0.35
Mpb dump dump tp vdd pmos_slvt l=20n nfin=4 $ 4 fins: pair with Mpa, unity gain
Mnla pa pa vss vss nmos_lvt l=40n nfin=8 $ 8 fins: mirror load, gmid_lvt_l40.csv row nmos 0.300 0.35
Mnlb dump pa vss vss nmos_lvt l=40n nfin=8 $ 8 fins: mirror load

* wire loads
Cw_pd1 pd1 vss {cwire}
Cw_pd2 pd2 vss {cwire}
Cw_enb enb vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_pm2 pm2 vss {cwire}
Cw_nd1 nd1 vss {cwire}
Cw_nd2 nd2 vss {cwire}
Cw_sp sp vss {cwire}
Cw_ps1 ps1 vss {cwire}
Cw_ps2 ps2 vss {cwire}
Cw_sn sn vss {cwire}
Cw_ns1 ns1 vss {cwire}
Cw_ns2 ns2 vss {cwire}
Cw_ng ng vss {cwire}
Cw_rp rp vss {cwire}
Cw_rs1 rs1 vss {cwire}
Cw_rs2 rs2 vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_rdm rdm vss {cwire}
Cw_ru ru vss {cwire}
Cw_rd rd vss {cwire}
Cw_rn rn vss {cwire}
Cw_rn1 rn1 vss {cwire}
Cw_rn2 rn2 vss {cwire}
Cw_qtn qtn vss {cwire}
Cw_qna qna vss {cwire}
Cw_qnb qnb vss {cwire}
Cw_qnm qnm vss {cwire}
Cw_qtp qtp vss {cwire}
Cw_qpa qpa vss {cwire}
Cw_qpb qpb vss {cwire}
Cw_qpm qpm vss {cwire}
Cw_dump dump vss {cwire}
Cw_uo uo vss {cwire}
Cw_do do vss {cwire}
Cw_tn tn vss {cwire}
Cw_na na vss {cwire}
Cw_tp tp vss {cwire}
Cw_pa pa vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends cp
