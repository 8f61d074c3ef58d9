v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oravo core: complementary cross-coupled pair, varactor array and 3-bit MIM bank} -600 -700 0 0 0.5 0.5 {}
C {iopin.sym} -580 -600 0 0 {name=p1 lab=tp}
C {iopin.sym} -580 -570 0 0 {name=p2 lab=tn}
C {ipin.sym} -560 -540 0 0 {name=p3 lab=vtune}
C {ipin.sym} -560 -510 0 0 {name=p4 lab=band0}
C {ipin.sym} -560 -480 0 0 {name=p5 lab=band1}
C {ipin.sym} -560 -450 0 0 {name=p6 lab=band2}
C {iopin.sym} -580 -420 0 0 {name=p7 lab=ptail}
C {ipin.sym} -560 -390 0 0 {name=p8 lab=vbp}
C {iopin.sym} -580 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -580 -330 0 0 {name=p10 lab=vss}

T {NMOS pair} -600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -150 0 0 {name=MN1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -180 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -520 -150 0 0 {name=l2 lab=tn}
C {lab_pin.sym} -480 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -480 -150 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MN2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l5 lab=tn}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=tp}
C {lab_pin.sym} -280 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=vss}
T {wide for moderate inversion,
so the common mode sits near 0.5 V} -600 -90 0 0 0.25 0.25 {}

T {PMOS pair, AC coupled} -100 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=ptail}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=gp1}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=tp}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l13 lab=ptail}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=gp2}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=tn}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=ptail}
T {n-well on ptail keeps the body
off the supply} -100 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 350 -150 0 0 {name=CC1 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 350 -180 0 1 {name=l17 lab=tn}
C {lab_pin.sym} 350 -120 0 1 {name=l18 lab=gp1}
C {sg13g2_pr/cap_cmim.sym} 450 -150 0 0 {name=CC2 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -180 0 1 {name=l19 lab=tp}
C {lab_pin.sym} 450 -120 0 1 {name=l20 lab=gp2}
T {about 5x the PMOS gate} 340 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 550 -150 0 0 {name=RG1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -180 0 1 {name=l21 lab=gp1}
C {lab_pin.sym} 550 -120 0 1 {name=l22 lab=vbp}
C {sg13g2_pr/rppd.sym} 650 -150 0 0 {name=RG2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -180 0 1 {name=l23 lab=gp2}
C {lab_pin.sym} 650 -120 0 1 {name=l24 lab=vbp}
T {about 10 kohm, tau 4 ns with the
coupling capacitor, little tank loss} 540 -90 0 0 0.25 0.25 {}

T {Varactor array} -600 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_svaricap.sym} -450 100 0 0 {name=V[9:0] model=sg13_hv_svaricap w=3.74u l=0.8u Nx=10 spiceprefix=X}
C {lab_pin.sym} -490 100 0 0 {name=l25 lab=tn}
C {lab_pin.sym} -410 100 0 1 {name=l26 lab=tp}
C {lab_pin.sym} -450 70 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} -450 130 0 1 {name=l28 lab=vss}
T {10 units give a large-signal span of 1.5 to 2
bank LSBs, no more, to keep Kvco and pushing low.
The kit symbol nets its top pin as the well
and its bottom pin as the substrate.} -600 160 0 0 0.25 0.25 {}

T {Fixed tank capacitor} -600 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -500 400 0 0 {name=CT1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -500 370 0 1 {name=l89 lab=tp}
C {lab_pin.sym} -500 430 0 1 {name=l90 lab=tn}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=CT2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 1 {name=l91 lab=tn}
C {lab_pin.sym} -400 430 0 1 {name=l92 lab=tp}
T {high-Q part of the smallest capacitance,
two plates turned opposite ways so each
tank node sees the same bottom plate} -600 460 0 0 0.25 0.25 {}

T {Bank, bit 0 (1 unit), bit 1 (2), bit 2 (4)} -100 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CA0 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l29 lab=tp}
C {lab_pin.sym} 0 130 0 1 {name=l30 lab=a0}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CB0 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l31 lab=tn}
C {lab_pin.sym} 100 130 0 1 {name=l32 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MS0 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l33 lab=a0}
C {lab_pin.sym} 180 100 0 0 {name=l34 lab=g0}
C {lab_pin.sym} 220 130 0 1 {name=l35 lab=b0}
C {lab_pin.sym} 220 100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RA0 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l37 lab=a0}
C {lab_pin.sym} 300 130 0 1 {name=l38 lab=nb0}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RB0 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l39 lab=b0}
C {lab_pin.sym} 400 130 0 1 {name=l40 lab=nb0}

