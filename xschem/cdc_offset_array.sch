v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {OFFSET ARRAY} -400 -500 0 0 0.5 0.5 {}
T {Coff = 2.2 pF + code x 45 fF, code 29 gives 3.5 pF} -400 -460 0 0 0.3 0.3 {}
T {Top plates (PLUS) form TOP. Bottom plates are driven: VREF while P1D, VSS while P2D,
VSS for good whenever the group's code bit is low.} -400 -430 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=P1D}
C {devices/ipin.sym} -400 -290 0 0 {name=p3b lab=P1D_N}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=P2D}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=P2D_N}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=OFFSET5}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=OFFSET4}
C {devices/ipin.sym} -400 -200 0 0 {name=p8 lab=OFFSET3}
C {devices/ipin.sym} -400 -180 0 0 {name=p9 lab=OFFSET2}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=OFFSET1}
C {devices/ipin.sym} -400 -140 0 0 {name=p11 lab=OFFSET0}
C {devices/iopin.sym} -400 -120 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p13 lab=VSS}

T {FIXED PART} 0 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CF[3:0]
model=cap_cmim
w=19.1e-6
l=19.1e-6
m=1
spiceprefix=X}
T {4 x 550 fF} 30 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l2 lab=DF}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -250 0 0 {name=MPF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W for tau < 8 ns on 2.2 pF at ss} 160 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l4 lab=P1D_N}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l5 lab=DF}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -150 0 0 {name=MNF
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {L 0.5u: about 100 uA saturated, so the plate ramps over 10 ns and summing node 1 never dips below VSS} 160 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l7 lab=DF}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l8 lab=P2D}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 140 -150 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -150 0 0 {name=CWF model=cparasitic C=110f spiceprefix=X}
T {bottom plate and route, 5%} 30 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l11 lab=DF}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -50 0 0 {name=CWT model=cparasitic C=25f spiceprefix=X}
T {top-plate route} 30 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l13 lab=TOP}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l14 lab=VSS}

