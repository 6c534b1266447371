* ph_divider_hlo cut down to its core tails, written for the current bench's tests
.subckt ph_divider_hlo A VREF Y Y_N SEL[3] SEL[2] SEL[1] SEL[0] VBR VCAS VCC VEE
XMASTER_XQT xmaster_tail VBR xmaster_emit VEE npn13g2 nx=2
XSLAVE_XQT xslave_tail VBR xslave_emit VEE npn13g2 nx=2
XSINKM_XQ0 ilm VBR xsinkm_e VEE npn13g2 nx=2
XSINKS_XQ0 ils VBR xsinks_e VEE npn13g2 nx=2
XLONE_XQ0 ill VBR xlone_e VEE npn13g2 nx=2
X1 xmaster_emit__a_1xt0 VEE VEE rppd l=1.27u w=2u b=0
X2 xslave_emit VEE__label10xt1 VEE rppd l=1.27u w=2u b=0
X3 xsinkm_e__emitter1xt0 xsinkm_s3__a_2xt0 VEE__label10xt2 rppd l=4.16u w=0.5u b=0
X4 xsinkm_e__emitter1xt1 xsinkm_s3__a_2xt1 VEE__label10xt3 rppd l=4.16u w=0.5u b=0
X5 xsinkm_s0 xsinkm_e VEE rppd l=4.05u w=0.5u b=0
X6 xsinks_e xsinks_s3 VEE rppd l=4.16u w=0.5u b=0
X7 xsinks_e__emitter2xt0 xsinks_s0 VEE rppd l=4.05u w=0.5u b=0
X8 xsinkm_s3 SEL[3] VEE VEE sg13_lv_nmos w=4u l=0.13u
.ends
