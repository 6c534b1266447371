* the static divider without MQ, the HLO divider without SQ_N
.subckt ph_divider_static A Y Y_N VCC VEE
Cw0 clk clk_n 1e-15
Cw1 mq_n VEE 1e-15
Cw2 sq VEE 1e-15
Cw3 sq_n VEE 1e-15
.ends ph_divider_static

.subckt ph_divider_hlo A Y Y_N VCC VEE
Cw0 clk clk_n 1e-15
Cw1 mq mq_n 1e-15
Cw2 sq VEE 1e-15
.ends ph_divider_hlo
