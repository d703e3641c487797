.subckt divider VDD VSS CK N0 N1 N2 N3 FB

* PRESCALER
* Divide by 2, or by 3 when mc is high at the decision edge. The first flip-flop takes
* nor(f1, f2 and mc) in its input stage; f1 is high for one CK period in either mode.
Na1_p a1 f1 VDD VDD pmos_lvt l=20n nfin=2 ; input stage of the 4.5 GHz loop
Na2_p a2 f2 a1 VDD pmos_lvt l=20n nfin=2 ; input stage of the 4.5 GHz loop
Na3_p a2 mc a1 VDD pmos_lvt l=20n nfin=2 ; input stage of the 4.5 GHz loop
Na4_p x1 CK a2 VDD pmos_lvt l=20n nfin=2 ; clocked, third in the stack
Na1_n x1 f1 VSS VSS nmos_lvt l=20n nfin=1 ; input stage pull-down
Na3_n x1 mc a3 VSS nmos_lvt l=20n nfin=1 ; mc at the top, it never moves near a CK edge
Na2_n a3 f2 VSS VSS nmos_lvt l=20n nfin=1 ; f2 kept off x1 to avoid a kick-up at CK rising
Na5_p y1 CK VDD VDD pmos_lvt l=20n nfin=1 ; precharge
Na4_n y1 x1 a4 VSS nmos_lvt l=20n nfin=2 ; evaluate, two in series
Na5_n a4 CK VSS VSS nmos_lvt l=20n nfin=2 ; evaluate, two in series
Na6_p f1 y1 VDD VDD pmos_lvt l=20n nfin=2 ; output stage drives 12 fins
Na6_n f1 CK a5 VSS nmos_lvt l=20n nfin=2 ; output stage, two in series
Na7_n a5 y1 VSS VSS nmos_lvt l=20n nfin=2 ; output stage, two in series

Nb1_p b1 f1 VDD VDD pmos_lvt l=20n nfin=2 ; second flip-flop follows f1
Nb2_p x2 CK b1 VDD pmos_lvt l=20n nfin=2 ; clocked
Nb1_n x2 f1 VSS VSS nmos_lvt l=20n nfin=1 ; input stage pull-down
Nb3_p y2 CK VDD VDD pmos_lvt l=20n nfin=1 ; precharge
Nb2_n y2 x2 b2 VSS nmos_lvt l=20n nfin=2 ; evaluate, two in series
Nb3_n b2 CK VSS VSS nmos_lvt l=20n nfin=2 ; evaluate, two in series
Nb4_p f2_n y2 VDD VDD pmos_lvt l=20n nfin=1 ; output stage
Nb4_n f2_n CK b3 VSS nmos_lvt l=20n nfin=1 ; output stage, two in series
Nb5_n b3 y2 VSS VSS nmos_lvt l=20n nfin=1 ; output stage, two in series
Nb5_p f2 f2_n VDD VDD pmos_lvt l=20n nfin=2 ; restores f2 polarity
Nb6_n f2 f2_n VSS VSS nmos_lvt l=20n nfin=1 ; restores f2 polarity
Nkb_p f2_n f2 VDD VDD pmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nkb_n f2_n f2 VSS VSS nmos_lvt l=60n nfin=1 ; keeper, weak against the output stage

* COUNTER CLOCK
Npo1_p po_n f1 VDD VDD pmos_lvt l=20n nfin=2 ; buffers f1
Npo1_n po_n f1 VSS VSS nmos_lvt l=20n nfin=2 ; buffers f1
Npo2_p po po_n VDD VDD pmos_lvt l=20n nfin=3 ; drives twelve counter clock gates
Npo2_n po po_n VSS VSS nmos_lvt l=20n nfin=3 ; drives twelve counter clock gates
* Every flip-flop output has a weak keeper, so no output floats at DC or through a long
* low phase at 1.2 GHz and 125 C.
Nka_p f1 po_n VDD VDD pmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nka_n f1 po_n VSS VSS nmos_lvt l=60n nfin=1 ; keeper, weak against the output stage

