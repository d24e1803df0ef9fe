v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 300 -200 0 1 {name=p1 lab=INP}
C {devices/ipin.sym} -420 -200 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1000 -40 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -620 -260 0 1 {name=p4 lab=IBP}
C {devices/iopin.sym} -620 -440 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -620 440 0 1 {name=p6 lab=VSS}
T {OP-AMP 1: PMOS PAIR AT GROUND, NMOS MIRROR, CASCODED NMOS OUTPUT} -640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -340 0 0 {name=MB
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -480 -340 0 1 {name=l1 lab=VDD}
T {bias diode, 5 uA,} -700 -300 0 0 0.2 0.2 {}
T {L 1u for mirror accuracy} -700 -280 0 0 0.2 0.2 {}
N -520 -340 -540 -340 {lab=IBP}
N -540 -340 -540 -260 {lab=IBP}
N -480 -310 -480 -260 {lab=IBP}
N -620 -260 -540 -260 {lab=IBP}
N -540 -260 -480 -260 {lab=IBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MT
l=1u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=IBP}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l3 lab=VDD}
T {8 x MB, 40 uA tail, a mirror of twice} 40 -420 0 0 0.2 0.2 {}
T {the area at the same density} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M1
l=2u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 1 {name=M2
l=2u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=VDD}
T {wide for gm at 20 uA a side,} -520 -160 0 0 0.2 0.2 {}
T {L 2u keeps it saturated at ff 85 C} -520 -140 0 0 0.2 0.2 {}
T {same as M1} 230 -160 0 0 0.2 0.2 {}
N 20 -310 20 -260 {lab=TAIL}
N -180 -260 20 -260 {lab=TAIL}
N 20 -260 60 -260 {lab=TAIL}
N 60 -260 180 -260 {lab=TAIL}
N -180 -260 -180 -230 {lab=TAIL}
N 180 -260 180 -230 {lab=TAIL}
N -420 -200 -220 -200 {lab=INN}
N 300 -200 220 -200 {lab=INP}
C {sg13g2_pr/cap_cpara.sym} 60 -230 0 0 {name=CWT model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l6 lab=VSS}
T {TAIL wire load 3 fF} -120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 1 {name=M3
l=1.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M4
l=1.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -180 200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l8 lab=VSS}
T {area for 1.2 mV of offset, and 1.5 uA} -560 240 0 0 0.2 0.2 {}
T {per square keeps D1 low for the pair} -560 260 0 0 0.2 0.2 {}
T {same as M3} 200 240 0 0 0.2 0.2 {}
N -180 -170 -180 70 {lab=D1}
N -180 70 -180 120 {lab=D1}
N -180 120 -180 170 {lab=D1}
N -140 200 -140 120 {lab=D1}
N -140 120 -180 120 {lab=D1}
N -140 200 140 200 {lab=D1}
N -180 70 -260 70 {lab=D1}
C {sg13g2_pr/cap_cpara.sym} -260 100 0 0 {name=CWD model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -260 130 0 0 {name=l9 lab=VSS}
T {estimated wire load} -400 80 0 0 0.2 0.2 {}
N 180 -170 180 0 {lab=X}
N 180 0 180 170 {lab=X}
N 180 0 260 0 {lab=X}
N 260 0 340 0 {lab=X}
N 340 0 600 0 {lab=X}
C {sg13g2_pr/cap_cpara.sym} 260 30 0 0 {name=CWX model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 260 60 0 0 {name=l10 lab=VSS}
T {estimated wire load} 200 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -90 2 0 {name=RZ
w=0.5u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 340 0 340 -60 {lab=X}
T {RZ 2.2 kOhm, zero for PM,} 120 -110 0 0 0.2 0.2 {}
T {plateau gm1 Rz below 1 in phi1} 120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -120 3 0 {name=CC
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 340 -120 370 -120 {lab=Z}
N 430 -120 720 -120 {lab=OUT}
T {CC 1.35 pF, loop bandwidth} 380 -200 0 0 0.2 0.2 {}
T {about 18 MHz in phi2} 380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=M7
l=1u
w=192u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l11 lab=IBP}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l12 lab=VDD}
T {24 x MB, 120 uA, wide for swing at 1.08 V} 740 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 150 0 1 {name=M8
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l13 lab=VSS}
T {cascode, raises second-stage gain} 780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M6
l=1.5u
w=96u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 300 0 0 {name=l14 lab=VSS}
T {6 x M4 at the mirror's length and} 800 300 0 0 0.2 0.2 {}
T {current density, so V(X) = V(D1)} 800 320 0 0 0.2 0.2 {}
T {at every corner} 800 340 0 0 0.2 0.2 {}
N 600 0 600 300 {lab=X}
N 600 300 680 300 {lab=X}
N 720 -310 720 -120 {lab=OUT}
N 720 -120 720 -40 {lab=OUT}
N 720 -40 720 120 {lab=OUT}
N 720 -40 850 -40 {lab=OUT}
N 850 -40 1000 -40 {lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 850 -10 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 850 20 0 0 {name=l15 lab=VSS}
T {estimated wire load} 870 0 0 0 0.2 0.2 {}
N 720 180 720 225 {lab=C}
N 720 225 720 270 {lab=C}
N 720 225 780 225 {lab=C}
C {sg13g2_pr/cap_cpara.sym} 780 255 0 0 {name=CWC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 780 285 0 0 {name=l16 lab=VSS}
T {estimated wire load} 830 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -340 0 0 {name=MBC
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l17 lab=IBP}
C {devices/lab_pin.sym} 1120 -340 0 1 {name=l18 lab=VDD}
T {cascode bias, 5 uA} 1140 -400 0 0 0.2 0.2 {}
N 1120 -310 1120 150 {lab=VCAS}
N 1120 150 1120 200 {lab=VCAS}
N 1120 150 760 150 {lab=VCAS}
C {sg13g2_pr/rppd.sym} 1120 230 0 0 {name=RC
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {26 kOhm, 0.13 V across M6} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 360 0 1 {name=MNC
l=0.5u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l19 lab=VSS}
T {current density of M8} 1180 380 0 0 0.2 0.2 {}
N 1120 260 1120 300 {lab=VD}
N 1120 300 1120 330 {lab=VD}
N 1160 360 1160 300 {lab=VD}
N 1160 300 1120 300 {lab=VD}
C {devices/lab_wire.sym} -100 -260 0 0 {name=w1 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} -180 20 0 0 {name=w2 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 180 -60 0 0 {name=w3 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 355 -120 0 0 {name=w4 sig_type=std_logic lab=Z}
C {devices/lab_wire.sym} 720 200 0 0 {name=w5 sig_type=std_logic lab=C}
C {devices/lab_wire.sym} 1120 100 0 0 {name=w6 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 1120 280 0 0 {name=w7 sig_type=std_logic lab=VD}
N -620 -440 -480 -440 {lab=VDD}
N -480 -440 20 -440 {lab=VDD}
N 20 -440 720 -440 {lab=VDD}
N 720 -440 1120 -440 {lab=VDD}
N -480 -370 -480 -440 {lab=VDD}
N 20 -370 20 -440 {lab=VDD}
N 720 -370 720 -440 {lab=VDD}
N 1120 -370 1120 -440 {lab=VDD}
N -620 440 -180 440 {lab=VSS}
N -180 440 180 440 {lab=VSS}
N 180 440 720 440 {lab=VSS}
N 720 440 1120 440 {lab=VSS}
N -180 230 -180 440 {lab=VSS}
N 180 230 180 440 {lab=VSS}
N 720 330 720 440 {lab=VSS}
N 1120 390 1120 440 {lab=VSS}
