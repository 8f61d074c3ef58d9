v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 50 -80 50 {}
L 4 -100 30 -80 30 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -22.5 102.5 -17.5 {name=tp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=tn dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vtune dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=band0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=band1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=band2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=ptail dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vbp dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {tp} 75 -26 0 1 0.2 0.2 {}
T {tn} 75 14 0 1 0.2 0.2 {}
T {vtune} -75 -56 0 0 0.2 0.2 {}
T {band0} -75 -36 0 0 0.2 0.2 {}
T {band1} -75 -16 0 0 0.2 0.2 {}
T {band2} -75 4 0 0 0.2 0.2 {}
T {vbp} -75 24 0 0 0.2 0.2 {}
T {ptail} -75 44 0 0 0.2 0.2 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 80 -96 0 1 0.2 0.2 {}
