* the four cells of the contribution table, cut down, in the form signoff writes them
.subckt ilfd inj vb ip in qp qn vdd vss
NMtail common vb inj vss nmos_lvt l=20n nfin=64
NMi_left ip qp common vss nmos_lvt l=20n nfin=16 $ 16 fins: pair
* NMcommented ip qp common vss nmos_lvt l=20n nfin=3
Cout_ip ip vss 10f
.ends ilfd

.subckt injbuf in inj inj_en vdd vss
NM4n inj in vss vss nmos_slvt l=20n nfin=4
.ends injbuf

.subckt trimdac t0 t1 t2 t3 t4 vb ibias vdd vss
NMsource0 drain0 ibias vdd vdd pmos_lvt l=40n nfin=1
NMreplica vb vb vss vss nmos_lvt l=20n nfin=4
.ends trimdac

.subckt qbuf inp inn outp outn vdd vss
NM1 a inp tail vss nmos_slvt l=20n nfin=48
NM2 b inn tail vss nmos_slvt l=20n nfin=48
Rt tail vss 900
.ends qbuf
