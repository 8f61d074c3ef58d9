v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delayed reset for the dividers} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=en}
C {opin.sym} 1200 -300 0 0 {name=p2 lab=rst}
C {iopin.sym} -500 -260 0 1 {name=p3 lab=vdd}
C {iopin.sym} -500 -220 0 1 {name=p4 lab=vss}

T {en buffer} -420 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} -280 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 200 0 0 {name=l5 lab=en}
C {lab_pin.sym} -280 170 0 1 {name=l6 lab=en_n}
C {lab_pin.sym} -280 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 200 0 1 {name=l8 lab=vss}
T {small, so the en pin sees a few fF} -240 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=en_n}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=en_buf}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=en_n}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=en_buf}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {drives RD only, about 258 kohm} 60 240 0 0 0.2 0.2 {}

T {delay} 230 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RD w=0.5e-6 l=17.2e-6 model=rppd body=vss spiceprefix=X b=27 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l17 lab=en_buf}
C {lab_pin.sym} 300 30 0 1 {name=l18 lab=ramp}
T {about 258 kohm at tt, 28 strips of 17.2 um
folded into about 19 x 19 um. Narrow for
the most resistance in the least area} 320 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CD model=cap_cmim w=16.6e-6 l=16.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l19 lab=ramp}
C {lab_pin.sym} 500 30 0 1 {name=l20 lab=vss}
T {about 0.42 pF, so RD and CD give 107 ns at tt.
ramp reaches the trip of M6 and M7 about 69 ns
after en (55 to 86 ns over the corners)} 520 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=en_n}
C {lab_pin.sym} 520 170 0 1 {name=l22 lab=ramp}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l24 lab=vss}
T {empties CD in under 1 ns when en falls. Through RD
alone rst would assert about 70 ns late, and a 20 ns
low pulse on en would not assert it at all} 560 240 0 0 0.2 0.2 {}

T {output} 730 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=ramp}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=ramp_n}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l29 lab=ramp}
C {lab_pin.sym} 820 170 0 1 {name=l30 lab=ramp_n}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vss}
T {0.5 um long for gain on the slow ramp and a small
crowbar current while it crosses. P twice N puts
the trip near mid-supply} 860 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=ramp_n}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l35 lab=rst_n}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l37 lab=ramp_n}
C {lab_pin.sym} 1020 170 0 1 {name=l38 lab=rst_n}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=vss}
T {sharpens the edge} 1060 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=rst}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=rst_n}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=rst}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vss}
T {20 fF of divider reset inputs and wire,
edges of 0.1 to 0.45 ns} 1260 240 0 0 0.2 0.2 {}
