.subckt clk_buffer in out vdd vss

* TWO-STAGE TAPER
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=32 $ a quarter of the output stage
Nin_n mid in vss vss nmos_lvt l=20n nfin=32
Cw_mid mid vss {0.15f*wire_scale}
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=128 $ drives the spine, about 160 fF and 80 ohm, with a 19 ps far-end edge at tt
Nout_n out mid vss vss nmos_lvt l=20n nfin=128
Cw_out out vss {0.15f*wire_scale}
.ends clk_buffer
