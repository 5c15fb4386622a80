* ringtap: two taps of the ring a quarter ring cycle apart, for the logic's wander detector
.subckt ringtap ring1 ring2 tap tap90 vdd vss

* Each tap sums ring1 and ring2, a third of a ring cycle apart, through two capacitors of mirrored
* weights. The two sums then sit a quarter cycle apart in phase, so the spacing follows the ring's
* own period at every corner and band, where a delay stage at VDD would not.
Cmajor ring2 sum {1.45f*cscale} $ 1.45 fF with Cminor's 0.55 fF, ratio 0.38: gaps 0.233 to 0.265 cycles over the five conditions and both ends, where 0.34 and 0.40 reach 0.231 and 0.227 (tap_spacing.csv)
Cminor ring1 sum {0.55f*cscale} $ 0.55 fF: 2 fF in all on each ring node, as injbuf's Cc on out, so the three nodes stay equally loaded
Cmajor90 ring1 sum90 {1.45f*cscale} $ as Cmajor, mirrored
Cminor90 ring2 sum90 {0.55f*cscale} $ as Cminor, mirrored

* Level restore, the same for both taps, so that its delay drops out of their spacing
Rbias sum first {200k*rscale} $ 200 kOhm: as injbuf's Rf, self-biases the first inverter at its trip point with a 0.4 GHz corner against the 2 fF, far below the ring
Rbias90 sum90 first90 {200k*rscale} $ as Rbias
M1n first sum vss vss nmos_slvt l=20n nfin=3 $ 3 fins: worst gap 0.233 cycles at ss against 0.229 with 1 fin, for 53 uA of both taps against 23 uA (tap_spacing.csv ss 6.4)
M1p first sum vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: 3:4 as in the kit's inverters, for a trip point near VDD/2
M2n second first vss vss nmos_slvt l=20n nfin=3 $ as M1n, so every stage's rise and fall stay matched
M2p second first vdd vdd pmos_slvt l=20n nfin=4 $ as M1p
M3n tap second vss vss nmos_slvt l=20n nfin=3 $ as M1n, drives the logic's synchroniser input
M3p tap second vdd vdd pmos_slvt l=20n nfin=4 $ as M1p
M1n90 first90 sum90 vss vss nmos_slvt l=20n nfin=3 $ as M1n
M1p90 first90 sum90 vdd vdd pmos_slvt l=20n nfin=4 $ as M1p
M2n90 second90 first90 vss vss nmos_slvt l=20n nfin=3 $ as M2n
M2p90 second90 first90 vdd vdd pmos_slvt l=20n nfin=4 $ as M2p
M3n90 tap90 second90 vss vss nmos_slvt l=20n nfin=3 $ as M3n
M3p90 tap90 second90 vdd vdd pmos_slvt l=20n nfin=4 $ as M3p

* wire loads
Cw_sum sum vss {cwire}
Cw_sum90 sum90 vss {cwire}
Cw_first first vss {cwire}
Cw_first90 first90 vss {cwire}
Cw_second second vss {cwire}
Cw_second90 second90 vss {cwire}
Cw_tap tap vss {cwire}
Cw_tap90 tap90 vss {cwire}
.ends ringtap