* MODULUS COUNTER
* Counts prescaler cycles down from M = N3 N2 N1 to 1, then loads M again. The inputs
* d0 to d2 hold the complement of the next state, because each flip-flop inverts.
Nc01_p c01 d0 VDD VDD pmos_lvt l=20n nfin=1 ; bit 0, input stage
Nc02_p xc0 po c01 VDD pmos_lvt l=20n nfin=1 ; bit 0, clocked
Nc01_n xc0 d0 VSS VSS nmos_lvt l=20n nfin=1 ; bit 0, input stage
Nc03_p yc0 po VDD VDD pmos_lvt l=20n nfin=1 ; bit 0, precharge
Nc02_n yc0 xc0 c02 VSS nmos_lvt l=20n nfin=1 ; bit 0, evaluate
Nc03_n c02 po VSS VSS nmos_lvt l=20n nfin=1 ; bit 0, evaluate
Nc04_p s0 yc0 VDD VDD pmos_lvt l=20n nfin=1 ; bit 0, output
Nc04_n s0 po c03 VSS nmos_lvt l=20n nfin=1 ; bit 0, output
Nc05_n c03 yc0 VSS VSS nmos_lvt l=20n nfin=1 ; bit 0, output

Nc11_p c11 d1 VDD VDD pmos_lvt l=20n nfin=1 ; bit 1, input stage
Nc12_p xc1 po c11 VDD pmos_lvt l=20n nfin=1 ; bit 1, clocked
Nc11_n xc1 d1 VSS VSS nmos_lvt l=20n nfin=1 ; bit 1, input stage
Nc13_p yc1 po VDD VDD pmos_lvt l=20n nfin=1 ; bit 1, precharge
Nc12_n yc1 xc1 c12 VSS nmos_lvt l=20n nfin=1 ; bit 1, evaluate
Nc13_n c12 po VSS VSS nmos_lvt l=20n nfin=1 ; bit 1, evaluate
Nc14_p s1 yc1 VDD VDD pmos_lvt l=20n nfin=1 ; bit 1, output
Nc14_n s1 po c13 VSS nmos_lvt l=20n nfin=1 ; bit 1, output
Nc15_n c13 yc1 VSS VSS nmos_lvt l=20n nfin=1 ; bit 1, output

Nc21_p c21 d2 VDD VDD pmos_lvt l=20n nfin=1 ; bit 2, input stage
Nc22_p xc2 po c21 VDD pmos_lvt l=20n nfin=1 ; bit 2, clocked
Nc21_n xc2 d2 VSS VSS nmos_lvt l=20n nfin=1 ; bit 2, input stage
Nc23_p yc2 po VDD VDD pmos_lvt l=20n nfin=1 ; bit 2, precharge
Nc22_n yc2 xc2 c22 VSS nmos_lvt l=20n nfin=1 ; bit 2, evaluate
Nc23_n c22 po VSS VSS nmos_lvt l=20n nfin=1 ; bit 2, evaluate
Nc24_p s2 yc2 VDD VDD pmos_lvt l=20n nfin=1 ; bit 2, output
Nc24_n s2 po c23 VSS nmos_lvt l=20n nfin=1 ; bit 2, output
Nc25_n c23 yc2 VSS VSS nmos_lvt l=20n nfin=1 ; bit 2, output

Ni0_p s0_n s0 VDD VDD pmos_lvt l=20n nfin=1 ; state complement
Ni0_n s0_n s0 VSS VSS nmos_lvt l=20n nfin=1 ; state complement
Ni1_p s1_n s1 VDD VDD pmos_lvt l=20n nfin=1 ; state complement
Ni1_n s1_n s1 VSS VSS nmos_lvt l=20n nfin=1 ; state complement
Ni2_p s2_n s2 VDD VDD pmos_lvt l=20n nfin=1 ; state complement
Ni2_n s2_n s2 VSS VSS nmos_lvt l=20n nfin=1 ; state complement
Nk0_p s0 s0_n VDD VDD pmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nk0_n s0 s0_n VSS VSS nmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nk1_p s1 s1_n VDD VDD pmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nk1_n s1 s1_n VSS VSS nmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nk2_p s2 s2_n VDD VDD pmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nk2_n s2 s2_n VSS VSS nmos_lvt l=60n nfin=1 ; keeper, weak against the output stage

* NEXT STATE
* d0 = not(s0_n or s2_n s1_n N1)
Nd01_n d0 s0_n VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd02_n d0 s2_n e01 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd03_n e01 s1_n e02 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd04_n e02 N1 VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd01_p e03 s0_n VDD VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd02_p d0 s2_n e03 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd03_p d0 s1_n e03 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd04_p d0 N1 e03 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most

* d1 = not(s1 s0 or s1_n (s0_n or s2_n N2))
Nd11_n d1 s1 e11 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd12_n e11 s0 VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd13_n d1 s1_n e12 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd14_n e12 s0_n VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd15_n e12 s2_n e13 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd16_n e13 N2 VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd11_p e14 s1 VDD VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd12_p e14 s0 VDD VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd13_p d1 s1_n e14 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd14_p e15 s0_n e14 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd15_p d1 s2_n e15 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd16_p d1 N2 e15 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most

