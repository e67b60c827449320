.subckt clk_deskew ck code6 code5 code4 code3 code2 code1 code0 cko vdd vss

* INPUT
Nin_p s0 ck vdd vdd pmos_lvt l=20n nfin=1 $ one fin, seventeen of these hang on each clock buffer
Nin_n s0 ck vss vss nmos_lvt l=20n nfin=1
Cw_s0 s0 vss {0.15f*wire_scale}

* CODE 6 LOADS
* Each load is split over an even number of stages so that the rise and fall errors
* of the two stages of a pair largely cancel.
Np1 s1 s0 vdd vdd pmos_lvt l=20n nfin=3 $ P/N of 3/2 keeps the pair drift of the RC load small at the slow corners
Nn1 s1 s0 vss vss nmos_lvt l=20n nfin=2
Cw_s1 s1 vss {0.15f*wire_scale}
Cl1_6 s1 x1_6 {2.104f*cscale} $ sized by simulation for one step at each major code transition
Nsw1_6 x1_6 code6 vss vss nmos_lvt l=20n nfin=2 $ switch on the ground side sees its full gate drive on both edges
Cw_x1_6 x1_6 vss {0.15f*wire_scale}
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=3
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=2
Cw_s2 s2 vss {0.15f*wire_scale}
Cl2_6 s2 x2_6 {2.104f*cscale}
Nsw2_6 x2_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x2_6 x2_6 vss {0.15f*wire_scale}
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=3
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=2
Cw_s3 s3 vss {0.15f*wire_scale}
Cl3_6 s3 x3_6 {2.104f*cscale}
Nsw3_6 x3_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x3_6 x3_6 vss {0.15f*wire_scale}
Np4 s4 s3 vdd vdd pmos_lvt l=20n nfin=3
Nn4 s4 s3 vss vss nmos_lvt l=20n nfin=2
Cw_s4 s4 vss {0.15f*wire_scale}
Cl4_6 s4 x4_6 {2.104f*cscale}
Nsw4_6 x4_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x4_6 x4_6 vss {0.15f*wire_scale}
Np5 s5 s4 vdd vdd pmos_lvt l=20n nfin=3
Nn5 s5 s4 vss vss nmos_lvt l=20n nfin=2
Cw_s5 s5 vss {0.15f*wire_scale}
Cl5_6 s5 x5_6 {2.104f*cscale}
Nsw5_6 x5_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x5_6 x5_6 vss {0.15f*wire_scale}
Np6 s6 s5 vdd vdd pmos_lvt l=20n nfin=3
Nn6 s6 s5 vss vss nmos_lvt l=20n nfin=2
Cw_s6 s6 vss {0.15f*wire_scale}
Cl6_6 s6 x6_6 {2.104f*cscale}
Nsw6_6 x6_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x6_6 x6_6 vss {0.15f*wire_scale}
Np7 s7 s6 vdd vdd pmos_lvt l=20n nfin=3
Nn7 s7 s6 vss vss nmos_lvt l=20n nfin=2
Cw_s7 s7 vss {0.15f*wire_scale}
Cl7_6 s7 x7_6 {2.104f*cscale}
Nsw7_6 x7_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x7_6 x7_6 vss {0.15f*wire_scale}
Np8 s8 s7 vdd vdd pmos_lvt l=20n nfin=3
Nn8 s8 s7 vss vss nmos_lvt l=20n nfin=2
Cw_s8 s8 vss {0.15f*wire_scale}
Cl8_6 s8 x8_6 {2.104f*cscale}
Nsw8_6 x8_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x8_6 x8_6 vss {0.15f*wire_scale}
Np9 s9 s8 vdd vdd pmos_lvt l=20n nfin=3
Nn9 s9 s8 vss vss nmos_lvt l=20n nfin=2
Cw_s9 s9 vss {0.15f*wire_scale}
Cl9_6 s9 x9_6 {2.104f*cscale}
Nsw9_6 x9_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x9_6 x9_6 vss {0.15f*wire_scale}
Np10 s10 s9 vdd vdd pmos_lvt l=20n nfin=3
Nn10 s10 s9 vss vss nmos_lvt l=20n nfin=2
Cw_s10 s10 vss {0.15f*wire_scale}
Cl10_6 s10 x10_6 {2.104f*cscale}
Nsw10_6 x10_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x10_6 x10_6 vss {0.15f*wire_scale}
Np11 s11 s10 vdd vdd pmos_lvt l=20n nfin=3
Nn11 s11 s10 vss vss nmos_lvt l=20n nfin=2
Cw_s11 s11 vss {0.15f*wire_scale}
Cl11_6 s11 x11_6 {2.104f*cscale}
Nsw11_6 x11_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x11_6 x11_6 vss {0.15f*wire_scale}
Np12 s12 s11 vdd vdd pmos_lvt l=20n nfin=3
Nn12 s12 s11 vss vss nmos_lvt l=20n nfin=2
Cw_s12 s12 vss {0.15f*wire_scale}
Cl12_6 s12 x12_6 {2.104f*cscale}
Nsw12_6 x12_6 code6 vss vss nmos_lvt l=20n nfin=2
Cw_x12_6 x12_6 vss {0.15f*wire_scale}

