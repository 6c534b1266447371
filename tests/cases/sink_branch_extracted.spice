* ph_ecl_latch_sink with one rppd a branch and fingers up to 16 um, from signoff extract, cut down to its devices and a few wires
.subckt ph_ecl_latch_sink IL SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE
X0 s2 e__emitter0xt3 VEE__label4xt13 rppd l=4.31u w=1.5u b=0 postsim=1
X1 s0 e__emitter0xt2 VEE__label4xt12 rppd l=3.97u w=0.5u b=0 postsim=1
X2 s1 SEL[1]__label1xt0 VEE__label4xt5 VEE__label4xt4 sg13_lv_nmos ad=5.44p pd=32.68u as=5.44p ps=32.68u w=16u l=0.13u pre_layout=0
X3 s2__a_718_2080t0 SEL[2]__label2xt0 VEE__label4xt1 VEE__label4xt0 sg13_lv_nmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.13u pre_layout=0
X4 VEE__label4xt2 SEL[2]__label2xt0 s2__a_718_2080t0 VEE__label4xt0 sg13_lv_nmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=0.13u pre_layout=0
X5 s3__a_1182_2080t1 SEL[3]__label3xt0 VEE__label4xt7 VEE__label4xt4 sg13_lv_nmos ad=3.04p pd=16.38u as=5.44p ps=32.68u w=16u l=0.13u pre_layout=0
X6 s3__a_1182_2080t0 e__emitter0xt1 VEE__label4xt6 rppd l=4.04u w=3u b=0 postsim=1
X7 s1__a_354_2080t0 e__emitter0xt0 VEE__label4xt3 rppd l=3.54u w=1u b=0 postsim=1
X8 VEE__label4xt8 SEL[3]__label3xt0 s3__a_1182_2080t1 VEE__label4xt4 sg13_lv_nmos ad=3.04p pd=16.38u as=3.04p ps=16.38u w=16u l=0.13u pre_layout=0
X9 s0__a_90_2080t0 SEL[0]__label0xt0 VEE__label4xt11 VEE__label4xt10 sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X10 s3 SEL[3]__label3xt0 VEE__label4xt8 VEE__label4xt4 sg13_lv_nmos ad=5.44p pd=32.68u as=3.04p ps=16.38u w=16u l=0.13u pre_layout=0
XQ0 IL VBR e VEE npn13g2 nx=2
Rw2 e__emitter0xn0 e__emitter0xt2 19.9004
Rw3 e__emitter0xn0 e__emitter0xt0 7.40862
Rw4 e__emitter0xn0 e__emitter0xt3 13.5499
Rw5 e__emitter0xn0 e__emitter0xn2 0.383102
Rw6 e e__emitter0xn2 6.79173
Rw7 e__emitter0xn2 e__emitter0xt1 2.70811
Cw0 IL VBR 3.368e-17
Cw1 IL VEE 2.6529e-16
Cw2 IL e__emitter0xn0 7.41025e-17
.ends ph_ecl_latch_sink
