* SQ with a capacitor of no value, SQ_N only on a device
.subckt ph_divider_static A Y Y_N VCC VEE
XOUT VCC sq_n Y VEE npn13g2 nx=1
Cw0 clk clk_n 1e-15
Cw1 mq mq_n 1e-15
Cw2 sq VEE 0
.ends ph_divider_static
