v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static CMOS divide-by-two, master-slave, clocked by both input phases} -700 -620 0 0 0.4 0.4 {}
T {Each latch is a clocked inverter, an inverter and a clocked keeper. The master is open while clkp is low,
the slave while clkp is high, and the master reads the slave's clocked node sx, so the state toggles on
every rising edge of clkp. rst only gates the two output NORs: both outputs stay low while it is high, and
the latches keep running, so at release each output takes the latch state at no particular clock phase
and its first period may be short. Sizes from the divider bench (CI run of dfa6224): no error at 3.2 GHz at slow, duty cycle
within 47.9 to 52.7 % at 2.4 GHz at every corner, under 6 fF on each clock pin.} -700 -560 0 0 0.25 0.25 {}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=clkp}
C {ipin.sym} -1000 -260 0 0 {name=p2 lab=clkn}
C {ipin.sym} -1000 -220 0 0 {name=p3 lab=rst}
C {opin.sym} -800 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -800 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -1000 -100 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1000 -60 0 1 {name=p7 lab=vss}

T {clock inverters} -700 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=M1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 0 0 0 {name=l1 lab=clkp}
C {lab_pin.sym} -580 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -580 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} -580 0 0 1 {name=l4 lab=vdd}
T {the only load on clkp: 2.7 um of gate
is about 5.5 fF with its Miller charge} -540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=M2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 200 0 0 {name=l5 lab=clkp}
C {lab_pin.sym} -580 170 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} -580 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -580 200 0 1 {name=l8 lab=vss}
T {half of M1: ckb follows clkn} -540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=M3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 400 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} -580 370 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -580 430 0 1 {name=l11 lab=ck}
C {lab_pin.sym} -580 400 0 1 {name=l12 lab=vdd}
T {as M1, so both pins
load the buffers alike} -540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=M4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 600 0 0 {name=l13 lab=clkn}
C {lab_pin.sym} -580 570 0 1 {name=l14 lab=ck}
C {lab_pin.sym} -580 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -580 600 0 1 {name=l16 lab=vss}
T {ck follows clkp} -540 640 0 0 0.2 0.2 {}

T {master, open while clkp is low} -300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l17 lab=sx}
C {lab_pin.sym} -180 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -180 30 0 1 {name=l19 lab=mp1}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=vdd}
T {2x M8 for a stack
of two PMOS} -140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=M6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 200 0 0 {name=l21 lab=ck}
C {lab_pin.sym} -180 170 0 1 {name=l22 lab=mp1}
C {lab_pin.sym} -180 230 0 1 {name=l23 lab=mx}
C {lab_pin.sym} -180 200 0 1 {name=l24 lab=vdd}
T {clock device beside
the output node} -140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 400 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} -180 370 0 1 {name=l26 lab=mx}
C {lab_pin.sym} -180 430 0 1 {name=l27 lab=mn1}
C {lab_pin.sym} -180 400 0 1 {name=l28 lab=vss}
T {mx sees only M9, M10
and the keeper: fast} -140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 600 0 0 {name=l29 lab=sx}
C {lab_pin.sym} -180 570 0 1 {name=l30 lab=mn1}
C {lab_pin.sym} -180 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -180 600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l33 lab=mx}
C {lab_pin.sym} 20 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=m}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vdd}
T {m drives the slave's 4 um stage:
with 1 um NMOS it settles before
the master closes at slow} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l37 lab=mx}
C {lab_pin.sym} 20 170 0 1 {name=l38 lab=m}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=m}
C {lab_pin.sym} 20 370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=mp2}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vdd}
T {keeper M11 to M14, clocked:
it holds mx while the master is
closed and is off while it is open,
so small devices suffice} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=mp2}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=mx}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M13 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 20 770 0 1 {name=l50 lab=mx}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=mn2}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l53 lab=m}
C {lab_pin.sym} 20 970 0 1 {name=l54 lab=mn2}
C {lab_pin.sym} 20 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vss}

