.subckt clk_buffer in out vdd vss

* TWO-STAGE TAPER
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=1 $ light load on the receiver
Nin_n mid in vss vss nmos_lvt l=20n nfin=1
Cw_mid mid vss {0.15f*wire_scale}
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=4 $ seventeen deskew inputs, about 4 fF
Nout_n out mid vss vss nmos_lvt l=20n nfin=4
Cw_out out vss {0.15f*wire_scale}
.ends clk_buffer
