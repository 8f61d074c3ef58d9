v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail bias} -300 -320 0 0 0.5 0.5 {}
T {Every mirror device is a whole number of 20u/0.5u units of four 5 um fingers.
Segment weights are the m of MT0 to MT3.} -300 -270 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=band0}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=band1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=band2}
C {opin.sym} -200 -200 0 0 {name=p6 lab=ptail}
C {opin.sym} -200 -170 0 0 {name=p7 lab=vbp}
C {iopin.sym} -200 -140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -110 0 0 {name=p9 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=0.5u w=93.1u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {4.65 units. RPT takes about 30% of ibias, so a unit
carries about ibias/6.6 at tt} 40 40 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RPT w=1e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l86 lab=ibias}
T {about 14 kohm across the reference's VSG. VSG falls when hot
and in fast process, so MREF keeps more of ibias and the tail
current rises where the tank loses more: band 7 runs 3.12 mA
at slow, 3.32 mA at tt and 3.66 mA at ff and 110 C} 20 240 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF w=2e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=pgate}
T {about 290 ohm, with 1/gm of the reference (about 800 ohm)
against CF and the tail gates puts the pole at 5 MHz} 220 40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF model=cap_cmim w=60e-6 l=60e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=vdd}
T {to vdd, so VSG holds when the supply steps} 420 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MT0 l=0.5u w=160u ng=32 m=21 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tdrain}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {168 units for 24 x ibias. Wide for moderate inversion
at 0.15 V. Units are 0.5 um long to keep the gate area small.
With 1 um units the mirror pole recovers from the kick
through the tail's Cgd at start-up over about 100 ns,
and the tail stays in triode for that long} 640 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MT1 l=0.5u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=seg0}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {8 units, 0.114 mA} 940 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT2 l=0.5u w=160u ng=32 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=seg1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {16 units, 0.229 mA} 1240 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MT3 l=0.5u w=160u ng=32 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=seg2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {40 units, 0.571 mA. Five devices, not four, because bands 4 to 7
carry the bank switches' loss, which grows at 110 C} 1540 40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MS0 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l25 lab=seg0}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=band0_n}
C {lab_pin.sym} 920 230 0 1 {name=l27 lab=tdrain}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=vdd}
T {about 10 mV at 0.114 mA and slow} 940 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS1 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=seg1}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=band1_n}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=tdrain}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
T {about 10 mV at 0.229 mA and slow} 1240 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MS2 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l33 lab=seg2}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=band2_n}
C {lab_pin.sym} 1520 230 0 1 {name=l35 lab=tdrain}
C {lab_pin.sym} 1520 200 0 1 {name=l36 lab=vdd}
T {about 13 mV at 0.571 mA and slow} 1540 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MEN l=0.13u w=4320u ng=432 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=tdrain}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=ptail}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=vdd}
T {enable switch, about 3 mV at 3.3 mA and slow.
Every millivolt here comes off the tail's headroom} 640 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MENP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=en_n}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MENN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l45 lab=en_n}
C {lab_pin.sym} -20 550 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 580 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=vss}
T {drives about 6 pF of MEN gate in a few ns} 40 590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MB0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=band0}
C {lab_pin.sym} 920 430 0 1 {name=l51 lab=band0_n}
C {lab_pin.sym} 920 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MB0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l53 lab=band0_n}
C {lab_pin.sym} 880 550 0 0 {name=l54 lab=band0}
C {lab_pin.sym} 920 580 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 550 0 1 {name=l56 lab=vss}
T {minimum, static load only} 940 590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=band1}
C {lab_pin.sym} 1220 430 0 1 {name=l59 lab=band1_n}
C {lab_pin.sym} 1220 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l61 lab=band1_n}
C {lab_pin.sym} 1180 550 0 0 {name=l62 lab=band1}
C {lab_pin.sym} 1220 580 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l64 lab=vss}
T {minimum, static load only} 1240 590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=band2}
C {lab_pin.sym} 1520 430 0 1 {name=l67 lab=band2_n}
C {lab_pin.sym} 1520 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 550 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l69 lab=band2_n}
C {lab_pin.sym} 1480 550 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 1520 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 550 0 1 {name=l72 lab=vss}
T {minimum, static load only} 1540 590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MV l=0.5u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=vdd}
T {four units, 4 x ibias/7 into RV, gate after the filter.
The lower source impedance lets vbp recover faster
from the step it takes when ptail rises at enable} 1840 40 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RV w=2e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l77 lab=vbp}
C {lab_pin.sym} 1800 230 0 1 {name=l78 lab=rvlow}
C {sg13g2_pr/rsil.sym} 1800 400 0 0 {name=RS w=0.5e-6 l=80e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l83 lab=rvlow}
C {lab_pin.sym} 1800 430 0 1 {name=l84 lab=vss}
T {RS is silicided poly (+3100 ppm/K), so vbp rises when hot
and falls when cold} 1820 440 0 0 0.2 0.2 {}
T {RV and RS set vbp (about 0.15 V at tt). Returned to vss
so vbp does not follow vdd. A lower vbp moves ptail down
and gives the tail headroom, a higher one keeps the
PMOS pair out of triode and the amplitude up} 1820 240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CV model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 2000 230 0 1 {name=l80 lab=vss}
T {keeps RF current from the pair's gate resistors off vbp} 2020 240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=CP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 1 {name=l81 lab=ptail}
C {lab_pin.sym} 2200 230 0 1 {name=l82 lab=vss}
T {ptail decoupling, cuts the ripple at twice
the oscillation frequency by a few mV} 2220 240 0 0 0.2 0.2 {}