T {BINARY GROUPS} 0 40 0 0 0.4 0.4 {}
T {45 fF units, 5.42 um square} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CU0
model=cap_cmim
w=5.42e-6
l=5.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l20 lab=TOP}
C {devices/lab_pin.sym} 0 180 0 1 {name=l21 lab=D[0]}
C {sg13g2_pr/cap_cmim.sym} 80 150 0 0 {name=CU1[1:0]
model=cap_cmim
w=5.42e-6
l=5.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 1 {name=l22 lab=TOP}
C {devices/lab_pin.sym} 80 180 0 1 {name=l23 lab=D[1]}
C {sg13g2_pr/cap_cmim.sym} 160 150 0 0 {name=CU2[3:0]
model=cap_cmim
w=5.42e-6
l=5.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 120 0 1 {name=l24 lab=TOP}
C {devices/lab_pin.sym} 160 180 0 1 {name=l25 lab=D[2]}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=CU3[7:0]
model=cap_cmim
w=5.42e-6
l=5.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 1 {name=l26 lab=TOP}
C {devices/lab_pin.sym} 240 180 0 1 {name=l27 lab=D[3]}
C {sg13g2_pr/cap_cmim.sym} 320 150 0 0 {name=CU4[15:0]
model=cap_cmim
w=5.42e-6
l=5.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l28 lab=TOP}
C {devices/lab_pin.sym} 320 180 0 1 {name=l29 lab=D[4]}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CU5[31:0]
model=cap_cmim
w=5.42e-6
l=5.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 1 {name=l30 lab=TOP}
C {devices/lab_pin.sym} 400 180 0 1 {name=l31 lab=D[5]}
C {sg13g2_pr/cap_cpara.sym} 480 150 0 0 {name=CWD[5:0] model=cparasitic C=3f spiceprefix=X}
T {plate route of each group} 510 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 120 0 1 {name=l32 lab=D[5:0]}
C {devices/lab_pin.sym} 480 180 0 1 {name=l33 lab=VSS}

T {PLATE SWITCHES} 0 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 330 0 0 {name=MPS[5:0]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {tau < 8 ns on 1.44 pF at ss} 60 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 300 0 1 {name=l40 lab=VREF}
C {devices/lab_pin.sym} 0 330 0 0 {name=l41 lab=UP_N[5:0]}
C {devices/lab_pin.sym} 40 360 0 1 {name=l42 lab=D[5:0]}
C {devices/lab_pin.sym} 40 330 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 430 0 0 {name=MNS[5:0]
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {L 0.5u limits the plate slope, as for the fixed part} 60 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 400 0 1 {name=l44 lab=D[5:0]}
C {devices/lab_pin.sym} 0 430 0 0 {name=l45 lab=DN[5:0]}
C {devices/lab_pin.sym} 40 460 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 40 430 0 1 {name=l47 lab=VSS}

T {UP_N = NAND(P1D, bit)} 300 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 330 0 0 {name=MPA1[5:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 280 330 0 0 {name=l51 lab=P1D}
C {devices/lab_pin.sym} 320 360 0 1 {name=l52 lab=UP_N[5:0]}
C {devices/lab_pin.sym} 320 330 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 330 0 0 {name=MPA2[5:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 300 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 400 330 0 0 {name=l55 lab=OFFSET5,OFFSET4,OFFSET3,OFFSET2,OFFSET1,OFFSET0}
C {devices/lab_pin.sym} 440 360 0 1 {name=l56 lab=UP_N[5:0]}
C {devices/lab_pin.sym} 440 330 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 0 {name=MNA1[5:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 400 0 1 {name=l58 lab=UP_N[5:0]}
C {devices/lab_pin.sym} 280 430 0 0 {name=l59 lab=P1D}
C {devices/lab_pin.sym} 320 460 0 1 {name=l60 lab=NA[5:0]}
C {devices/lab_pin.sym} 320 430 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 430 0 0 {name=MNA2[5:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 400 0 1 {name=l62 lab=NA[5:0]}
C {devices/lab_pin.sym} 400 430 0 0 {name=l63 lab=OFFSET5,OFFSET4,OFFSET3,OFFSET2,OFFSET1,OFFSET0}
C {devices/lab_pin.sym} 440 460 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 440 430 0 1 {name=l65 lab=VSS}

T {DN = NAND(P2D_N, bit), high in P2D or while the bit is low} 600 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 330 0 0 {name=MPB1[5:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 300 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 580 330 0 0 {name=l71 lab=P2D_N}
C {devices/lab_pin.sym} 620 360 0 1 {name=l72 lab=DN[5:0]}
C {devices/lab_pin.sym} 620 330 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 330 0 0 {name=MPB2[5:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 300 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 700 330 0 0 {name=l75 lab=OFFSET5,OFFSET4,OFFSET3,OFFSET2,OFFSET1,OFFSET0}
C {devices/lab_pin.sym} 740 360 0 1 {name=l76 lab=DN[5:0]}
C {devices/lab_pin.sym} 740 330 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 430 0 0 {name=MNB1[5:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 400 0 1 {name=l78 lab=DN[5:0]}
C {devices/lab_pin.sym} 580 430 0 0 {name=l79 lab=P2D_N}
C {devices/lab_pin.sym} 620 460 0 1 {name=l80 lab=NB[5:0]}
C {devices/lab_pin.sym} 620 430 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 430 0 0 {name=MNB2[5:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 400 0 1 {name=l82 lab=NB[5:0]}
C {devices/lab_pin.sym} 700 430 0 0 {name=l83 lab=OFFSET5,OFFSET4,OFFSET3,OFFSET2,OFFSET1,OFFSET0}
C {devices/lab_pin.sym} 740 460 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 740 430 0 1 {name=l85 lab=VSS}
