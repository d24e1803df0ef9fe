v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=EN}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=IBP1}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=IBP2}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=VTH}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L 2u/2u, near weak inversion} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=2u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=np}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=nn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {four of M1 for the ln 4 step} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RS
w=0.5e-6
l=54e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=nr}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=VSS}
T {about 5 uA out of IBP at ss -40 C (8.3 uA at typical), so op-amp 1 still settles at the slow corner} 640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=np}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=np}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=VDD}
T {L 2u for mirror accuracy} 940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=nn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=np}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 lab=VDD}
T {matched to M3} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MO1
l=2u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 lab=IBP1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=nn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 lab=VSS}
T {two of M1} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MO2
l=2u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 lab=IBP2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=nn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l26 lab=VSS}
T {two of M1} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MSP
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l27 lab=su}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=en_n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l30 lab=VDD}
T {weak pull-up, L 20u keeps it near 0.2 uA} 2140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l31 lab=su}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=nn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l34 lab=VSS}
T {pulls su low once the core runs} 40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MSI
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l35 lab=np}
C {devices/lab_pin.sym} 280 200 0 0 {name=l36 lab=su}
C {devices/lab_pin.sym} 320 230 0 1 {name=l37 lab=nn}
C {devices/lab_pin.sym} 320 200 0 1 {name=l38 lab=VSS}
T {injects into the core while su is high} 340 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l39 lab=en_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=l40 lab=EN}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l42 lab=VSS}
T {minimum inverter} 640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l43 lab=en_n}
C {devices/lab_pin.sym} 880 200 0 0 {name=l44 lab=EN}
C {devices/lab_pin.sym} 920 170 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MDS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l47 lab=su}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l48 lab=en_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l50 lab=VSS}
T {holds start-up off} 1240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l51 lab=nn}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l52 lab=en_n}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l54 lab=VSS}
T {NMOS gates and outputs off} 1540 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MDP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l55 lab=np}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l56 lab=EN}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l58 lab=VDD}
T {PMOS gates off} 1840 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RT1
w=0.5e-6
l=115e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l59 lab=VREF}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l60 lab=vt_mid}
T {two units above three of 0.955 unit: VTH = 0.589 VREF, 10 mV under the start level, so a reset integrator never leaves the comparator balanced on its metastable point} 2140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RT2
w=0.5e-6
l=115e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l61 lab=vt_mid}
C {devices/lab_pin.sym} 0 430 0 1 {name=l62 lab=VTH}
T {unit} 40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RB1
w=0.5e-6
l=109.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 370 0 1 {name=l63 lab=VTH}
C {devices/lab_pin.sym} 300 430 0 1 {name=l64 lab=vb_1}
T {unit} 340 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RB2
w=0.5e-6
l=109.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l65 lab=vb_1}
C {devices/lab_pin.sym} 600 430 0 1 {name=l66 lab=vb_2}
T {unit} 640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RB3
w=0.5e-6
l=109.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 900 370 0 1 {name=l67 lab=vb_2}
C {devices/lab_pin.sym} 900 430 0 1 {name=l68 lab=VSS}
T {unit, 3 uA from VREF in all} 940 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CTH
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l69 lab=VTH}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l70 lab=VSS}
T {2 pF holds VTH against comparator kickback} 1240 450 0 0 0.15 0.15 {}
