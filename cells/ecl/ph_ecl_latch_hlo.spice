* ph_ecl_latch_hlo
.subckt ph_ecl_latch_hlo D D_N CLK CLK_N Q Q_N VBR IL VCC VEE
* loads
XRL1 VCC Q_N VEE rppd w=3u l=0.92u b=0
XRL2 VCC Q VEE rppd w=3u l=0.92u b=0
* read pair
XQR1 Q_N D READ VEE npn13G2 Nx=1
XQR2 Q D_N READ VEE npn13G2 Nx=1
* latch pair
XQL1 Q_N Q HOLD VEE npn13G2 Nx=1
XQL2 Q Q_N HOLD VEE npn13G2 Nx=1
* read clock pair, idle side into its dummy
XQC1 READ CLK TAIL VEE npn13G2 Nx=2
XQC2 SPILL CLK_N TAIL VEE npn13G2 Nx=2
XQD1 VCC MID SPILL VEE npn13G2 Nx=2
* latch clock pair on IL, idle side into its dummy
XQC3 HOLD CLK_N IL VEE npn13G2 Nx=1
XQC4 IDLE CLK IL VEE npn13G2 Nx=1
XQD2 VCC MID IDLE VEE npn13G2 Nx=1
* read tail
XQT TAIL VBR EMIT VEE npn13G2 Nx=2
XRE EMIT VEE VEE rppd w=2u l=1.27u b=0
* dummy bases at the level-1 common mode
XRM1 VCC MID VEE rppd w=1u l=4.3u b=0
XRM2 MID VEE VEE rhigh w=0.5u l=8u b=0
.ends