* CODE 5 LOADS
Np13 s13 s12 vdd vdd pmos_lvt l=20n nfin=3
Nn13 s13 s12 vss vss nmos_lvt l=20n nfin=2
Cw_s13 s13 vss {0.15f*wire_scale}
Cl13_5 s13 x13_5 {2.094f*cscale}
Nsw13_5 x13_5 code5 vss vss nmos_lvt l=20n nfin=2
Cw_x13_5 x13_5 vss {0.15f*wire_scale}
Np14 s14 s13 vdd vdd pmos_lvt l=20n nfin=3
Nn14 s14 s13 vss vss nmos_lvt l=20n nfin=2
Cw_s14 s14 vss {0.15f*wire_scale}
Cl14_5 s14 x14_5 {2.094f*cscale}
Nsw14_5 x14_5 code5 vss vss nmos_lvt l=20n nfin=2
Cw_x14_5 x14_5 vss {0.15f*wire_scale}
Np15 s15 s14 vdd vdd pmos_lvt l=20n nfin=3
Nn15 s15 s14 vss vss nmos_lvt l=20n nfin=2
Cw_s15 s15 vss {0.15f*wire_scale}
Cl15_5 s15 x15_5 {2.094f*cscale}
Nsw15_5 x15_5 code5 vss vss nmos_lvt l=20n nfin=2
Cw_x15_5 x15_5 vss {0.15f*wire_scale}
Np16 s16 s15 vdd vdd pmos_lvt l=20n nfin=3
Nn16 s16 s15 vss vss nmos_lvt l=20n nfin=2
Cw_s16 s16 vss {0.15f*wire_scale}
Cl16_5 s16 x16_5 {2.094f*cscale}
Nsw16_5 x16_5 code5 vss vss nmos_lvt l=20n nfin=2
Cw_x16_5 x16_5 vss {0.15f*wire_scale}
Np17 s17 s16 vdd vdd pmos_lvt l=20n nfin=3
Nn17 s17 s16 vss vss nmos_lvt l=20n nfin=2
Cw_s17 s17 vss {0.15f*wire_scale}
Cl17_5 s17 x17_5 {2.094f*cscale}
Nsw17_5 x17_5 code5 vss vss nmos_lvt l=20n nfin=2
Cw_x17_5 x17_5 vss {0.15f*wire_scale}
Np18 s18 s17 vdd vdd pmos_lvt l=20n nfin=3
Nn18 s18 s17 vss vss nmos_lvt l=20n nfin=2
Cw_s18 s18 vss {0.15f*wire_scale}
Cl18_5 s18 x18_5 {2.094f*cscale}
Nsw18_5 x18_5 code5 vss vss nmos_lvt l=20n nfin=2
Cw_x18_5 x18_5 vss {0.15f*wire_scale}