T {slave, open while clkp is high} 300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l57 lab=m}
C {lab_pin.sym} 420 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l59 lab=sp1}
C {lab_pin.sym} 420 0 0 1 {name=l60 lab=vdd}
T {3x M18: sx rises about as fast
as it falls, which sets the
duty cycle of both outputs} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l61 lab=ckb}
C {lab_pin.sym} 420 170 0 1 {name=l62 lab=sp1}
C {lab_pin.sym} 420 230 0 1 {name=l63 lab=sx}
C {lab_pin.sym} 420 200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 420 370 0 1 {name=l66 lab=sx}
C {lab_pin.sym} 420 430 0 1 {name=l67 lab=sn1}
C {lab_pin.sym} 420 400 0 1 {name=l68 lab=vss}
T {sx drives M19, M20 and the
master's input: 1 um stack
settles it in half a period at slow} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=m}
C {lab_pin.sym} 420 570 0 1 {name=l70 lab=sn1}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M19 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l73 lab=sx}
C {lab_pin.sym} 720 -30 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l75 lab=s}
C {lab_pin.sym} 720 0 0 1 {name=l76 lab=vdd}
T {s drives the outn NOR, M25, M26
and the keeper, off the loop} 760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l77 lab=sx}
C {lab_pin.sym} 720 170 0 1 {name=l78 lab=s}
C {lab_pin.sym} 720 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l81 lab=s}
C {lab_pin.sym} 720 370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 720 430 0 1 {name=l83 lab=sp2}
C {lab_pin.sym} 720 400 0 1 {name=l84 lab=vdd}
T {keeper M21 to M24,
as the master's} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 600 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 720 570 0 1 {name=l86 lab=sp2}
C {lab_pin.sym} 720 630 0 1 {name=l87 lab=sx}
C {lab_pin.sym} 720 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M23 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l89 lab=ckb}
C {lab_pin.sym} 720 770 0 1 {name=l90 lab=sx}
C {lab_pin.sym} 720 830 0 1 {name=l91 lab=sn2}
C {lab_pin.sym} 720 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=M24 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1000 0 0 {name=l93 lab=s}
C {lab_pin.sym} 720 970 0 1 {name=l94 lab=sn2}
C {lab_pin.sym} 720 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l96 lab=vss}

T {outputs, low while rst is high} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M25 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l97 lab=s}
C {lab_pin.sym} 1120 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l99 lab=sb}
C {lab_pin.sym} 1120 0 0 1 {name=l100 lab=vdd}
T {sb, the inverse of s,
as M19 and M20, for outp} 1160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l101 lab=s}
C {lab_pin.sym} 1120 170 0 1 {name=l102 lab=sb}
C {lab_pin.sym} 1120 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 1420 -30 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l107 lab=op1}
C {lab_pin.sym} 1420 0 0 1 {name=l108 lab=vdd}
T {outp = NOR(sb, rst). 2 um PMOS against
0.6 um NMOS centres both outputs' duty
cycle at 50 % into 10 fF and the next
divider; 2.2 um left div2n at 53.2 %
in the whole IP's mismatch samples} 1460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l109 lab=rst}
C {lab_pin.sym} 1420 170 0 1 {name=l110 lab=op1}
C {lab_pin.sym} 1420 230 0 1 {name=l111 lab=outp}
C {lab_pin.sym} 1420 200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 1420 370 0 1 {name=l114 lab=outp}
C {lab_pin.sym} 1420 430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l117 lab=rst}
C {lab_pin.sym} 1420 570 0 1 {name=l118 lab=outp}
C {lab_pin.sym} 1420 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l120 lab=vss}
T {holds outp low in reset} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l121 lab=s}
C {lab_pin.sym} 1720 -30 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l123 lab=on1}
C {lab_pin.sym} 1720 0 0 1 {name=l124 lab=vdd}
T {outn = NOR(s, rst), as outp} 1760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l125 lab=rst}
C {lab_pin.sym} 1720 170 0 1 {name=l126 lab=on1}
C {lab_pin.sym} 1720 230 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 1720 200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l129 lab=s}
C {lab_pin.sym} 1720 370 0 1 {name=l130 lab=outn}
C {lab_pin.sym} 1720 430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 1720 570 0 1 {name=l134 lab=outn}
C {lab_pin.sym} 1720 630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l136 lab=vss}
T {holds outn low in reset} 1760 640 0 0 0.2 0.2 {}
