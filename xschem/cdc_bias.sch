v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -150 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 2250 -330 0 0 {name=p25 lab=VREF}
C {devices/iopin.sym} 1680 0 0 1 {name=p23 lab=IBP1}
C {devices/iopin.sym} 1960 -30 0 1 {name=p24 lab=IBP2}
C {devices/opin.sym} 2390 -80 0 0 {name=p26 lab=VTH}
C {devices/iopin.sym} -240 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 400 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {minimum inverter} 30 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MSP
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l6 lab=VDD}
T {weak pull-up, L 20u keeps it near 0.2 uA} 230 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 lab=VSS}
T {pulls su low once the core runs} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MDS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {holds start-up off} 390 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -170 0 0 {name=MSI
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l9 lab=VSS}
T {injects into the core while su is high} 770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 1 {name=M4
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l10 lab=VDD}
T {matched to M3} 545 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l11 lab=VDD}
T {L 2u for mirror accuracy} 830 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 1 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {W/L 2u/2u, near weak inversion} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2A
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2B
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2C
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2D
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {four of M1 for the ln 4 step} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 170 0 0 {name=RS
w=0.5e-6
l=54e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {about 5 uA out of IBP at ss -40 C (8.3 uA at typical), so op-amp 1 still settles at the slow corner} 935 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 150 0 1 {name=l17 lab=VSS}
T {NMOS gates and outputs off} 530 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -250 0 0 {name=MDP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l18 lab=VDD}
T {PMOS gates off} 1370 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MO1A
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MO1B
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 150 0 0 {name=MO2A
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1770 150 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 150 0 0 {name=MO2B
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1870 150 0 1 {name=l22 lab=VSS}
T {two of M1 for each op-amp} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 -260 0 0 {name=RT1
w=0.5e-6
l=115e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {two units} 2290 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 -140 0 0 {name=RT2
w=0.5e-6
l=115e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2250 -20 0 0 {name=RB1
w=0.5e-6
l=109.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {three of 0.955 unit: VTH = 0.589 VREF, 10 mV under the start level, so a reset integrator never leaves the comparator balanced on its metastable point} 2290 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 100 0 0 {name=RB2
w=0.5e-6
l=109.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2250 220 0 0 {name=RB3
w=0.5e-6
l=109.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {3 uA from VREF in all} 2290 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2130 -20 0 0 {name=CTH
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {2 pF holds VTH against comparator kickback} 1870 20 0 0 0.2 0.2 {}
N -240 -400 20 -400 {}
N 20 -400 220 -400 {}
N 220 -400 620 -400 {}
N 620 -400 820 -400 {}
N 820 -400 1360 -400 {}
N 1360 -400 1900 -400 {}
N -240 400 20 400 {}
N 20 400 220 400 {}
N 220 400 380 400 {}
N 380 400 520 400 {}
N 520 400 620 400 {}
N 620 400 920 400 {}
N 920 400 1520 400 {}
N 1520 400 1620 400 {}
N 1620 400 1770 400 {}
N 1770 400 1870 400 {}
N 1870 400 1900 400 {}
N 20 -230 20 -400 {}
N 20 -70 20 400 {}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
N -20 -200 -60 -200 {}
N -60 -200 -60 -150 {}
N -60 -150 -60 -100 {}
N -60 -100 -20 -100 {}
N -240 -150 -60 -150 {}
N -60 -200 -60 -350 {}
N -60 -350 1280 -350 {}
N 20 -150 160 -150 {}
N 160 -150 300 -150 {}
N 300 -150 480 -150 {}
N 220 -280 220 -400 {}
N 180 -250 160 -250 {}
N 160 -250 160 -150 {}
N 220 -220 220 -50 {}
N 220 -30 220 -50 {}
N 220 -50 380 -50 {}
N 380 -50 380 -30 {}
N 220 30 220 400 {}
N 380 30 380 400 {}
N 300 -150 300 0 {}
N 300 0 340 0 {}
N 380 -50 540 -50 {}
N 540 -50 540 -170 {}
N 540 -170 720 -170 {}
N 620 -330 620 -400 {}
N 820 -330 820 -400 {}
N 660 -300 720 -300 {}
N 720 -300 780 -300 {}
N 720 -300 720 -230 {}
N 720 -230 760 -230 {}
N 760 -230 820 -230 {}
N 620 -270 620 -100 {}
N 620 -100 620 -30 {}
N 660 0 680 0 {}
N 680 0 680 -100 {}
N 680 -100 620 -100 {}
N 620 30 620 400 {}
N 760 -140 760 -100 {}
N 760 -100 680 -100 {}
N 760 -200 760 -230 {}
N 820 -270 820 -230 {}
N 820 -230 820 -60 {}
N 820 -60 920 -60 {}
N 920 -60 1020 -60 {}
N 1020 -60 1120 -60 {}
N 1120 -60 1220 -60 {}
N 920 -30 920 -60 {}
N 920 30 920 110 {}
N 1020 -30 1020 -60 {}
N 1020 30 1020 110 {}
N 1120 -30 1120 -60 {}
N 1120 30 1120 110 {}
N 1220 -30 1220 -60 {}
N 1220 30 1220 110 {}
N 920 110 1020 110 {}
N 1020 110 1120 110 {}
N 1120 110 1220 110 {}
N 680 0 680 70 {}
N 680 70 880 70 {}
N 880 0 880 70 {}
N 980 0 980 70 {}
N 1080 0 1080 70 {}
N 1180 0 1180 70 {}
N 880 70 980 70 {}
N 980 70 1080 70 {}
N 1080 70 1180 70 {}
N 180 0 150 0 {}
N 150 0 150 70 {}
N 150 70 520 70 {}
N 920 110 920 140 {}
N 920 200 920 400 {}
N 480 -150 480 150 {}
N 480 150 480 150 {}
N 520 120 520 70 {}
N 520 70 680 70 {}
N 520 180 520 400 {}
N 1280 -350 1280 -250 {}
N 1280 -250 1320 -250 {}
N 1360 -280 1360 -400 {}
N 1360 -220 1360 -200 {}
N 1360 -200 900 -200 {}
N 900 -200 900 -230 {}
N 820 -230 900 -230 {}
N 1180 70 1400 70 {}
N 1520 180 1520 400 {}
N 1620 180 1620 400 {}
N 1770 180 1770 400 {}
N 1870 180 1870 400 {}
N 1400 70 1400 100 {}
N 1400 100 1480 100 {}
N 1480 150 1480 100 {}
N 1580 150 1580 100 {}
N 1730 150 1730 100 {}
N 1830 150 1830 100 {}
N 1480 100 1580 100 {}
N 1580 100 1730 100 {}
N 1730 100 1830 100 {}
N 1520 120 1520 60 {}
N 1520 60 1620 60 {}
N 1620 60 1620 120 {}
N 1770 120 1770 60 {}
N 1770 60 1870 60 {}
N 1870 60 1870 120 {}
N 1620 60 1620 0 {}
N 1620 0 1680 0 {}
N 1870 60 1870 -30 {}
N 1870 -30 1960 -30 {}
N 2250 -330 2250 -290 {}
N 2250 -230 2250 -170 {}
N 2250 -110 2250 -80 {}
N 2250 -80 2250 -50 {}
N 2250 10 2250 70 {}
N 2250 130 2250 190 {}
N 2250 250 2250 400 {}
N 1900 400 2130 400 {}
N 2130 400 2250 400 {}
N 2250 -80 2130 -80 {}
N 2130 -80 2130 -50 {}
N 2130 10 2130 400 {}
N 2250 -80 2390 -80 {}