C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=CA1[1:0] model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l41 lab=tp}
C {lab_pin.sym} 0 280 0 1 {name=l42 lab=a1[1:0]}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=CB1[1:0] model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 100 220 0 1 {name=l43 lab=tn}
C {lab_pin.sym} 100 280 0 1 {name=l44 lab=b1[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MS1[1:0] l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l45 lab=a1[1:0]}
C {lab_pin.sym} 180 250 0 0 {name=l46 lab=g1}
C {lab_pin.sym} 220 280 0 1 {name=l47 lab=b1[1:0]}
C {lab_pin.sym} 220 250 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RA1[1:0] w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 1 {name=l49 lab=a1[1:0]}
C {lab_pin.sym} 300 280 0 1 {name=l50 lab=nb1}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=RB1[1:0] w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 1 {name=l51 lab=b1[1:0]}
C {lab_pin.sym} 400 280 0 1 {name=l52 lab=nb1}

C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CA2[3:0] model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l53 lab=tp}
C {lab_pin.sym} 0 430 0 1 {name=l54 lab=a2[3:0]}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CB2[3:0] model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l55 lab=tn}
C {lab_pin.sym} 100 430 0 1 {name=l56 lab=b2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MS2[3:0] l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l57 lab=a2[3:0]}
C {lab_pin.sym} 180 400 0 0 {name=l58 lab=g2}
C {lab_pin.sym} 220 430 0 1 {name=l59 lab=b2[3:0]}
C {lab_pin.sym} 220 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RA2[3:0] w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l61 lab=a2[3:0]}
C {lab_pin.sym} 300 430 0 1 {name=l62 lab=nb2}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RB2[3:0] w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l63 lab=b2[3:0]}
C {lab_pin.sym} 400 430 0 1 {name=l64 lab=nb2}
T {Unit: two 14 um MIM plates in series across the tank
with a 60 um switch between them (Q near 25 when on). The switch nodes
rest at vss when on and at ptail when off, a level
that follows the common mode and not the supply.
The 16 kohm feeds settle in about 5 ns and
keep the off-state Q of the unit up.} -100 470 0 0 0.25 0.25 {}

T {Bank drivers} 600 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 130 0 0 {name=MD1N[2:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l65 lab=bn[2:0]}
C {lab_pin.sym} 680 130 0 0 {name=l66 lab=band2,band1,band0}
C {lab_pin.sym} 720 160 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 70 0 0 {name=MD1P[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 40 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 680 70 0 0 {name=l70 lab=band2,band1,band0}
C {lab_pin.sym} 720 70 0 1 {name=l72 lab=vdd}
T {input inverter, light pin load} 600 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 130 0 0 {name=MD2N[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l73 lab=g2,g1,g0}
C {lab_pin.sym} 880 130 0 0 {name=l74 lab=bn[2:0]}
C {lab_pin.sym} 920 160 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 70 0 0 {name=MD2P[2:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 40 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 70 0 0 {name=l78 lab=bn[2:0]}
C {lab_pin.sym} 920 70 0 1 {name=l80 lab=vdd}
T {switch gate driver, static load} 800 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 130 0 0 {name=MD3N[2:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 1 {name=l81 lab=nb2,nb1,nb0}
C {lab_pin.sym} 1080 130 0 0 {name=l82 lab=g2,g1,g0}
C {lab_pin.sym} 1120 160 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1120 130 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 70 0 0 {name=MD3P[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 40 0 1 {name=l85 lab=ptail}
C {lab_pin.sym} 1080 70 0 0 {name=l86 lab=g2,g1,g0}
C {lab_pin.sym} 1120 70 0 1 {name=l88 lab=ptail}
T {switch node bias, powered from ptail
so the off level does not follow vdd} 1000 180 0 0 0.25 0.25 {}
