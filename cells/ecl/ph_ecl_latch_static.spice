* ph_ecl_latch_static
.subckt ph_ecl_latch_static D D_N CLK CLK_N Q Q_N VBR VCC VEE
* loads
XRL1 VCC Q_N VEE rppd w=3u l=0.89u b=0
XRL2 VCC Q VEE rppd w=3u l=0.89u b=0
* read pair
XQR1 Q_N D READ VEE npn13G2 Nx=1
XQR2 Q D_N READ VEE npn13G2 Nx=1
* latch pair
XQL1 Q_N Q HOLD VEE npn13G2 Nx=1
XQL2 Q Q_N HOLD VEE npn13G2 Nx=1
* clock pair
XQC1 READ CLK TAIL VEE npn13G2 Nx=2
XQC2 HOLD CLK_N TAIL VEE npn13G2 Nx=2
* tail
XQT TAIL VBR EMIT VEE npn13G2 Nx=2
XRE EMIT VEE VEE rppd w=2u l=1.27u b=0
.ends
