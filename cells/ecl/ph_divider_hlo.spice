* ph_divider_hlo
.subckt ph_divider_hlo A VREF Y Y_N SEL[3] SEL[2] SEL[1] SEL[0] VBR VCAS VCC VEE
XBUF A VREF CLK CLK_N VBR VCAS VCC VEE ph_ecl_clock_buffer
* master reads the slave's outputs crossed while CLK is high
XMASTER SQ_N SQ CLK CLK_N MQ MQ_N VBR ILM VCC VEE ph_ecl_latch_hlo
XSLAVE MQ MQ_N CLK_N CLK SQ SQ_N VBR ILS VCC VEE ph_ecl_latch_hlo
* one sink a latch, both on the same SEL lines
XSINKM ILM SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE ph_ecl_latch_sink
XSINKS ILS SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE ph_ecl_latch_sink
XOUT SQ SQ_N Y Y_N VCC VEE ph_ecl_output_buffer
.ends
