v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clkp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clkn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clkp} -55 -46 0 0 0.2 0.2 {}
T {clkn} -55 -26 0 0 0.2 0.2 {}
T {rst} -55 14 0 0 0.2 0.2 {}
T {outp} 55 -26 0 1 0.2 0.2 {}
T {outn} 55 14 0 1 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 60 -76 0 1 0.2 0.2 {}
