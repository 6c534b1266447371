* CLK joined to CLK_N through a wiring resistor
.subckt ph_divider_static A Y Y_N VCC VEE
Rw0 clk__emitter1xt0 clk_n 2.0
Rw1 clk clk__emitter1xt0 9.0
Cw0 clk VEE 1e-15
Cw1 mq mq_n 1e-15
Cw2 sq sq_n 1e-15
.ends ph_divider_static
