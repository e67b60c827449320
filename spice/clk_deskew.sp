.subckt clk_deskew ck code6 code5 code4 code3 code2 code1 code0 cko vdd vss

* INPUT
Nin_p s0 ck vdd vdd pmos_lvt l=20n nfin=1 $ one fin, seventeen of these hang on each clock buffer
Nin_n s0 ck vss vss nmos_lvt l=20n nfin=1
Cw_s0 s0 vss {0.15f*wire_scale}

* CODE 6 LOADS
* Every load is the gate of an NMOS whose source and drain are grounded through its code
* switch. The gate only loads the node above threshold, so the added delay spreads far less
* over the corners than an ideal capacitor would.
Np1 s1 s0 vdd vdd pmos_lvt l=20n nfin=3 $ equal P and N fins keep the gate load from stretching one phase at ss_hot
Nn1 s1 s0 vss vss nmos_lvt l=20n nfin=3
Cw_s1 s1 vss {0.15f*wire_scale}
Nc1_6 x1_6 s1 x1_6 vss nmos_lvt l=20n nfin=32 $ light enough for every stage to settle within half a period at ss_hot
Nsw1_6 x1_6 code6 vss vss nmos_lvt l=20n nfin=3 $ three fins on every large load, a smaller switch hides part of it behind its resistance
Cw_x1_6 x1_6 vss {0.15f*wire_scale}
* The bleed resistor gives the load node a DC path while its switch is off. Without it the
* operating point failed at ss_cold, where the switch leaks too little. It is open at 8 GHz.
Rb1_6 x1_6 vss {10meg*rscale}
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=3
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=3
Cw_s2 s2 vss {0.15f*wire_scale}
Nc2_6 x2_6 s2 x2_6 vss nmos_lvt l=20n nfin=32
Nsw2_6 x2_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x2_6 x2_6 vss {0.15f*wire_scale}
Rb2_6 x2_6 vss {10meg*rscale}
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=3
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=3
Cw_s3 s3 vss {0.15f*wire_scale}
Nc3_6 x3_6 s3 x3_6 vss nmos_lvt l=20n nfin=32
Nsw3_6 x3_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x3_6 x3_6 vss {0.15f*wire_scale}
Rb3_6 x3_6 vss {10meg*rscale}
Np4 s4 s3 vdd vdd pmos_lvt l=20n nfin=3
Nn4 s4 s3 vss vss nmos_lvt l=20n nfin=3
Cw_s4 s4 vss {0.15f*wire_scale}
Nc4_6 x4_6 s4 x4_6 vss nmos_lvt l=20n nfin=32
Nsw4_6 x4_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x4_6 x4_6 vss {0.15f*wire_scale}
Rb4_6 x4_6 vss {10meg*rscale}
Np5 s5 s4 vdd vdd pmos_lvt l=20n nfin=3
Nn5 s5 s4 vss vss nmos_lvt l=20n nfin=3
Cw_s5 s5 vss {0.15f*wire_scale}
Nc5_6 x5_6 s5 x5_6 vss nmos_lvt l=20n nfin=32
Nsw5_6 x5_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x5_6 x5_6 vss {0.15f*wire_scale}
Rb5_6 x5_6 vss {10meg*rscale}
Np6 s6 s5 vdd vdd pmos_lvt l=20n nfin=3
Nn6 s6 s5 vss vss nmos_lvt l=20n nfin=3
Cw_s6 s6 vss {0.15f*wire_scale}
Nc6_6 x6_6 s6 x6_6 vss nmos_lvt l=20n nfin=32
Nsw6_6 x6_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x6_6 x6_6 vss {0.15f*wire_scale}
Rb6_6 x6_6 vss {10meg*rscale}
Np7 s7 s6 vdd vdd pmos_lvt l=20n nfin=3
Nn7 s7 s6 vss vss nmos_lvt l=20n nfin=3
Cw_s7 s7 vss {0.15f*wire_scale}
Nc7_6 x7_6 s7 x7_6 vss nmos_lvt l=20n nfin=32
Nsw7_6 x7_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x7_6 x7_6 vss {0.15f*wire_scale}
Rb7_6 x7_6 vss {10meg*rscale}
Np8 s8 s7 vdd vdd pmos_lvt l=20n nfin=3
Nn8 s8 s7 vss vss nmos_lvt l=20n nfin=3
Cw_s8 s8 vss {0.15f*wire_scale}
Nc8_6 x8_6 s8 x8_6 vss nmos_lvt l=20n nfin=32
Nsw8_6 x8_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x8_6 x8_6 vss {0.15f*wire_scale}
Rb8_6 x8_6 vss {10meg*rscale}
Np9 s9 s8 vdd vdd pmos_lvt l=20n nfin=3
Nn9 s9 s8 vss vss nmos_lvt l=20n nfin=3
Cw_s9 s9 vss {0.15f*wire_scale}
Nc9_6 x9_6 s9 x9_6 vss nmos_lvt l=20n nfin=32
Nsw9_6 x9_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x9_6 x9_6 vss {0.15f*wire_scale}
Rb9_6 x9_6 vss {10meg*rscale}
Np10 s10 s9 vdd vdd pmos_lvt l=20n nfin=3
Nn10 s10 s9 vss vss nmos_lvt l=20n nfin=3
Cw_s10 s10 vss {0.15f*wire_scale}
Nc10_6 x10_6 s10 x10_6 vss nmos_lvt l=20n nfin=32
Nsw10_6 x10_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x10_6 x10_6 vss {0.15f*wire_scale}
Rb10_6 x10_6 vss {10meg*rscale}
Np11 s11 s10 vdd vdd pmos_lvt l=20n nfin=3
Nn11 s11 s10 vss vss nmos_lvt l=20n nfin=3
Cw_s11 s11 vss {0.15f*wire_scale}
Nc11_6 x11_6 s11 x11_6 vss nmos_lvt l=20n nfin=32
Nsw11_6 x11_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x11_6 x11_6 vss {0.15f*wire_scale}
Rb11_6 x11_6 vss {10meg*rscale}
Np12 s12 s11 vdd vdd pmos_lvt l=20n nfin=3
Nn12 s12 s11 vss vss nmos_lvt l=20n nfin=3
Cw_s12 s12 vss {0.15f*wire_scale}
Nc12_6 x12_6 s12 x12_6 vss nmos_lvt l=20n nfin=32
Nsw12_6 x12_6 code6 vss vss nmos_lvt l=20n nfin=3
Cw_x12_6 x12_6 vss {0.15f*wire_scale}
Rb12_6 x12_6 vss {10meg*rscale}

