* ph_ecl_latch_sink
.subckt ph_ecl_latch_sink IL SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE
* SEL[0], 1 unit
XQ0 IL VBR E0 VEE npn13G2 Nx=1
XR0 E0 S0 VEE rppd w=0.5u l=4.62u b=0
XM0 S0 SEL[0] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
* SEL[1], 2 units
XQ1 IL VBR E1 VEE npn13G2 Nx=1
XR1 E1 S1 VEE rppd w=0.5u l=4.62u b=0
XM1 S1 SEL[1] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ2 IL VBR E2 VEE npn13G2 Nx=1
XR2 E2 S2 VEE rppd w=0.5u l=4.62u b=0
XM2 S2 SEL[1] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
* SEL[2], 3 units
XQ3 IL VBR E3 VEE npn13G2 Nx=1
XR3 E3 S3 VEE rppd w=0.5u l=4.62u b=0
XM3 S3 SEL[2] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ4 IL VBR E4 VEE npn13G2 Nx=1
XR4 E4 S4 VEE rppd w=0.5u l=4.62u b=0
XM4 S4 SEL[2] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ5 IL VBR E5 VEE npn13G2 Nx=1
XR5 E5 S5 VEE rppd w=0.5u l=4.62u b=0
XM5 S5 SEL[2] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
* SEL[3], 6 units
XQ6 IL VBR E6 VEE npn13G2 Nx=1
XR6 E6 S6 VEE rppd w=0.5u l=4.62u b=0
XM6 S6 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ7 IL VBR E7 VEE npn13G2 Nx=1
XR7 E7 S7 VEE rppd w=0.5u l=4.62u b=0
XM7 S7 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ8 IL VBR E8 VEE npn13G2 Nx=1
XR8 E8 S8 VEE rppd w=0.5u l=4.62u b=0
XM8 S8 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ9 IL VBR E9 VEE npn13G2 Nx=1
XR9 E9 S9 VEE rppd w=0.5u l=4.62u b=0
XM9 S9 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ10 IL VBR E10 VEE npn13G2 Nx=1
XR10 E10 S10 VEE rppd w=0.5u l=4.62u b=0
XM10 S10 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
XQ11 IL VBR E11 VEE npn13G2 Nx=1
XR11 E11 S11 VEE rppd w=0.5u l=4.62u b=0
XM11 S11 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u ng=2
.ends
