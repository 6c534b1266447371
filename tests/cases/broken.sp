* a deck that names a subcircuit nobody defines
x1 a 0 nosuch_cell
v1 a 0 1
.control
op
.endc
.end
