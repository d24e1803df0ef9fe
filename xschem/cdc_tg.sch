v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 lab=EN_N}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=EN_N}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -60 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 -60 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 280 -90 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l12 lab=VSS}
T {route, 2 fF a side} 200 0 0 0 0.2 0.2 {}
T {L 0.3u lowers the NMOS threshold for mid-rail nodes at ss -40 C} 60 10 0 0 0.2 0.2 {}
T {PMOS minimum L, W for 475 Ohm at VREF at ss -40 C} 60 -100 0 0 0.2 0.2 {}
