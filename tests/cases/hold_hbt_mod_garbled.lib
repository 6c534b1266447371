* npn13G2 with a garbled emitter resistance

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1

Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp

.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ re = '7.13E+0O*(4/Nx)**1*vbic_re'
+ xre = -0.42
+ xrb = 0.90
.ends npn13G2

.subckt npn13G2_5t c b e bn t
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ xre = -0.42
.ends npn13G2_5t
