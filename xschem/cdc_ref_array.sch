v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE ARRAY AND 1-BIT DAC} -400 -500 0 0 0.5 0.5 {}
T {Cref = 1.12 pF + code x 18.7 fF, code 7 gives 1.25 pF} -400 -460 0 0 0.3 0.3 {}
T {Top plates (PLUS) form TOP and always sat at VSS before they reach a summing node.
BIT = 1: bottom plates VREF in P1D, VSS in P2D. BIT = 0: VSS in P1D, VREF in P2D.} -400 -430 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=P1D}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=P2D}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=BIT}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=BIT_N}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=GAIN3}
C {devices/ipin.sym} -400 -200 0 0 {name=p8 lab=GAIN2}
C {devices/ipin.sym} -400 -180 0 0 {name=p9 lab=GAIN1}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=GAIN0}
C {devices/iopin.sym} -400 -140 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p12 lab=VSS}

T {FIXED PART} 0 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CF[1:0]
model=cap_cmim
w=19.27e-6
l=19.27e-6
m=1
spiceprefix=X}
T {2 x 560 fF} 30 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l2 lab=D[4]}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -250 0 0 {name=MPF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {tau < 8 ns on 1.12 pF at ss} 160 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l3 lab=VREF}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l4 lab=UP_N[4]}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l5 lab=D[4]}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -150 0 0 {name=MNF
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {L 0.5u limits the plate slope, so summing node 1 never dips below VSS} 160 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -180 0 1 {name=l7 lab=D[4]}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l8 lab=DN[4]}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 140 -150 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -150 0 0 {name=CWF model=cparasitic C=56f spiceprefix=X}
T {bottom plate and route, 5%} 30 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l11 lab=D[4]}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 -50 0 0 {name=CWT model=cparasitic C=15f spiceprefix=X}
T {top-plate route} 30 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l13 lab=TOP}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l14 lab=VSS}

