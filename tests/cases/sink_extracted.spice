* ph_ecl_latch_sink, a cut-down extracted netlist
.subckt ph_ecl_latch_sink IL SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE
X0 e__emitter0xt6 s3__a_4284_1634t8 VEE__label4xt32 rppd l=3.88u w=0.5u b=0 postsim=1
X1 s2 SEL[2]__label2xt0 VEE__label4xt46 VEE__label4xt45 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 VEE__label4xt3 SEL[1]__label1xt0 s1__a_2624_1634t0 VEE__label4xt2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 VEE__label4xt10 SEL[3]__label3xt0 s3__a_4284_1634t0 VEE__label4xt13 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 s3__a_4284_1634t5 SEL[3]__label3xt0 VEE__label4xt18 VEE__label4xt17 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 e__emitter0xt1 s2__a_3352_1634t0 VEE__label4xt27 rppd l=4.11u w=0.5u b=0 postsim=1
X6 e__emitter0xt5 s3__a_4284_1634t7 VEE__label4xt31 rppd l=3.88u w=0.5u b=0 postsim=1
X7 VEE__label4xt49 SEL[2]__label2xt0 s2 VEE__label4xt48 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 s3__a_4284_1634t1 SEL[3]__label3xt0 VEE__label4xt10 VEE__label4xt9 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X9 VEE__label4xt16 SEL[3]__label3xt0 s3__a_4284_1634t2 VEE__label4xt15 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 s1__a_2624_1634t1 SEL[1]__label1xt0 VEE__label4xt3 VEE__label4xt4 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X11 VEE__label4xt43 SEL[2]__label2xt0 s2__a_3352_1634t3 VEE__label4xt42 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 s3__a_4284_1634t4 SEL[3]__label3xt0 VEE__label4xt20 VEE__label4xt19 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X13 VEE__label4xt25 SEL[3]__label3xt0 s3__a_4284_1634t5 VEE__label4xt24 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X14 e__emitter0xt2 s1__a_2624_1634t2 VEE__label4xt28 rppd l=3.46u w=0.5u b=0 postsim=1
X15 e__emitter0xt9 s2__a_3352_1634t2 VEE__label4xt39 rppd l=4.11u w=0.5u b=0 postsim=1
X16 e__emitter0xt0 s3__a_4284_1634t6 VEE__label4xt26 rppd l=3.88u w=0.5u b=0 postsim=1
X17 e__emitter0xt8 s3 VEE__label4xt38 rppd l=3.88u w=0.5u b=0 postsim=1
X18 VEE__label4xt8 SEL[3]__label3xt0 s3__a_4284_1634t1 VEE__label4xt14 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X19 s3__a_4284_1634t3 SEL[3]__label3xt0 VEE__label4xt16 VEE__label4xt21 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X20 VEE__label4xt6 SEL[1]__label1xt0 s1__a_2624_1634t1 VEE__label4xt5 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X21 s2__a_3352_1634t4 SEL[2]__label2xt0 VEE__label4xt43 VEE__label4xt44 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X22 s0__a_2100_1634t0 SEL[0]__label0xt0 VEE__label4xt34 VEE__label4xt33 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X23 VEE__label4xt18 SEL[3]__label3xt0 s3__a_4284_1634t4 VEE__label4xt23 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X24 e__emitter0xt4 s2__a_3352_1634t1 VEE__label4xt30 rppd l=4.11u w=0.5u b=0 postsim=1
X25 e__emitter0xt11 s3__a_4284_1634t11 VEE__label4xt51 rppd l=3.88u w=0.5u b=0 postsim=1
X26 e__emitter0xt7 s0 VEE__label4xt37 rppd l=3.78u w=0.5u b=0 postsim=1
X27 s3__a_4284_1634t2 SEL[3]__label3xt0 VEE__label4xt8 VEE__label4xt7 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X28 VEE__label4xt20 SEL[3]__label3xt0 s3__a_4284_1634t3 VEE__label4xt22 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X29 s1__a_2624_1634t0 SEL[1]__label1xt0 VEE__label4xt1 VEE__label4xt0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X30 s2__a_3352_1634t3 SEL[2]__label2xt0 VEE__label4xt41 VEE__label4xt40 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X31 VEE__label4xt46 SEL[2]__label2xt0 s2__a_3352_1634t4 VEE__label4xt47 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X32 s3__a_4284_1634t0 SEL[3]__label3xt0 VEE__label4xt12 VEE__label4xt11 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X33 VEE__label4xt36 SEL[0]__label0xt0 s0__a_2100_1634t0 VEE__label4xt35 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X34 e__emitter0xt3 s1 VEE__label4xt29 rppd l=3.46u w=0.5u b=0 postsim=1
X35 e__emitter0xt10 s3__a_4284_1634t10 VEE__label4xt50 rppd l=3.88u w=0.5u b=0 postsim=1
XQ0 IL VBR e VEE npn13g2 nx=2
Rw0 SEL[3] SEL[3]__label3xt0 28.6491
Rw1 SEL[2] SEL[2]__label2xt0 27.9172
Rw2 SEL[1] SEL[1]__label1xt0 27.4098
Cw0 IL VBR 3.368e-17
Cw1 IL VEE 2.657e-16
Cw2 IL e__emitter0xn10 1.4641e-16
.ends ph_ecl_latch_sink
