.subckt channel_long a1 a2 a3 b1 b2 b3 ref
Xsection1 a1 a2 a3 n1_1 n1_2 n1_3 ref channel_section
Xsection2 n1_1 n1_2 n1_3 n2_1 n2_2 n2_3 ref channel_section
Xsection3 n2_1 n2_2 n2_3 n3_1 n3_2 n3_3 ref channel_section
Xsection4 n3_1 n3_2 n3_3 n4_1 n4_2 n4_3 ref channel_section
Xsection5 n4_1 n4_2 n4_3 n5_1 n5_2 n5_3 ref channel_section
Xsection6 n5_1 n5_2 n5_3 n6_1 n6_2 n6_3 ref channel_section
Xsection7 n6_1 n6_2 n6_3 n7_1 n7_2 n7_3 ref channel_section
Xsection8 n7_1 n7_2 n7_3 n8_1 n8_2 n8_3 ref channel_section
Xsection9 n8_1 n8_2 n8_3 n9_1 n9_2 n9_3 ref channel_section
Xsection10 n9_1 n9_2 n9_3 n10_1 n10_2 n10_3 ref channel_section
Xsection11 n10_1 n10_2 n10_3 n11_1 n11_2 n11_3 ref channel_section
Xsection12 n11_1 n11_2 n11_3 n12_1 n12_2 n12_3 ref channel_section
Xsection13 n12_1 n12_2 n12_3 n13_1 n13_2 n13_3 ref channel_section
Xsection14 n13_1 n13_2 n13_3 n14_1 n14_2 n14_3 ref channel_section
Xsection15 n14_1 n14_2 n14_3 n15_1 n15_2 n15_3 ref channel_section
Xsection16 n15_1 n15_2 n15_3 n16_1 n16_2 n16_3 ref channel_section
Xsection17 n16_1 n16_2 n16_3 n17_1 n17_2 n17_3 ref channel_section
Xsection18 n17_1 n17_2 n17_3 n18_1 n18_2 n18_3 ref channel_section
Xsection19 n18_1 n18_2 n18_3 n19_1 n19_2 n19_3 ref channel_section
Xsection20 n19_1 n19_2 n19_3 n20_1 n20_2 n20_3 ref channel_section
Xsection21 n20_1 n20_2 n20_3 n21_1 n21_2 n21_3 ref channel_section
Xsection22 n21_1 n21_2 n21_3 b1 b2 b3 ref channel_section
.ends channel_long