* d2 = not(s2 (s1 or s0) or s2_n s1_n (s0_n or N3))
Nd21_n d2 s2 e21 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd22_n e21 s1 VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd23_n e21 s0 VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd24_n d2 s2_n e22 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd25_n e22 s1_n e23 VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd26_n e23 s0_n VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd27_n e23 N3 VSS VSS nmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd21_p e24 s2 VDD VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd22_p e25 s1 VDD VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd23_p e24 s0 e25 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd24_p d2 s2_n e24 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd25_p d2 s1_n e24 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd26_p e26 s0_n e24 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most
Nd27_p d2 N3 e26 VDD pmos_lvt l=20n nfin=1 ; minimum, 2.25 GHz at most

* SWALLOW CONTROL
* mc is high through the last prescaler cycle when N0 is set, adding one CK period
Nm1_n mc_n s2_n m1 VSS nmos_lvt l=20n nfin=2 ; four in series
Nm2_n m1 s1_n m2 VSS nmos_lvt l=20n nfin=2 ; four in series
Nm3_n m2 s0 m3 VSS nmos_lvt l=20n nfin=2 ; four in series
Nm4_n m3 N0 VSS VSS nmos_lvt l=20n nfin=2 ; four in series
Nm1_p mc_n s2_n VDD VDD pmos_lvt l=20n nfin=1 ; minimum
Nm2_p mc_n s1_n VDD VDD pmos_lvt l=20n nfin=1 ; minimum
Nm3_p mc_n s0 VDD VDD pmos_lvt l=20n nfin=1 ; minimum
Nm4_p mc_n N0 VDD VDD pmos_lvt l=20n nfin=1 ; minimum
Nm5_p mc mc_n VDD VDD pmos_lvt l=20n nfin=2 ; drives the prescaler input stage
Nm5_n mc mc_n VSS VSS nmos_lvt l=20n nfin=1 ; drives the prescaler input stage

* OUTPUT RETIMING
* The terminal count is sampled by CK, so the FB edge keeps one flip-flop delay from CK.
Nt1_n tc_n s2_n t1 VSS nmos_lvt l=20n nfin=2 ; three in series
Nt2_n t1 s1_n t2 VSS nmos_lvt l=20n nfin=2 ; three in series
Nt3_n t2 s0 VSS VSS nmos_lvt l=20n nfin=2 ; three in series
Nt1_p tc_n s2_n VDD VDD pmos_lvt l=20n nfin=1 ; minimum
Nt2_p tc_n s1_n VDD VDD pmos_lvt l=20n nfin=1 ; minimum
Nt3_p tc_n s0 VDD VDD pmos_lvt l=20n nfin=1 ; minimum

Nf1_p g1 tc_n VDD VDD pmos_lvt l=20n nfin=1 ; input stage
Nf2_p g2 CK g1 VDD pmos_lvt l=20n nfin=1 ; clocked
Nf1_n g2 tc_n VSS VSS nmos_lvt l=20n nfin=1 ; input stage
Nf3_p g3 CK VDD VDD pmos_lvt l=20n nfin=1 ; precharge
Nf2_n g3 g2 g4 VSS nmos_lvt l=20n nfin=2 ; evaluate, two in series
Nf3_n g4 CK VSS VSS nmos_lvt l=20n nfin=2 ; evaluate, two in series
Nf4_p fbq g3 VDD VDD pmos_lvt l=20n nfin=2 ; output stage
Nf4_n fbq CK g5 VSS nmos_lvt l=20n nfin=2 ; output stage, two in series
Nf5_n g5 g3 VSS VSS nmos_lvt l=20n nfin=2 ; output stage, two in series

Nfb1_p fb_n fbq VDD VDD pmos_lvt l=20n nfin=1 ; buffer
Nfb1_n fb_n fbq VSS VSS nmos_lvt l=20n nfin=1 ; buffer
Nkf_p fbq fb_n VDD VDD pmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nkf_n fbq fb_n VSS VSS nmos_lvt l=60n nfin=1 ; keeper, weak against the output stage
Nfb2_p FB fb_n VDD VDD pmos_lvt l=20n nfin=2 ; PFD input and wire
Nfb2_n FB fb_n VSS VSS nmos_lvt l=20n nfin=2 ; PFD input and wire

