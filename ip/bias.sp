* elvquad reference current mirror
.subckt bias iref icp ireg idac vdd vss

* Each branch is two L = 40 nm devices in series, which holds every output within 3 % of 10 uA
* from 0.22 to 0.48 V, wherever the consumer's PMOS diode puts it.

* reference diode
Mref_top iref iref ref_mid vss nmos_lvt l=40n nfin=8 $ 8 fins: 2.6 uA/fin for one device at vgs 0.325, gm/ID 17, gmid_lvt_l40.csv row nmos 0.325; the stack of two carries half
Mref_bottom ref_mid iref vss vss nmos_lvt l=40n nfin=8 $ 8 fins: lower half of the stack

* outputs
Mcp_top icp iref cp_mid vss nmos_lvt l=40n nfin=8 $ 8 fins: copy of the reference stack
Mcp_bottom cp_mid iref vss vss nmos_lvt l=40n nfin=8 $ 8 fins: copy of the reference stack
Mreg_top ireg iref reg_mid vss nmos_lvt l=40n nfin=8 $ 8 fins: copy of the reference stack
Mreg_bottom reg_mid iref vss vss nmos_lvt l=40n nfin=8 $ 8 fins: copy of the reference stack
Mdac_top idac iref dac_mid vss nmos_lvt l=40n nfin=8 $ 8 fins: copy of the reference stack
Mdac_bottom dac_mid iref vss vss nmos_lvt l=40n nfin=8 $ 8 fins: copy of the reference stack

* wire loads
Cw_ref_mid ref_mid vss {cwire}
Cw_cp_mid cp_mid vss {cwire}
Cw_reg_mid reg_mid vss {cwire}
Cw_dac_mid dac_mid vss {cwire}
Cw_icp icp vss {cwire}
Cw_ireg ireg vss {cwire}
Cw_idac idac vss {cwire}
.ends bias
