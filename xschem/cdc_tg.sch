v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -100 0 -60 0 {lab=A}
N -60 0 40 0 {lab=A}
N -60 0 -60 10 {lab=A}
N 40 -80 40 0 {lab=A}
N 40 0 40 80 {lab=A}
N 40 -80 70 -80 {lab=A}
N 40 80 70 80 {lab=A}
N 130 -80 160 -80 {lab=B}
N 130 80 160 80 {lab=B}
N 160 -80 160 0 {lab=B}
N 160 0 160 80 {lab=B}
N 160 0 240 0 {lab=B}
N 240 0 300 0 {lab=B}
N 240 0 240 10 {lab=B}
N 100 -200 100 -120 {lab=EN_N}
N 100 120 100 200 {lab=EN}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 300 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 100 200 3 0 {name=p3 lab=EN}
C {devices/ipin.sym} 100 -200 1 0 {name=p4 lab=EN_N}
C {devices/iopin.sym} -100 -260 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -100 260 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 1 0 {name=MP
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 100 -80 3 0 {name=l1 lab=VDD}
T {minimum L, W for 475 Ohm at VREF at ss -40 C} 130 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 3 0 {name=MN
l=0.3u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 100 80 1 0 {name=l2 lab=VSS}
T {L 0.3u lowers the threshold
for mid-rail nodes at ss -40 C} 130 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -60 40 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -60 70 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 40 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 70 0 0 {name=l4 lab=VSS}
T {route, 2 fF a side} 200 90 0 0 0.2 0.2 {}