* CODE 5 LOADS
Np13 s13 s12 vdd vdd pmos_lvt l=20n nfin=3
Nn13 s13 s12 vss vss nmos_lvt l=20n nfin=3
Cw_s13 s13 vss {0.15f*wire_scale}
Nc13_5 x13_5 s13 x13_5 vss nmos_lvt l=20n nfin=32
Nsw13_5 x13_5 code5 vss vss nmos_lvt l=20n nfin=3
Cw_x13_5 x13_5 vss {0.15f*wire_scale}
Rb13_5 x13_5 vss {10meg*rscale}
Np14 s14 s13 vdd vdd pmos_lvt l=20n nfin=3
Nn14 s14 s13 vss vss nmos_lvt l=20n nfin=3
Cw_s14 s14 vss {0.15f*wire_scale}
Nc14_5 x14_5 s14 x14_5 vss nmos_lvt l=20n nfin=32
Nsw14_5 x14_5 code5 vss vss nmos_lvt l=20n nfin=3
Cw_x14_5 x14_5 vss {0.15f*wire_scale}
Rb14_5 x14_5 vss {10meg*rscale}
Np15 s15 s14 vdd vdd pmos_lvt l=20n nfin=3
Nn15 s15 s14 vss vss nmos_lvt l=20n nfin=3
Cw_s15 s15 vss {0.15f*wire_scale}
Nc15_5 x15_5 s15 x15_5 vss nmos_lvt l=20n nfin=32
Nsw15_5 x15_5 code5 vss vss nmos_lvt l=20n nfin=3
Cw_x15_5 x15_5 vss {0.15f*wire_scale}
Rb15_5 x15_5 vss {10meg*rscale}
Np16 s16 s15 vdd vdd pmos_lvt l=20n nfin=3
Nn16 s16 s15 vss vss nmos_lvt l=20n nfin=3
Cw_s16 s16 vss {0.15f*wire_scale}
Nc16_5 x16_5 s16 x16_5 vss nmos_lvt l=20n nfin=32
Nsw16_5 x16_5 code5 vss vss nmos_lvt l=20n nfin=3
Cw_x16_5 x16_5 vss {0.15f*wire_scale}
Rb16_5 x16_5 vss {10meg*rscale}
Np17 s17 s16 vdd vdd pmos_lvt l=20n nfin=3
Nn17 s17 s16 vss vss nmos_lvt l=20n nfin=3
Cw_s17 s17 vss {0.15f*wire_scale}
Nc17_5 x17_5 s17 x17_5 vss nmos_lvt l=20n nfin=32
Nsw17_5 x17_5 code5 vss vss nmos_lvt l=20n nfin=3
Cw_x17_5 x17_5 vss {0.15f*wire_scale}
Rb17_5 x17_5 vss {10meg*rscale}
Np18 s18 s17 vdd vdd pmos_lvt l=20n nfin=3
Nn18 s18 s17 vss vss nmos_lvt l=20n nfin=3
Cw_s18 s18 vss {0.15f*wire_scale}
Nc18_5 x18_5 s18 x18_5 vss nmos_lvt l=20n nfin=32
Nsw18_5 x18_5 code5 vss vss nmos_lvt l=20n nfin=3
Cw_x18_5 x18_5 vss {0.15f*wire_scale}
Rb18_5 x18_5 vss {10meg*rscale}

