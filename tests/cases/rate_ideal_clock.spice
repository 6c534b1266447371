* clock buffer's output stage and one latch's clock pair, after a Magic extraction
.subckt ph_divider_static A VREF Y Y_N VBR VCAS VCC VEE
X0 VEE__label6xt14 clk_n__emitter54xt0 VEE__label6xt13 rppd l=4.08u w=1u b=0 postsim=1
X3 VCC__label7xt11 xbuf_p2_n VEE__label6xt24 rppd l=0.89u w=3u b=0
X12 VCC__label7xt9 xbuf_p2 VEE__label6xt15 rppd l=0.89u w=3u b=0
X14 clk__emitter55xt0 VEE__label6xt10 VEE__label6xt9 rppd l=4.08u w=1u b=0
+ postsim=1
XBUF_XQF4 VCC xbuf_p2_n clk_n VEE npn13g2 nx=1
XBUF_XQF1 VCC xbuf_p1 xbuf_f1 VEE npn13g2 nx=1
XMASTER_XQC1 xmaster_read clk xmaster_tail VEE npn13g2 nx=2
XMASTER_XQC2 xmaster_hold clk_n xmaster_tail VEE npn13g2 nx=2
XOUT_XQF1 VCC sq Y VEE npn13g2 nx=1
XBUF_XQF3 VCC xbuf_p2 clk VEE npn13g2 nx=1
Rw119 clk clk__emitter55xt0 9.03738
Rw120 clk_n clk_n__emitter54xt0 9.03738
Cw1 clk VEE 1.2e-15
.ends ph_divider_static

.subckt ph_ecl_tail_bias VBR VCAS VCC VEE
XQF3 VCC xbuf_p2 clk VEE npn13g2 nx=1
.ends ph_ecl_tail_bias
