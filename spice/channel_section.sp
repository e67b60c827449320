.subckt channel_section a1 a2 a3 b1 b2 b3 ref

* LINE 1, AGGRESSOR
Rdc1 a1 s1_1 0.5 $ 0.5 mm at 1 ohm/mm
Rskin1_1 s1_1 s1_2 0.328
Lskin1_1 s1_1 s1_2 376p
Rskin1_2 s1_2 s1_3 1.44
Lskin1_2 s1_2 s1_3 140p
Rskin1_3 s1_3 s1_4 5.3
Lskin1_3 s1_3 s1_4 50.4p
Lext1 s1_4 b1 116p
Cgnd1 b1 ref 56.1f $ takes the coupling capacitance of the absent outer neighbour
Rdiel1_1 b1 d1_1 128k
Cdiel1_1 d1_1 ref 2.11f
Rdiel1_2 b1 d1_2 22.8k
Cdiel1_2 d1_2 ref 1.56f
Rdiel1_3 b1 d1_3 2.21k
Cdiel1_3 d1_3 ref 2.11f

* LINE 2, VICTIM
Rdc2 a2 s2_1 0.5
Rskin2_1 s2_1 s2_2 0.328
Lskin2_1 s2_1 s2_2 376p
Rskin2_2 s2_2 s2_3 1.44
Lskin2_2 s2_2 s2_3 140p
Rskin2_3 s2_3 s2_4 5.3
Lskin2_3 s2_3 s2_4 50.4p
Lext2 s2_4 b2 116p
Cgnd2 b2 ref 49.6f
Rdiel2_1 b2 d2_1 128k
Cdiel2_1 d2_1 ref 2.11f
Rdiel2_2 b2 d2_2 22.8k
Cdiel2_2 d2_2 ref 1.56f
Rdiel2_3 b2 d2_3 2.21k
Cdiel2_3 d2_3 ref 2.11f

* LINE 3, AGGRESSOR
Rdc3 a3 s3_1 0.5
Rskin3_1 s3_1 s3_2 0.328
Lskin3_1 s3_1 s3_2 376p
Rskin3_2 s3_2 s3_3 1.44
Lskin3_2 s3_2 s3_3 140p
Rskin3_3 s3_3 s3_4 5.3
Lskin3_3 s3_3 s3_4 50.4p
Lext3 s3_4 b3 116p
Cgnd3 b3 ref 56.1f $ same as line 1
Rdiel3_1 b3 d3_1 128k
Cdiel3_1 d3_1 ref 2.11f
Rdiel3_2 b3 d3_2 22.8k
Cdiel3_2 d3_2 ref 1.56f
Rdiel3_3 b3 d3_3 2.21k
Cdiel3_3 d3_3 ref 2.11f

* COUPLING
* K couples only the external inductance, so it is set above the 0.155 of the
* total inductance that couples at 8 GHz.
K12 Lext1 Lext2 0.217
K23 Lext2 Lext3 0.217
Ccouple12 b1 b2 6.5f
Ccouple23 b2 b3 6.5f

.ends channel_section