T {BINARY GROUPS} 0 40 0 0 0.4 0.4 {}
T {18.7 fF units, 3.48 um square} 0 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CU0
model=cap_cmim
w=3.48e-6
l=3.48e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l20 lab=TOP}
C {devices/lab_pin.sym} 0 180 0 1 {name=l21 lab=D[0]}
C {sg13g2_pr/cap_cmim.sym} 80 150 0 0 {name=CU1[1:0]
model=cap_cmim
w=3.48e-6
l=3.48e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 1 {name=l22 lab=TOP}
C {devices/lab_pin.sym} 80 180 0 1 {name=l23 lab=D[1]}
C {sg13g2_pr/cap_cmim.sym} 160 150 0 0 {name=CU2[3:0]
model=cap_cmim
w=3.48e-6
l=3.48e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 120 0 1 {name=l24 lab=TOP}
C {devices/lab_pin.sym} 160 180 0 1 {name=l25 lab=D[2]}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=CU3[7:0]
model=cap_cmim
w=3.48e-6
l=3.48e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 1 {name=l26 lab=TOP}
C {devices/lab_pin.sym} 240 180 0 1 {name=l27 lab=D[3]}
C {sg13g2_pr/cap_cpara.sym} 320 150 0 0 {name=CWD[3:0] model=cparasitic C=2f spiceprefix=X}
T {plate route of each group} 350 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 1 {name=l32 lab=D[3:0]}
C {devices/lab_pin.sym} 320 180 0 1 {name=l33 lab=VSS}

T {PLATE SWITCHES} 0 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 330 0 0 {name=MPS[3:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {tau < 2 ns on 150 fF at ss} 60 350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 300 0 1 {name=l40 lab=VREF}
C {devices/lab_pin.sym} 0 330 0 0 {name=l41 lab=UP_N[3:0]}
C {devices/lab_pin.sym} 40 360 0 1 {name=l42 lab=D[3:0]}
C {devices/lab_pin.sym} 40 330 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 430 0 0 {name=MNS[3:0]
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {near minimum} 60 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 400 0 1 {name=l44 lab=D[3:0]}
C {devices/lab_pin.sym} 0 430 0 0 {name=l45 lab=DN[3:0]}
C {devices/lab_pin.sym} 40 460 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 40 430 0 1 {name=l47 lab=VSS}

T {PHASE SELECT BY BIT} 0 540 0 0 0.4 0.4 {}
T {A_N = not(BIT and P1D or BIT_N and P2D), B_N = not(BIT and P2D or BIT_N and P1D), index 1 is B} 0 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 650 0 0 {name=MPX1[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 40 620 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 0 650 0 0 {name=l101 lab=BIT}
C {devices/lab_pin.sym} 40 680 0 1 {name=l102 lab=MB,MA}
C {devices/lab_pin.sym} 40 650 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 650 0 0 {name=MPX2[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 620 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 120 650 0 0 {name=l105 lab=P2D,P1D}
C {devices/lab_pin.sym} 160 680 0 1 {name=l106 lab=MB,MA}
C {devices/lab_pin.sym} 160 650 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 650 0 0 {name=MPX3[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 280 620 0 1 {name=l108 lab=MB,MA}
C {devices/lab_pin.sym} 240 650 0 0 {name=l109 lab=BIT_N}
C {devices/lab_pin.sym} 280 680 0 1 {name=l110 lab=B_N,A_N}
C {devices/lab_pin.sym} 280 650 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 650 0 0 {name=MPX4[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 400 620 0 1 {name=l112 lab=MB,MA}
C {devices/lab_pin.sym} 360 650 0 0 {name=l113 lab=P1D,P2D}
C {devices/lab_pin.sym} 400 680 0 1 {name=l114 lab=B_N,A_N}
C {devices/lab_pin.sym} 400 650 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 750 0 0 {name=MNX1[1:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 40 720 0 1 {name=l120 lab=B_N,A_N}
C {devices/lab_pin.sym} 0 750 0 0 {name=l121 lab=BIT}
C {devices/lab_pin.sym} 40 780 0 1 {name=l122 lab=NB1,NA1}
C {devices/lab_pin.sym} 40 750 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 750 0 0 {name=MNX2[1:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 160 720 0 1 {name=l124 lab=NB1,NA1}
C {devices/lab_pin.sym} 120 750 0 0 {name=l125 lab=P2D,P1D}
C {devices/lab_pin.sym} 160 780 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 160 750 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 750 0 0 {name=MNX3[1:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 280 720 0 1 {name=l128 lab=B_N,A_N}
C {devices/lab_pin.sym} 240 750 0 0 {name=l129 lab=BIT_N}
C {devices/lab_pin.sym} 280 780 0 1 {name=l130 lab=NB2,NA2}
C {devices/lab_pin.sym} 280 750 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 750 0 0 {name=MNX4[1:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 400 720 0 1 {name=l132 lab=NB2,NA2}
C {devices/lab_pin.sym} 360 750 0 0 {name=l133 lab=P1D,P2D}
C {devices/lab_pin.sym} 400 780 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 400 750 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 650 0 0 {name=MPI[1:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 620 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 500 650 0 0 {name=l141 lab=B_N,A_N}
C {devices/lab_pin.sym} 540 680 0 1 {name=l142 lab=B,A}
C {devices/lab_pin.sym} 540 650 0 1 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 750 0 0 {name=MNI[1:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 720 0 1 {name=l144 lab=B,A}
C {devices/lab_pin.sym} 500 750 0 0 {name=l145 lab=B_N,A_N}
C {devices/lab_pin.sym} 540 780 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 540 750 0 1 {name=l147 lab=VSS}

T {GROUP GATES} 700 540 0 0 0.4 0.4 {}
T {UP_N = NAND(A, group), DN = NAND(B_N, group), index 4 is the fixed part} 700 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 650 0 0 {name=MPA1[4:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 620 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 700 650 0 0 {name=l151 lab=A}
C {devices/lab_pin.sym} 740 680 0 1 {name=l152 lab=UP_N[4:0]}
C {devices/lab_pin.sym} 740 650 0 1 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 650 0 0 {name=MPA2[4:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 620 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 820 650 0 0 {name=l155 lab=VDD,GAIN3,GAIN2,GAIN1,GAIN0}
C {devices/lab_pin.sym} 860 680 0 1 {name=l156 lab=UP_N[4:0]}
C {devices/lab_pin.sym} 860 650 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 750 0 0 {name=MNA1[4:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 720 0 1 {name=l158 lab=UP_N[4:0]}
C {devices/lab_pin.sym} 700 750 0 0 {name=l159 lab=A}
C {devices/lab_pin.sym} 740 780 0 1 {name=l160 lab=NA[4:0]}
C {devices/lab_pin.sym} 740 750 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 750 0 0 {name=MNA2[4:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 860 720 0 1 {name=l162 lab=NA[4:0]}
C {devices/lab_pin.sym} 820 750 0 0 {name=l163 lab=VDD,GAIN3,GAIN2,GAIN1,GAIN0}
C {devices/lab_pin.sym} 860 780 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 860 750 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=MPB1[4:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 980 650 0 0 {name=l171 lab=B_N}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l172 lab=DN[4:0]}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l173 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 650 0 0 {name=MPB2[4:0]
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 620 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1100 650 0 0 {name=l175 lab=VDD,GAIN3,GAIN2,GAIN1,GAIN0}
C {devices/lab_pin.sym} 1140 680 0 1 {name=l176 lab=DN[4:0]}
C {devices/lab_pin.sym} 1140 650 0 1 {name=l177 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MNB1[4:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l178 lab=DN[4:0]}
C {devices/lab_pin.sym} 980 750 0 0 {name=l179 lab=B_N}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l180 lab=NB[4:0]}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l181 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 750 0 0 {name=MNB2[4:0]
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 720 0 1 {name=l182 lab=NB[4:0]}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l183 lab=VDD,GAIN3,GAIN2,GAIN1,GAIN0}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l185 lab=VSS}
