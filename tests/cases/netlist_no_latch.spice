* an extracted netlist that holds only the tail bias, not the latch
.subckt ph_ecl_tail_bias VBR VCAS VCC VEE
X0 VCC VBR VEE rppd l=1u w=1u b=0
.ends
