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
B 5 -82.5 -62.5 -77.5 -57.5 {name=RFP dir=in}
T {RFP} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RFN dir=in}
T {RFN} -55 -46 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=LOP dir=in}
T {LOP} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=LON dir=in}
T {LON} -55 14 0 0 0.2 0.2 {}
L 7 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IFP dir=out}
T {IFP} 55 -66 0 1 0.2 0.2 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IFN dir=out}
T {IFN} 55 -46 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.2 0.2 {}
T {@symname} -45 -125 0 0 0.3 0.3 {}
T {@name} -45 105 0 0 0.2 0.2 {}
