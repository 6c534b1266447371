* ph_ecl_latch_sink
.subckt ph_ecl_latch_sink IL SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE
XQ0 IL VBR E VEE npn13G2 Nx=2
* SEL[0], 1 unit
XR0 E S0 VEE rppd w=0.5u l=3.97u b=0
XM0 S0 SEL[0] VEE VEE sg13_lv_nmos w=8u l=0.13u ng=1
* SEL[1], 2 units
XR1 E S1 VEE rppd w=1u l=3.54u b=0
XM1 S1 SEL[1] VEE VEE sg13_lv_nmos w=16u l=0.13u ng=1
* SEL[2], 3 units
XR2 E S2 VEE rppd w=1.5u l=4.31u b=0
XM2 S2 SEL[2] VEE VEE sg13_lv_nmos w=24u l=0.13u ng=2
* SEL[3], 6 units
XR3 E S3 VEE rppd w=3u l=4.04u b=0
XM3 S3 SEL[3] VEE VEE sg13_lv_nmos w=48u l=0.13u ng=3
.ends
