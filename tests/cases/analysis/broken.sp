deck with an unknown subcircuit, which ngspice must refuse
v1 a 0 dc 1
x1 a 0 nosuch
.control
op
print v(a)
.endc
.end