* WIRE LOADS
Cw_a1 a1 VSS {cwire*cap_scale}
Cw_f1 f1 VSS {cwire*cap_scale}
Cw_a2 a2 VSS {cwire*cap_scale}
Cw_f2 f2 VSS {cwire*cap_scale}
Cw_mc mc VSS {cwire*cap_scale}
Cw_x1 x1 VSS {cwire*cap_scale}
Cw_a3 a3 VSS {cwire*cap_scale}
Cw_y1 y1 VSS {cwire*cap_scale}
Cw_a4 a4 VSS {cwire*cap_scale}
Cw_a5 a5 VSS {cwire*cap_scale}
Cw_b1 b1 VSS {cwire*cap_scale}
Cw_x2 x2 VSS {cwire*cap_scale}
Cw_y2 y2 VSS {cwire*cap_scale}
Cw_b2 b2 VSS {cwire*cap_scale}
Cw_f2_n f2_n VSS {cwire*cap_scale}
Cw_b3 b3 VSS {cwire*cap_scale}
Cw_po_n po_n VSS {cwire*cap_scale}
Cw_po po VSS {cwire*cap_scale}
Cw_c01 c01 VSS {cwire*cap_scale}
Cw_d0 d0 VSS {cwire*cap_scale}
Cw_xc0 xc0 VSS {cwire*cap_scale}
Cw_yc0 yc0 VSS {cwire*cap_scale}
Cw_c02 c02 VSS {cwire*cap_scale}
Cw_s0 s0 VSS {cwire*cap_scale}
Cw_c03 c03 VSS {cwire*cap_scale}
Cw_c11 c11 VSS {cwire*cap_scale}
Cw_d1 d1 VSS {cwire*cap_scale}
Cw_xc1 xc1 VSS {cwire*cap_scale}
Cw_yc1 yc1 VSS {cwire*cap_scale}
Cw_c12 c12 VSS {cwire*cap_scale}
Cw_s1 s1 VSS {cwire*cap_scale}
Cw_c13 c13 VSS {cwire*cap_scale}
Cw_c21 c21 VSS {cwire*cap_scale}
Cw_d2 d2 VSS {cwire*cap_scale}
Cw_xc2 xc2 VSS {cwire*cap_scale}
Cw_yc2 yc2 VSS {cwire*cap_scale}
Cw_c22 c22 VSS {cwire*cap_scale}
Cw_s2 s2 VSS {cwire*cap_scale}
Cw_c23 c23 VSS {cwire*cap_scale}
Cw_s0_n s0_n VSS {cwire*cap_scale}
Cw_s1_n s1_n VSS {cwire*cap_scale}
Cw_s2_n s2_n VSS {cwire*cap_scale}
Cw_e01 e01 VSS {cwire*cap_scale}
Cw_e02 e02 VSS {cwire*cap_scale}
Cw_e03 e03 VSS {cwire*cap_scale}
Cw_e11 e11 VSS {cwire*cap_scale}
Cw_e12 e12 VSS {cwire*cap_scale}
Cw_e13 e13 VSS {cwire*cap_scale}
Cw_e14 e14 VSS {cwire*cap_scale}
Cw_e15 e15 VSS {cwire*cap_scale}
Cw_e21 e21 VSS {cwire*cap_scale}
Cw_e22 e22 VSS {cwire*cap_scale}
Cw_e23 e23 VSS {cwire*cap_scale}
Cw_e24 e24 VSS {cwire*cap_scale}
Cw_e25 e25 VSS {cwire*cap_scale}
Cw_e26 e26 VSS {cwire*cap_scale}
Cw_mc_n mc_n VSS {cwire*cap_scale}
Cw_m1 m1 VSS {cwire*cap_scale}
Cw_m2 m2 VSS {cwire*cap_scale}
Cw_m3 m3 VSS {cwire*cap_scale}
Cw_tc_n tc_n VSS {cwire*cap_scale}
Cw_t1 t1 VSS {cwire*cap_scale}
Cw_t2 t2 VSS {cwire*cap_scale}
Cw_g1 g1 VSS {cwire*cap_scale}
Cw_g2 g2 VSS {cwire*cap_scale}
Cw_g3 g3 VSS {cwire*cap_scale}
Cw_g4 g4 VSS {cwire*cap_scale}
Cw_fbq fbq VSS {cwire*cap_scale}
Cw_g5 g5 VSS {cwire*cap_scale}
Cw_fb_n fb_n VSS {cwire*cap_scale}
.ends divider
