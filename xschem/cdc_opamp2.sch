v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 540 -140 0 1 {name=p9 lab=INP}
C {devices/ipin.sym} 100 -140 0 0 {name=p8 lab=INN}
C {devices/opin.sym} 1000 -200 0 0 {name=p19 lab=OUT}
C {devices/iopin.sym} -40 -240 0 0 {name=p3 lab=IBP}
C {devices/iopin.sym} -40 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 400 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 1 {name=MB
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l4 lab=VDD}
T {bias diode, 5 uA, L 1u for mirror accuracy} -160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MT
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l5 lab=VDD}
T {1 x MB, 5 uA tail} 330 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M1
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l6 lab=VDD}
T {weak inversion for gm, L 2u for gain and matching} 0 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -140 0 1 {name=M2
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l7 lab=VDD}
T {same as M1} 480 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 1 {name=M3
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 0 {name=l10 lab=VSS}
T {L 2u for low Vgs, keeps the pair saturated at ss -40 C} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 100 0 1 {name=l11 lab=VSS}
T {same as M3} 430 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=M7
l=1u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l12 lab=VDD}
T {6 x MB, 30 uA, wide for swing at 1.08 V} 790 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 1 {name=M8
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l13 lab=VSS}
T {cascode, raises second-stage gain} 550 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=M6
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 1 {name=l14 lab=VSS}
T {gm for the output pole} 790 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -40 2 0 {name=RZ
w=0.5u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {4.3 kOhm, zero for PM} 635 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=CC
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
T {0.3 pF, PM above 45 deg with Cint2} 640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MBC
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l15 lab=VDD}
T {cascode bias, 5 uA} 930 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l17 lab=IBP}
C {sg13g2_pr/rppd.sym} 920 50 0 0 {name=RC
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {26 kOhm, 0.13 V across M6} 935 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNC
l=0.5u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 1 {name=l18 lab=VSS}
T {current density of M8} 930 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 -170 0 0 {name=CWT model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l20 lab=VSS}
T {estimated wire load} 375 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 140 60 0 0 {name=CWD model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 140 90 0 1 {name=l21 lab=VSS}
T {estimated wire load} 155 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 -40 0 0 {name=CWX model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 130 0 0 {name=CWC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 720 160 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 -150 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l24 lab=VSS}
N -40 -400 80 -400 {}
N 80 -400 320 -400 {}
N 320 -400 780 -400 {}
N 780 -400 820 -400 {}
N -40 400 220 400 {}
N 220 400 420 400 {}
N 420 400 780 400 {}
N 780 400 920 400 {}
N 920 400 940 400 {}
N 80 -330 80 -400 {}
N 320 -330 320 -400 {}
N 80 -270 80 -240 {}
N 80 -240 -40 -240 {}
N 80 -240 140 -240 {}
N 140 -240 140 -300 {}
N 140 -300 140 -360 {}
N 120 -300 140 -300 {}
N 140 -300 280 -300 {}
N 140 -360 740 -360 {}
N 320 -270 320 -200 {}
N 220 -170 220 -200 {}
N 220 -200 320 -200 {}
N 320 -200 420 -200 {}
N 420 -200 420 -170 {}
N 100 -140 180 -140 {}
N 540 -140 460 -140 {}
N 220 -110 220 0 {}
N 220 0 220 40 {}
N 220 40 220 70 {}
N 420 -110 420 -70 {}
N 420 -70 420 20 {}
N 420 20 420 70 {}
N 260 100 320 100 {}
N 320 100 380 100 {}
N 320 100 320 40 {}
N 320 40 220 40 {}
N 220 130 220 400 {}
N 420 130 420 400 {}
N 780 -330 780 -400 {}
N 740 -360 740 -300 {}
N 780 -270 780 -200 {}
N 780 -200 780 -180 {}
N 780 -180 780 -90 {}
N 780 -90 780 30 {}
N 780 90 780 100 {}
N 780 100 780 170 {}
N 780 230 780 400 {}
N 420 20 620 20 {}
N 620 20 620 200 {}
N 620 200 740 200 {}
N 620 20 620 -10 {}
N 620 -70 620 -150 {}
N 620 -150 700 -150 {}
N 700 -90 780 -90 {}
N 920 -10 920 0 {}
N 920 0 920 20 {}
N 920 0 870 0 {}
N 870 0 870 60 {}
N 870 60 820 60 {}
N 920 80 920 100 {}
N 920 100 920 120 {}
N 880 150 860 150 {}
N 860 150 860 100 {}
N 860 100 920 100 {}
N 920 180 920 400 {}
N 780 -200 1000 -200 {}
N 140 30 140 0 {}
N 140 0 220 0 {}
N 480 -70 420 -70 {}
N 720 100 780 100 {}
N 840 -180 780 -180 {}
