.subckt rx_reference ref_sel vref vdd vss
* DIVIDER
Rtop vdd half {3.5k*rscale} $ 7k string, 100 uA at tt, so slicer kickback moves the tap by under 2 mV
Rmid half long {1.925k*rscale}
Rbot long vss {1.575k*rscale} $ long tap at 0.225 vdd
Cw_half half vss {0.15f*wire_scale}
Cw_long long vss {0.15f*wire_scale}

* TAP SELECT
Nin sel_b ref_sel vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nip sel_b ref_sel vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Cw_sel_b sel_b vss {0.15f*wire_scale}
Nln long ref_sel vref vss nmos_lvt l=20n nfin=4 $ passes the low tap, small next to the 1.2k tap
Nlp long sel_b vref vdd pmos_lvt l=20n nfin=4 $ completes the gate for the low tap
Nhn half sel_b vref vss nmos_lvt l=20n nfin=4 $ mid-rail tap needs both halves
Nhp half ref_sel vref vdd pmos_lvt l=20n nfin=4 $ mid-rail tap needs both halves

* DECOUPLING
Cdec vref vss {300f*cscale}
Cw_vref vref vss {0.15f*wire_scale}
.ends rx_reference
