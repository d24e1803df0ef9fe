v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IBP}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MB_S lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MB_G lab=IBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MB_D lab=IBP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MB_B lab=VDD}
T {bias diode, 5 uA, L 1u for mirror accuracy} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT
l=1u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MT_S lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MT_G lab=IBP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MT_D lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MT_B lab=VDD}
T {4 x MB, 20 uA tail} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M1_S lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M1_G lab=INN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M1_D lab=D1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M1_B lab=VDD}
T {weak inversion for gm, L 2u for gain and matching} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M2_S lab=TAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M2_G lab=INP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M2_D lab=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M2_B lab=VDD}
T {same as M1} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_M3_D lab=D1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_M3_G lab=D1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_M3_S lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_M3_B lab=VSS}
T {L 2u for low Vgs, keeps the pair saturated at ss -40 C} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_M4_D lab=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_M4_G lab=D1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_M4_S lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_M4_B lab=VSS}
T {same as M3} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6
l=1u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_M6_D lab=C}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_M6_G lab=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_M6_S lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_M6_B lab=VSS}
T {Vgs matched to M4 within 10 mV, low systematic offset} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l_M8_D lab=OUT}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l_M8_G lab=VCAS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l_M8_S lab=C}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l_M8_B lab=VSS}
T {cascode, raises second-stage gain} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7
l=1u
w=192u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M7_S lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M7_G lab=IBP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M7_D lab=OUT}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M7_B lab=VDD}
T {24 x MB, 120 uA, wide for swing at 1.08 V} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MBC
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_MBC_S lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MBC_G lab=IBP}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MBC_D lab=VCAS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_MBC_B lab=VDD}
T {cascode bias, 5 uA} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RC
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l_RC_P lab=VCAS}
C {devices/lab_pin.sym} 800 430 0 0 {name=l_RC_M lab=VD}
T {26 kOhm, 0.13 V across M6} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNC
l=0.5u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_MNC_D lab=VD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MNC_G lab=VD}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_MNC_S lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_MNC_B lab=VSS}
T {current density of M8} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RZ
w=0.5u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_RZ_P lab=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_RZ_M lab=Z}
T {4.3 kOhm, zero for PM, plateau gm1 Rz below 1 in phi1} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l_CC_P lab=Z}
C {devices/lab_pin.sym} 400 630 0 0 {name=l_CC_M lab=OUT}
T {0.6 pF, loop bandwidth about 20 MHz in phi2} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CWT model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l_CWT_P lab=TAIL}
C {devices/lab_pin.sym} 800 630 0 0 {name=l_CWT_M lab=VSS}
T {estimated wire load} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CWD model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l_CWD_P lab=D1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l_CWD_M lab=VSS}
T {estimated wire load} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWX model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l_CWX_P lab=X}
C {devices/lab_pin.sym} 0 830 0 0 {name=l_CWX_M lab=VSS}
T {estimated wire load} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CWC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l_CWC_P lab=C}
C {devices/lab_pin.sym} 400 830 0 0 {name=l_CWC_M lab=VSS}
T {estimated wire load} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l_CWO_P lab=OUT}
C {devices/lab_pin.sym} 800 830 0 0 {name=l_CWO_M lab=VSS}
T {estimated wire load} 860 780 0 0 0.2 0.2 {}
