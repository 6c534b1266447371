* ph_divider_static
.subckt ph_divider_static A VREF Y Y_N VBR VCAS VCC VEE
XBUF A VREF CLK CLK_N VBR VCAS VCC VEE ph_ecl_clock_buffer
* master reads the slave's outputs crossed while CLK is high
XMASTER SQ_N SQ CLK CLK_N MQ MQ_N VBR VCC VEE ph_ecl_latch_static
XSLAVE MQ MQ_N CLK_N CLK SQ SQ_N VBR VCC VEE ph_ecl_latch_static
XOUT SQ SQ_N Y Y_N VCC VEE ph_ecl_output_buffer
.ends
