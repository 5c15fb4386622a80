* trimdac: 5-bit tail-current DAC into a replica of the divider's tail, binary low bits and unary high bits
.subckt trimdac t0 t1 t2 t3 t4 vb ibias vdd vss

* reference diode, 10 uA
Mreference ibias ibias vdd vdd pmos_rvt l=40n nfin=335 $ 335 fins: 0.03 uA a fin as in the sources, gm/ID 36, gmid_rvt_l40.csv pmos rows vgs 0.225 to 0.250; 5 % over 320 because the sources see a larger vsd than this diode

* Start-up kick. The sources' gates put about 160 fF on ibias, nearly all of it to vdd, so a supply
* step (the uic start of every bench deck) lifts ibias to about vdd, and on the bias cell's 10 uA alone
* it took 3 ns to come back. The starved tail delayed the divider's start, at ff until after the phases
* bench's 5 ns settle. Mkick pulls ibias down for the first 0.3 ns and is off afterwards, with its gate
* at vss. It overshoots vb at high codes, at code 31 by up to 77 mV (ff) and 18 mV 2 ns after the step (ss).
Mkick ibias kick vss vss nmos_lvt l=20n nfin=5 $ 5 fins: about 180 uA at the step, 36 uA/fin at vgs 0.675 (gmid_lvt_l20.csv nmos row vgs 0.675); the ff phases deck at code 6 made its first edge at 2.4 ns, against 5.2 ns with 3 or 4 fins and 3.2 ns with the binary DAC
Ckick vdd kick {10f*cscale} $ 10 fF: lifts kick to nearly vdd at the step, against Mkick's fraction of a femtofarad of gate
Rkick kick vss {25k*rscale} $ 25 kohm: 0.25 ns with Ckick, so the kick has faded before ibias reaches its operating point

* floor and binary sources, 128 fins a step of 4 uA
Mfloor vb ibias vdd vdd pmos_rvt l=40n nfin=250 $ 250 fins: 8 uA, 6 fins short of two steps because the low codes' larger vsd adds current; at ff the parked divider holds still at codes 0 to 2 and runs from code 3
Msource0 drain0 ibias vdd vdd pmos_rvt l=40n nfin=128 $ 128 fins: one step, 4 uA, 96 uA for the tail by the replica's ratio; sigma 6 % of the step
Msource1 drain1 ibias vdd vdd pmos_rvt l=40n nfin=256 $ 256 fins: 8 uA
Msource2 drain2 ibias vdd vdd pmos_rvt l=40n nfin=512 $ 512 fins: 16 uA

* unit sources of 8 steps
* The high bits turn on one more unit at each carry (t3 or t4, then t4, then t3 and t4) and leave
* the others on. A carry trades 7 steps of binary sources for one unit, which at 128 fins a step
* has a sigma of a quarter step, so the carry stays positive beyond 4 sigma.
Munit1 unit1 ibias vdd vdd pmos_rvt l=40n nfin=1024 $ 1024 fins: 32 uA, on from code 8
Munit2 upper ibias vdd vdd pmos_rvt l=40n nfin=1024 $ 1024 fins: 32 uA, on from code 16
Munit3 unit3 ibias vdd vdd pmos_rvt l=40n nfin=1024 $ 1024 fins: 32 uA, on from code 24

* switches, about 1.3 uA a fin
Mswitch0 drain0 t0 vb vss nmos_slvt l=20n nfin=3 $ 3 fins: 4 uA, well below 7 uA/fin at 0.3 V gate drive, gmid_slvt_l20.csv nmos row vgs 0.300
Mswitch1 drain1 t1 vb vss nmos_slvt l=20n nfin=6 $ 6 fins: 8 uA, same row
Mswitch2 drain2 t2 vb vss nmos_slvt l=20n nfin=12 $ 12 fins: 16 uA, same row
Munit1_t3 unit1 t3 vb vss nmos_slvt l=20n nfin=24 $ 24 fins: 32 uA, same row
Munit1_t4 unit1 t4 vb vss nmos_slvt l=20n nfin=24 $ 24 fins: matches Munit1_t3
Munit3_t3 unit3 t3 upper vss nmos_slvt l=20n nfin=24 $ 24 fins: 32 uA, in series with Mupper_t4
Mupper_t4 upper t4 vb vss nmos_slvt l=20n nfin=48 $ 48 fins: 64 uA of units 2 and 3

* tail replica
Mreplica vb vb vss vss nmos_lvt l=20n nfin=16 $ 16 fins: a twenty-fourth of the 384-fin tail, 3 uA/fin at code 10, gmid_lvt_l20.csv rows vgs 0.3 to 0.325

* Bypass vb, but not much harder than this. Without a bypass each inj edge kicked vb by about 0.13 V
* through the tail's gate, so the tail started every pulse starved and the ff window had a chaotic
* code inside it. The 7 to 10 mV of ripple left at the placed codes lowers the tail's mean current,
* and the ff divider relies on it: 5 pF stalled the ff chirp at code 3, and with 20 pF code 7 alone
* locked at ff.
Cbypass vb vss {500f*cscale} $ 500 fF: 0.6 ns against the replica's 0.86 mS at code 10 (gm/ID 18), well inside the 20 settle cycles; 1 pF raised the lock edges by 0.05 to 0.27 GHz

Cw_vb vb vss {cwire}
Cw_kick kick vss {cwire}
Cw_drain0 drain0 vss {cwire}
Cw_drain1 drain1 vss {cwire}
Cw_drain2 drain2 vss {cwire}
Cw_unit1 unit1 vss {cwire}
Cw_upper upper vss {cwire}
Cw_unit3 unit3 vss {cwire}
.ends trimdac
