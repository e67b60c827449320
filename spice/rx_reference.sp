.subckt rx_reference ckp ckn vtrim4 vtrim3 vtrim2 vtrim1 vtrim0 ref_sel vref vdd vss

* CLOCK COMMON-MODE FILTER
* Every bit has its own filter on the clock pads, so 17 of them load each pad with about 2.9k,
* small beside the 50 ohm termination. The node settles in about 45 ns, far below the training time.
Rckp ckp vref {50k*rscale}
Rckn ckn vref {50k*rscale}
Cfilter vref vss {2p*cscale} $ 8 GHz ripple of the pads' average down by over 60 dB

* TRIM DRIVERS
Ntb4n trim_b4 vtrim4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntb4p trim_b4 vtrim4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nleg4n leg4 trim_b4 vss vss nmos_lvt l=20n nfin=2 $ on-resistance near 1% of the 200k leg
Nleg4p leg4 trim_b4 vdd vdd pmos_lvt l=20n nfin=2 $ on-resistance near 1% of the 200k leg
Ntb3n trim_b3 vtrim3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntb3p trim_b3 vtrim3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nleg3n leg3 trim_b3 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4, so every leg carries the same switch
Nleg3p leg3 trim_b3 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Ntb2n trim_b2 vtrim2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntb2p trim_b2 vtrim2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nleg2n leg2 trim_b2 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nleg2p leg2 trim_b2 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Ntb1n trim_b1 vtrim1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntb1p trim_b1 vtrim1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nleg1n leg1 trim_b1 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nleg1p leg1 trim_b1 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Ntb0n trim_b0 vtrim0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntb0p trim_b0 vtrim0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nleg0n leg0 trim_b0 vss vss nmos_lvt l=20n nfin=2 $ same as bit 4
Nleg0p leg0 trim_b0 vdd vdd pmos_lvt l=20n nfin=2 $ same as bit 4
Nlegt legt vdd vss vss nmos_lvt l=20n nfin=2 $ always on, gives the terminating leg the same switch

* R-2R LADDER
Rleg4 leg4 ladder4 {200k*rscale}
Rleg3 leg3 ladder3 {200k*rscale}
Rleg2 leg2 ladder2 {200k*rscale}
Rleg1 leg1 ladder1 {200k*rscale}
Rleg0 leg0 ladder0 {200k*rscale}
Rlegt legt ladder0 {200k*rscale}
Rrung3 ladder3 ladder4 {100k*rscale}
Rrung2 ladder2 ladder3 {100k*rscale}
Rrung1 ladder1 ladder2 {100k*rscale}
Rrung0 ladder0 ladder1 {100k*rscale}
Rtrim ladder4 vref {400k*rscale} $ with the ladder's 100k, one code moves vref by about vdd/700

* LONG-ROUTE CENTRING
* The ladder's middle code sits at vdd/2. On the long route the pads' average is near 0.225 vdd,
* so this leg to ground brings the trim's middle code back onto the pads' average.
Rcentre vref centre {400k*rscale}
Ncentre centre ref_sel vss vss nmos_lvt l=20n nfin=2 $ static switch, small beside 400k

Cw_trim_b4 trim_b4 vss {0.15f*wire_scale}
Cw_trim_b3 trim_b3 vss {0.15f*wire_scale}
Cw_trim_b2 trim_b2 vss {0.15f*wire_scale}
Cw_trim_b1 trim_b1 vss {0.15f*wire_scale}
Cw_trim_b0 trim_b0 vss {0.15f*wire_scale}
Cw_leg4 leg4 vss {0.15f*wire_scale}
Cw_leg3 leg3 vss {0.15f*wire_scale}
Cw_leg2 leg2 vss {0.15f*wire_scale}
Cw_leg1 leg1 vss {0.15f*wire_scale}
Cw_leg0 leg0 vss {0.15f*wire_scale}
Cw_legt legt vss {0.15f*wire_scale}
Cw_ladder4 ladder4 vss {0.15f*wire_scale}
Cw_ladder3 ladder3 vss {0.15f*wire_scale}
Cw_ladder2 ladder2 vss {0.15f*wire_scale}
Cw_ladder1 ladder1 vss {0.15f*wire_scale}
Cw_ladder0 ladder0 vss {0.15f*wire_scale}
Cw_centre centre vss {0.15f*wire_scale}
.ends rx_reference
