.subckt rx_clock_balance ck vdd vss

* ck is the bit's ckbd. These gates copy the ones that the retimer and the first divider put
* on ckd, so both deskewed clocks carry the same gate load and keep their edges half a
* period apart.

* RETIMER'S LOCAL INVERTER AND ITS DELAYED CLOCK
Ninv_p inv ck vdd vdd pmos_lvt l=20n nfin=2 $ as the retimer's ckb inverter
Ninv_n inv ck vss vss nmos_lvt l=20n nfin=2
Ndly_p dly inv vdd vdd pmos_lvt l=20n nfin=1 $ as the retimer's ckr inverter, gives inv a load
Ndly_n dly inv vss vss nmos_lvt l=20n nfin=1

* PASS GATES
* Source and drain sit on the rail that each copied device's channel sees most of the time.
Npass_n vdd ck vdd vss nmos_lvt l=20n nfin=2 $ retimer's output pass gate, whose nodes rest high
Ntog_n vss ck vss vss nmos_lvt l=20n nfin=1 $ divider's slave pass gate
Ntog_p vdd ck vdd vdd pmos_lvt l=20n nfin=1 $ divider's master pass gate

* WIRE LOADS
Cw_inv inv vss {0.15f*wire_scale}
Cw_dly dly vss {0.15f*wire_scale}

.ends rx_clock_balance