* CODE 4 LOADS
Np19 s19 s18 vdd vdd pmos_lvt l=20n nfin=3
Nn19 s19 s18 vss vss nmos_lvt l=20n nfin=2
Cw_s19 s19 vss {0.15f*wire_scale}
Cl19_4 s19 x19_4 {1.508f*cscale}
Nsw19_4 x19_4 code4 vss vss nmos_lvt l=20n nfin=2
Cw_x19_4 x19_4 vss {0.15f*wire_scale}
Np20 s20 s19 vdd vdd pmos_lvt l=20n nfin=3
Nn20 s20 s19 vss vss nmos_lvt l=20n nfin=2
Cw_s20 s20 vss {0.15f*wire_scale}
Cl20_4 s20 x20_4 {1.508f*cscale}
Nsw20_4 x20_4 code4 vss vss nmos_lvt l=20n nfin=2
Cw_x20_4 x20_4 vss {0.15f*wire_scale}
Np21 s21 s20 vdd vdd pmos_lvt l=20n nfin=3
Nn21 s21 s20 vss vss nmos_lvt l=20n nfin=2
Cw_s21 s21 vss {0.15f*wire_scale}
Cl21_4 s21 x21_4 {1.508f*cscale}
Nsw21_4 x21_4 code4 vss vss nmos_lvt l=20n nfin=2
Cw_x21_4 x21_4 vss {0.15f*wire_scale}
Np22 s22 s21 vdd vdd pmos_lvt l=20n nfin=3
Nn22 s22 s21 vss vss nmos_lvt l=20n nfin=2
Cw_s22 s22 vss {0.15f*wire_scale}
Cl22_4 s22 x22_4 {1.508f*cscale}
Nsw22_4 x22_4 code4 vss vss nmos_lvt l=20n nfin=2
Cw_x22_4 x22_4 vss {0.15f*wire_scale}

* CODE 3 LOADS
Np23 s23 s22 vdd vdd pmos_lvt l=20n nfin=3
Nn23 s23 s22 vss vss nmos_lvt l=20n nfin=2
Cw_s23 s23 vss {0.15f*wire_scale}
Cl23_3 s23 x23_3 {1.478f*cscale}
Nsw23_3 x23_3 code3 vss vss nmos_lvt l=20n nfin=2
Cw_x23_3 x23_3 vss {0.15f*wire_scale}
Np24 s24 s23 vdd vdd pmos_lvt l=20n nfin=3
Nn24 s24 s23 vss vss nmos_lvt l=20n nfin=2
Cw_s24 s24 vss {0.15f*wire_scale}
Cl24_3 s24 x24_3 {1.478f*cscale}
Nsw24_3 x24_3 code3 vss vss nmos_lvt l=20n nfin=2
Cw_x24_3 x24_3 vss {0.15f*wire_scale}

* CODE 2 TO 0 LOADS
Np25 s25 s24 vdd vdd pmos_lvt l=20n nfin=3
Nn25 s25 s24 vss vss nmos_lvt l=20n nfin=2
Cw_s25 s25 vss {0.15f*wire_scale}
Cl25_2 s25 x25_2 {0.744f*cscale}
Nsw25_2 x25_2 code2 vss vss nmos_lvt l=20n nfin=1
Cw_x25_2 x25_2 vss {0.15f*wire_scale}
Cl25_1 s25 x25_1 {1.044f*cscale}
Nsw25_1 x25_1 code1 vss vss nmos_lvt l=20n nfin=1
Cw_x25_1 x25_1 vss {0.15f*wire_scale}
Np26 s26 s25 vdd vdd pmos_lvt l=20n nfin=3
Nn26 s26 s25 vss vss nmos_lvt l=20n nfin=2
Cw_s26 s26 vss {0.15f*wire_scale}
Cl26_2 s26 x26_2 {0.744f*cscale}
Nsw26_2 x26_2 code2 vss vss nmos_lvt l=20n nfin=1
Cw_x26_2 x26_2 vss {0.15f*wire_scale}
Cl26_0 s26 x26_0 {0.334f*cscale}
Nsw26_0 x26_0 code0 vss vss nmos_lvt l=20n nfin=1
Cw_x26_0 x26_0 vss {0.15f*wire_scale}

* OUTPUT
Nout_p cko s26 vdd vdd pmos_lvt l=20n nfin=2 $ two fins into slicer, divider and demux clocks, about 2 fF
Nout_n cko s26 vss vss nmos_lvt l=20n nfin=2
Cw_cko cko vss {0.15f*wire_scale}
.ends clk_deskew
