.subckt tx_driver_segment pu pd pad vdd vss

* PULL-UP LEG
Nup drain_up pu vdd vdd pmos_lvt l=20n nfin=72 $ about 110 ohm on, small beside the resistor so the leg holds 400 ohm over the swing
Rup drain_up pad {290*rscale} $ rest of the 400 ohm leg

* PULL-DOWN LEG
Ndown drain_down pd vss vss nmos_lvt l=20n nfin=50 $ about 110 ohm on, matched to the P leg at mid-swing
Rdown drain_down pad {290*rscale} $ same as the P leg

Cw_drain_up drain_up vss {0.15f*wire_scale}
Cw_drain_down drain_down vss {0.15f*wire_scale}
Cw_pad pad vss {0.15f*wire_scale}
.ends tx_driver_segment
