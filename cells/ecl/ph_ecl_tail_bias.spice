* ph_ecl_tail_bias
.subckt ph_ecl_tail_bias VBR VCAS VCC VEE
* supply resistor
XRS VCC VBR VEE rppd w=1u l=3.24u b=0
* bandgap shunt regulator
XQD VBR VBR SHUNT VEE npn13G2 Nx=2
XQ3 SHUNT SENSE VEE VEE npn13G2 Nx=2
XRA VBR CORE VEE rppd w=1u l=4.78u b=0
XRB CORE VEE VEE rppd w=1u l=16.19u b=0
XR1 CORE BASE VEE rppd w=1u l=7.31u b=0
XQ1 BASE BASE VEE VEE npn13G2 Nx=1
XR2 CORE SENSE VEE rppd w=1u l=4.1u b=0
XQ2 SENSE BASE DELTA VEE npn13G2 Nx=8
XR3 DELTA VEE VEE rppd w=1u l=2.75u b=0
* cascode reference
XRC VCC VCAS VEE rppd w=1u l=0.81u b=0
XQK1 VCAS VCAS STACK VEE npn13G2 Nx=1
XQK2 STACK STACK SINK VEE npn13G2 Nx=1
XQS SINK VBR EMIT VEE npn13G2 Nx=1
XRE EMIT VEE VEE rppd w=1u l=4.37u b=0
.ends