* CODE 4 LOADS
Np19 s19 s18 vdd vdd pmos_lvt l=20n nfin=3
Nn19 s19 s18 vss vss nmos_lvt l=20n nfin=3
Cw_s19 s19 vss {0.15f*wire_scale}
Nc19_4 x19_4 s19 x19_4 vss nmos_lvt l=20n nfin=24 $ every bit sized by simulation for about one step at its major code transition
Nsw19_4 x19_4 code4 vss vss nmos_lvt l=20n nfin=3
Cw_x19_4 x19_4 vss {0.15f*wire_scale}
Rb19_4 x19_4 vss {10meg*rscale}
Np20 s20 s19 vdd vdd pmos_lvt l=20n nfin=3
Nn20 s20 s19 vss vss nmos_lvt l=20n nfin=3
Cw_s20 s20 vss {0.15f*wire_scale}
Nc20_4 x20_4 s20 x20_4 vss nmos_lvt l=20n nfin=24
Nsw20_4 x20_4 code4 vss vss nmos_lvt l=20n nfin=3
Cw_x20_4 x20_4 vss {0.15f*wire_scale}
Rb20_4 x20_4 vss {10meg*rscale}
Np21 s21 s20 vdd vdd pmos_lvt l=20n nfin=3
Nn21 s21 s20 vss vss nmos_lvt l=20n nfin=3
Cw_s21 s21 vss {0.15f*wire_scale}
Nc21_4 x21_4 s21 x21_4 vss nmos_lvt l=20n nfin=24
Nsw21_4 x21_4 code4 vss vss nmos_lvt l=20n nfin=3
Cw_x21_4 x21_4 vss {0.15f*wire_scale}
Rb21_4 x21_4 vss {10meg*rscale}
Np22 s22 s21 vdd vdd pmos_lvt l=20n nfin=3
Nn22 s22 s21 vss vss nmos_lvt l=20n nfin=3
Cw_s22 s22 vss {0.15f*wire_scale}
Nc22_4 x22_4 s22 x22_4 vss nmos_lvt l=20n nfin=24
Nsw22_4 x22_4 code4 vss vss nmos_lvt l=20n nfin=3
Cw_x22_4 x22_4 vss {0.15f*wire_scale}
Rb22_4 x22_4 vss {10meg*rscale}

