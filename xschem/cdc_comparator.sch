v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 300 140 0 0 {name=p14 lab=INP}
C {devices/ipin.sym} 700 140 0 1 {name=p15 lab=INN}
C {devices/ipin.sym} 60 260 0 0 {name=p16 lab=CLK}
C {devices/opin.sym} 1660 50 0 0 {name=p47 lab=Q}
C {devices/opin.sym} 1660 120 0 0 {name=p48 lab=Q_N}
C {devices/iopin.sym} 60 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 350 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -100 0 0 {name=MRX1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l3 lab=VDD}
T {precharge of the pair drains against memory} 20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MRO1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDD}
T {precharge, 0.5u resets in 1 ns} 240 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 1 {name=MLP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l5 lab=VDD}
T {latch PMOS, small for low cap} 230 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 20 0 1 {name=MLN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l6 lab=VSS}
T {latch NMOS, small for low cap} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MINP
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 140 0 1 {name=l7 lab=VSS}
T {L 0.3u for offset, W for gm at 0.54 V} 180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MLP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l8 lab=VDD}
T {matched to MLP1} 590 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 20 0 0 {name=MLN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 580 20 0 1 {name=l9 lab=VSS}
T {matched to MLN1} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 1 {name=MINN
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 580 140 0 0 {name=l10 lab=VSS}
T {matched to MINP} 630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=MRO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l11 lab=VDD}
T {matched to MRO1} 680 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 1 {name=MRX2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l12 lab=VDD}
T {matched to MRX1} 810 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 0 {name=MTAIL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 260 0 1 {name=l13 lab=VSS}
T {W 2u, tail sets decision speed at ss} 510 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -180 0 0 {name=MPBP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=MNBP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l20 lab=VSS}
T {fixed load on the latch node, low trip point} 1010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -180 0 0 {name=MPBP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 -180 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -60 0 0 {name=MNBP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 160 0 0 {name=MPBN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 280 0 0 {name=MNBN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l28 lab=VSS}
T {matched to BP1} 1010 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 160 0 0 {name=MPBN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 160 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 280 0 0 {name=MNBN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1140 280 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1140 310 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=MPRESETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -180 0 1 {name=MPRESETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=MNRESETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 1 {name=MNRESETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MPSETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 160 0 1 {name=MPSETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l41 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MNSETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 340 0 1 {name=MNSETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l46 lab=VSS}
T {NAND sized to drive the control input} 1300 360 0 0 0.2 0.2 {}
N 60 -300 240 -300 {}
N 240 -300 320 -300 {}
N 320 -300 420 -300 {}
N 420 -300 580 -300 {}
N 580 -300 680 -300 {}
N 680 -300 760 -300 {}
N 760 -300 860 -300 {}
N 60 350 500 350 {}
N 500 350 860 350 {}
N 240 -130 240 -300 {}
N 320 -130 320 -300 {}
N 420 -130 420 -300 {}
N 580 -130 580 -300 {}
N 680 -130 680 -300 {}
N 760 -130 760 -300 {}
N 420 -70 420 -60 {}
N 420 -60 420 -20 {}
N 420 -20 420 -10 {}
N 320 -70 320 -60 {}
N 320 -60 420 -60 {}
N 580 -70 580 -40 {}
N 580 -40 580 -10 {}
N 680 -70 680 -40 {}
N 680 -40 580 -40 {}
N 460 -100 460 -40 {}
N 460 -40 460 20 {}
N 540 -100 540 -20 {}
N 540 -20 540 20 {}
N 460 -40 580 -40 {}
N 420 -20 540 -20 {}
N 420 50 420 80 {}
N 420 80 420 110 {}
N 240 -70 240 80 {}
N 240 80 420 80 {}
N 580 50 580 80 {}
N 580 80 580 110 {}
N 760 -70 760 80 {}
N 760 80 580 80 {}
N 420 170 420 200 {}
N 420 200 500 200 {}
N 500 200 580 200 {}
N 580 200 580 170 {}
N 500 200 500 230 {}
N 500 290 500 350 {}
N 300 140 380 140 {}
N 700 140 620 140 {}
N 60 260 140 260 {}
N 140 260 460 260 {}
N 140 260 140 -170 {}
N 140 -170 200 -170 {}
N 200 -170 280 -170 {}
N 280 -170 720 -170 {}
N 720 -170 800 -170 {}
N 200 -170 200 -100 {}
N 280 -170 280 -100 {}
N 720 -170 720 -100 {}
N 800 -170 800 -100 {}
N 540 20 540 95 {}
N 540 95 900 95 {}
N 680 -40 680 -20 {}
N 680 -20 900 -20 {}
N 1000 -150 1000 -120 {}
N 1000 -120 1000 -90 {}
N 960 -180 940 -180 {}
N 940 -180 940 -120 {}
N 940 -120 940 -60 {}
N 940 -60 960 -60 {}
N 900 -20 920 -20 {}
N 920 -20 920 -120 {}
N 920 -120 940 -120 {}
N 1140 -150 1140 -120 {}
N 1140 -120 1140 -90 {}
N 1100 -180 1080 -180 {}
N 1080 -180 1080 -120 {}
N 1080 -120 1080 -60 {}
N 1080 -60 1100 -60 {}
N 1000 -120 1080 -120 {}
N 1000 190 1000 220 {}
N 1000 220 1000 250 {}
N 960 160 940 160 {}
N 940 160 940 220 {}
N 940 220 940 280 {}
N 940 280 960 280 {}
N 900 95 920 95 {}
N 920 95 920 220 {}
N 920 220 940 220 {}
N 1140 190 1140 220 {}
N 1140 220 1140 250 {}
N 1100 160 1080 160 {}
N 1080 160 1080 220 {}
N 1080 220 1080 280 {}
N 1080 280 1100 280 {}
N 1000 220 1080 220 {}
N 1320 -150 1420 -150 {}
N 1420 -150 1420 -150 {}
N 1320 -150 1320 -110 {}
N 1320 -50 1320 -30 {}
N 1280 -180 1260 -180 {}
N 1260 -180 1260 -120 {}
N 1260 -120 1260 -80 {}
N 1260 -80 1280 -80 {}
N 1460 -180 1480 -180 {}
N 1480 -180 1480 -60 {}
N 1480 -60 1480 0 {}
N 1480 0 1360 0 {}
N 1320 190 1420 190 {}
N 1420 190 1420 190 {}
N 1320 190 1320 230 {}
N 1320 290 1320 310 {}
N 1280 160 1260 160 {}
N 1260 160 1260 220 {}
N 1260 220 1260 260 {}
N 1260 260 1280 260 {}
N 1460 160 1480 160 {}
N 1480 160 1480 250 {}
N 1480 250 1480 340 {}
N 1480 340 1360 340 {}
N 1140 -120 1260 -120 {}
N 1140 220 1260 220 {}
N 1420 -150 1540 -150 {}
N 1540 -150 1540 120 {}
N 1540 120 1540 250 {}
N 1540 250 1480 250 {}
N 1420 190 1580 190 {}
N 1580 190 1580 50 {}
N 1580 50 1580 -60 {}
N 1580 -60 1480 -60 {}
N 1580 50 1660 50 {}
N 1540 120 1660 120 {}
