* two small dividers for the wiring bench
.subckt ph_divider_static A Y Y_N VCC VEE
X0 VCC__label1xt0 mq VEE rppd l=0.89u w=3u b=0
XQ1 mq_n mq xhold VEE npn13g2 nx=1
Rw0 clk clk__emitter1xt0 9.0
Rw1 clk_n clk_n__emitter2xt0 9.0
Cw0 clk__emitter1xt0 clk_n__emitter2xt0 1e-15
Cw1 clk VEE 2e-15
Cw2 clk_n VEE 3e-15
Cw3 mq VEE 4f
Cw4 mq mq_n 0.5e-15
Cw5 mq_n VEE 1.5e-15
Cw6 sq VEE 2e-15
Cw7 sq_n VEE 2e-15
Cw8 VCC__label1xt0 VEE 1e-14
Cw9 clk clk__emitter1xt0 7e-15
Rfloat0 net_1 0 1e15
.ends ph_divider_static

.subckt ph_divider_hlo A Y Y_N VCC VEE
Rw0 clk clk__emitter1xt0 9.0
Rw1 clk_n clk_n__emitter2xt0 9.0
Cw0 clk__emitter1xt0 clk_n__emitter2xt0 1e-15
Cw1 clk VEE 4e-15
Cw2 clk_n VEE 3e-15
Cw3 mq VEE 4e-15
Cw4 mq mq_n 0.5e-15
Cw5 mq_n VEE 1.5e-15
Cw6 sq VEE 5e-15
Cw7 sq_n VEE 2e-15
.ends ph_divider_hlo