* CODE 3 AND 0 LOADS
Np23 s23 s22 vdd vdd pmos_lvt l=20n nfin=3
Nn23 s23 s22 vss vss nmos_lvt l=20n nfin=3
Cw_s23 s23 vss {0.15f*wire_scale}
Nc23_3 x23_3 s23 x23_3 vss nmos_lvt l=20n nfin=24
Nsw23_3 x23_3 code3 vss vss nmos_lvt l=20n nfin=3
Cw_x23_3 x23_3 vss {0.15f*wire_scale}
Rb23_3 x23_3 vss {10meg*rscale}
Np24 s24 s23 vdd vdd pmos_lvt l=20n nfin=3
Nn24 s24 s23 vss vss nmos_lvt l=20n nfin=3
Cw_s24 s24 vss {0.15f*wire_scale}
Nc24_3 x24_3 s24 x24_3 vss nmos_lvt l=20n nfin=24
Nsw24_3 x24_3 code3 vss vss nmos_lvt l=20n nfin=3
Cw_x24_3 x24_3 vss {0.15f*wire_scale}
Rb24_3 x24_3 vss {10meg*rscale}
Nc24_0 x24_0 s24 x24_0 vss nmos_lvt l=20n nfin=7
Nsw24_0 x24_0 code0 vss vss nmos_lvt l=20n nfin=1
Cw_x24_0 x24_0 vss {0.15f*wire_scale}
Rb24_0 x24_0 vss {10meg*rscale}

* CODE 2 AND 1 LOADS
Np25 s25 s24 vdd vdd pmos_lvt l=20n nfin=3
Nn25 s25 s24 vss vss nmos_lvt l=20n nfin=3
Cw_s25 s25 vss {0.15f*wire_scale}
Nc25_2 x25_2 s25 x25_2 vss nmos_lvt l=20n nfin=16
Nsw25_2 x25_2 code2 vss vss nmos_lvt l=20n nfin=1
Cw_x25_2 x25_2 vss {0.15f*wire_scale}
Rb25_2 x25_2 vss {10meg*rscale}
Np26 s26 s25 vdd vdd pmos_lvt l=20n nfin=3
Nn26 s26 s25 vss vss nmos_lvt l=20n nfin=3
Cw_s26 s26 vss {0.15f*wire_scale}
Nc26_2 x26_2 s26 x26_2 vss nmos_lvt l=20n nfin=16
Nsw26_2 x26_2 code2 vss vss nmos_lvt l=20n nfin=1
Cw_x26_2 x26_2 vss {0.15f*wire_scale}
Rb26_2 x26_2 vss {10meg*rscale}
Nc26_1 x26_1 s26 x26_1 vss nmos_lvt l=20n nfin=12
Nsw26_1 x26_1 code1 vss vss nmos_lvt l=20n nfin=1
Cw_x26_1 x26_1 vss {0.15f*wire_scale}
Rb26_1 x26_1 vss {10meg*rscale}

* OUTPUT
Nout_p cko s26 vdd vdd pmos_lvt l=20n nfin=2 $ two fins into slicer, divider and demux clocks, about 2 fF
Nout_n cko s26 vss vss nmos_lvt l=20n nfin=2
Cw_cko cko vss {0.15f*wire_scale}
.ends clk_deskew
