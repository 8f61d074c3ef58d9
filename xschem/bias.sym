v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=band0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band2 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ptail dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbp dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ibias} -75 -46 0 0 0.2 0.2 {}
T {en} -75 -26 0 0 0.2 0.2 {}
T {band0} -75 -6 0 0 0.2 0.2 {}
T {band1} -75 14 0 0 0.2 0.2 {}
T {band2} -75 34 0 0 0.2 0.2 {}
T {ptail} 75 -26 0 1 0.2 0.2 {}
T {vbp} 75 14 0 1 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 80 -76 0 1 0.2 0.2 {}
