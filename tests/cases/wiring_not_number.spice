* a capacitor value that is not a number
.subckt ph_divider_static A Y Y_N VCC VEE
Cw0 clk clk_n 1e-15
Cw1 mq mq_n 1e-15x
Cw2 sq sq_n 1e-15
.ends ph_divider_static
