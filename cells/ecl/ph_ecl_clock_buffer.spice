* ph_ecl_clock_buffer
.subckt ph_ecl_clock_buffer A VREF CLK CLK_N VBR VCAS VCC VEE
* first stage, 3 mA into 133 ohm
XQ1 C1 A E1 VEE npn13G2 Nx=4
XQ2 C2 VREF E1 VEE npn13G2 Nx=4
XQ3 P1_N VCAS C1 VEE npn13G2 Nx=2
XQ4 P1 VCAS C2 VEE npn13G2 Nx=2
XRL1 VCC P1_N VEE rppd w=3u l=1.27u b=0
XRL2 VCC P1 VEE rppd w=3u l=1.27u b=0
XQT1 E1 VBR T1 VEE npn13G2 Nx=2
XRE1 T1 VEE VEE rppd w=2u l=1.27u b=0
* first followers, level 1 to level 2
XQF1 VCC P1 F1 VEE npn13G2 Nx=1
XQF2 VCC P1_N F1_N VEE npn13G2 Nx=1
XRF1 F1 VEE VEE rppd w=1u l=4.08u b=0
XRF2 F1_N VEE VEE rppd w=1u l=4.08u b=0
* second stage, 3 mA into 100 ohm
XQ5 C3 F1 E2 VEE npn13G2 Nx=6
XQ6 C4 F1_N E2 VEE npn13G2 Nx=6
XQ7 P2_N VCAS C3 VEE npn13G2 Nx=2
XQ8 P2 VCAS C4 VEE npn13G2 Nx=2
XRL3 VCC P2_N VEE rppd w=3u l=0.89u b=0
XRL4 VCC P2 VEE rppd w=3u l=0.89u b=0
XQT2 E2 VBR T2 VEE npn13G2 Nx=2
XRE2 T2 VEE VEE rppd w=2u l=1.27u b=0
* output followers
XQF3 VCC P2 CLK VEE npn13G2 Nx=1
XQF4 VCC P2_N CLK_N VEE npn13G2 Nx=1
XRF3 CLK VEE VEE rppd w=1u l=4.08u b=0
XRF4 CLK_N VEE VEE rppd w=1u l=4.08u b=0
.ends
