.subckt channel_short a1 a2 a3 b1 b2 b3 ref
Xsection1 a1 a2 a3 n1_1 n1_2 n1_3 ref channel_section
Xsection2 n1_1 n1_2 n1_3 n2_1 n2_2 n2_3 ref channel_section
Xsection3 n2_1 n2_2 n2_3 n3_1 n3_2 n3_3 ref channel_section
Xsection4 n3_1 n3_2 n3_3 n4_1 n4_2 n4_3 ref channel_section
Xsection5 n4_1 n4_2 n4_3 n5_1 n5_2 n5_3 ref channel_section
Xsection6 n5_1 n5_2 n5_3 n6_1 n6_2 n6_3 ref channel_section
Xsection7 n6_1 n6_2 n6_3 b1 b2 b3 ref channel_section
.ends channel_short
