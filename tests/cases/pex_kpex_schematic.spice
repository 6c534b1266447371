* tiny_latch
.subckt tiny_latch D Q VCC VEE
XRL Q VCC VEE rppd w=3u l=0.89u b=0
XQ Q D EMIT VEE npn13G2 Nx=2
XRE EMIT VEE VEE rppd w=2u l=1.27u b=0
.ends
