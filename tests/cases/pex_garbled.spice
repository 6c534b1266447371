* a capacitor without its value
.subckt garbled_test Q VEE
Cw0 Q VEE 1f
Cw1 Q__t1 VEE
.ends garbled_test
