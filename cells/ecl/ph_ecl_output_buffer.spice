* ph_ecl_output_buffer
.subckt ph_ecl_output_buffer A A_N Y Y_N VCC VEE
XQF1 VCC A Y VEE npn13G2 Nx=1
XQF2 VCC A_N Y_N VEE npn13G2 Nx=1
XRF1 Y VEE VEE rppd w=1u l=4.08u b=0
XRF2 Y_N VEE VEE rppd w=1u l=4.08u b=0
.ends
