v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC-coupled self-biased clock buffer} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=in}
C {opin.sym} 900 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -500 -260 0 0 {name=p3 lab=en}
C {iopin.sym} -500 -220 0 1 {name=p4 lab=vdd}
C {iopin.sym} -500 -180 0 1 {name=p5 lab=vss}
T {input coupling} -420 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l2 lab=g}
T {about 55 fF, so the gate keeps two thirds
of the tank swing and the tank sees under 20 fF} -280 50 0 0 0.2 0.2 {}
T {self-bias} 230 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 300 130 0 1 {name=l4 lab=g}
T {about 65 kohm, bias settles within
10 ns of en and the loop keeps 75 deg} 320 90 0 0 0.2 0.2 {}
T {stage 1, self-biased} -80 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {2x M1 for a trip point near
mid-supply} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=g}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {sets the class-A current, about 0.1 mA,
and the load on the tank} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l14 lab=s1}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {footer, 2x M1 so it drops
little and barely moves the trip} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=en}
C {lab_pin.sym} 320 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=vdd}
T {power-down pull-up, small to keep
x1 light} 360 -240 0 0 0.2 0.2 {}
T {output stage} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=out}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vdd}
T {4u against M6 sets the trip point below mid-supply,
because the tank node sits above its mean for more than half a cycle} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 620 170 0 1 {name=l26 lab=out}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
T {sized for 20 fF at 2.9 GHz, slow} 660 160 0 0 0.2 0.2 {}
