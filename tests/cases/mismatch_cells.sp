* two small cells in the form signoff writes them
.subckt pair in out vdd vss
* input device
NMleft out in vss vss nmos_lvt l=20n nfin=4
NMload out out vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: diode load
Cw_out out vss {cwire}
.ends pair

.subckt qbuf inp inn outp outn vdd vss
NM1 a inp tail vss nmos_slvt l=20n nfin=16
NM2 b inn tail vss nmos_slvt l=20n nfin=16
Rt tail vss 900
.ends qbuf
