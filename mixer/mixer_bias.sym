v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=in}
T {VDD} -55 -66 0 0 0.2 0.2 {}
L 7 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=BIAS dir=out}
T {BIAS} 55 -66 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.2 0.2 {}
T {@symname} -45 -125 0 0 0.3 0.3 {}
T {@name} -45 105 0 0 0.2 0.2 {}
