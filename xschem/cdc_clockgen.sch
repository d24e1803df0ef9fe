v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=PARK1}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=PARK2}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=P1_N}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=P2_N}
C {devices/opin.sym} -300 -260 0 0 {name=p8 lab=P1D}
C {devices/opin.sym} -300 -240 0 0 {name=p9 lab=P1D_N}
C {devices/opin.sym} -300 -220 0 0 {name=p10 lab=P2D}
C {devices/opin.sym} -300 -200 0 0 {name=p11 lab=P2D_N}
C {devices/opin.sym} -300 -180 0 0 {name=p12 lab=R1}
C {devices/opin.sym} -300 -160 0 0 {name=p13 lab=R1_N}
C {devices/opin.sym} -300 -140 0 0 {name=p14 lab=S1D}
C {devices/opin.sym} -300 -120 0 0 {name=p15 lab=S1D_N}
C {devices/opin.sym} -300 -100 0 0 {name=p16 lab=X2}
C {devices/opin.sym} -300 -80 0 0 {name=p17 lab=X2_N}
C {devices/opin.sym} -300 -60 0 0 {name=p18 lab=G}
C {devices/opin.sym} -300 -40 0 0 {name=p19 lab=G_N}
C {devices/opin.sym} -300 -20 0 0 {name=p20 lab=K2}
C {devices/opin.sym} -300 0 0 0 {name=p21 lab=K2_N}
C {devices/iopin.sym} -300 20 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input buffer} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCK1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=clk_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNCK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=clk_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {input buffer} 640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPCK2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=clk_b}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNPK2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=park2_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PARK2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {minimum} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPPK2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=PARK2}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=park2_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNNAA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=a1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {NOR, PMOS 2u for a balanced trip point} 40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNNAB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l29 lab=a1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=P2D}
C {devices/lab_pin.sym} 320 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}
T {phi1 waits for P2D to fall} 340 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPNAA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=clk_n}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=na_mid}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPNAB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l37 lab=na_mid}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=P2D}
C {devices/lab_pin.sym} 920 230 0 1 {name=l39 lab=a1}
C {devices/lab_pin.sym} 920 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNNBA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 lab=a2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=clk_b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 lab=VSS}
T {matched to NA} 1240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNNBB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 lab=a2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=P1D}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 lab=VSS}
T {phi2 waits for P1D to fall} 1540 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPNBA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l50 lab=clk_b}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l51 lab=nb_mid}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPNBB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l53 lab=nb_mid}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l54 lab=P1D}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l55 lab=a2}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l57 lab=a1_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l58 lab=a1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l60 lab=VSS}
T {drives P1, the P1_N pre-driver and the RC} 40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l62 lab=a1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l63 lab=a1_n}
C {devices/lab_pin.sym} 320 400 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNP1NP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l65 lab=p1_drive}
C {devices/lab_pin.sym} 580 400 0 0 {name=l66 lab=a1_n}
C {devices/lab_pin.sym} 620 430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l68 lab=VSS}
T {pre-driver, a quarter of the final} 640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPP1NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l70 lab=a1_n}
C {devices/lab_pin.sym} 920 430 0 1 {name=l71 lab=p1_drive}
C {devices/lab_pin.sym} 920 400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RD1
w=0.5e-6
l=35e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l73 lab=a1_n}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l74 lab=rc1}
T {35 um keeps the gap above 1.7 ns at ff} 1240 450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CD1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l75 lab=rc1}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l76 lab=VSS}
T {RC sets 1.5 to 3 ns of delay} 1540 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MND1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l77 lab=d1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l78 lab=rc1}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l80 lab=VSS}
T {restores the edge and drives P1D_N} 1840 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPD1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l82 lab=rc1}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l83 lab=d1}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNP1DP
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l85 lab=p1d_drive_n}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l86 lab=d1}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l88 lab=VSS}
T {pre-driver, a quarter of the final} 2440 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MPP1DP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l90 lab=d1}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l91 lab=p1d_drive_n}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNP1F
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l93 lab=P1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l94 lab=a1_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l96 lab=VSS}
T {Wn 2u for 1 ns edges at ss} 40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPP1F
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l98 lab=a1_n}
C {devices/lab_pin.sym} 320 630 0 1 {name=l99 lab=P1}
C {devices/lab_pin.sym} 320 600 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNP1NF
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l101 lab=P1_N}
C {devices/lab_pin.sym} 580 600 0 0 {name=l102 lab=p1_drive}
C {devices/lab_pin.sym} 620 630 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l104 lab=VSS}
T {Wn 2u for 1 ns edges at ss} 640 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPP1NF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l106 lab=p1_drive}
C {devices/lab_pin.sym} 920 630 0 1 {name=l107 lab=P1_N}
C {devices/lab_pin.sym} 920 600 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNP1DF
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l109 lab=P1D}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 lab=p1d_drive_n}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l112 lab=VSS}
T {Wn 5u for 1 ns edges at ss} 1240 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPP1DF
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l114 lab=p1d_drive_n}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l115 lab=P1D}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNP1DNF
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l117 lab=P1D_N}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l118 lab=d1}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l120 lab=VSS}
T {Wn 5u for 1 ns edges at ss} 1840 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPP1DNF
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l122 lab=d1}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l123 lab=P1D_N}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l125 lab=a2_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l126 lab=a2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l128 lab=VSS}
T {drives P2, the P2_N pre-driver and the RC} 40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l130 lab=a2}
C {devices/lab_pin.sym} 320 830 0 1 {name=l131 lab=a2_n}
C {devices/lab_pin.sym} 320 800 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNP2NP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l133 lab=p2_drive}
C {devices/lab_pin.sym} 580 800 0 0 {name=l134 lab=a2_n}
C {devices/lab_pin.sym} 620 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l136 lab=VSS}
T {pre-driver, a quarter of the final} 640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPP2NP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=l138 lab=a2_n}
C {devices/lab_pin.sym} 920 830 0 1 {name=l139 lab=p2_drive}
C {devices/lab_pin.sym} 920 800 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RD2
w=0.5e-6
l=35e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l141 lab=a2_n}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l142 lab=rc2}
T {35 um keeps the gap above 1.7 ns at ff} 1240 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CD2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l143 lab=rc2}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l144 lab=VSS}
T {RC sets 1.5 to 3 ns of delay} 1540 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MND2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l145 lab=d2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l146 lab=rc2}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l148 lab=VSS}
T {restores the edge and drives P2D_N} 1840 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPD2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l150 lab=rc2}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l151 lab=d2}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MNP2DP
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l153 lab=p2d_drive_n}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l154 lab=d2}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l156 lab=VSS}
T {pre-driver, a quarter of the final} 2440 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MPP2DP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l158 lab=d2}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l159 lab=p2d_drive_n}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNP2F
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l161 lab=P2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=a2_n}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=VSS}
T {Wn 2u for 1 ns edges at ss} 40 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPP2F
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l166 lab=a2_n}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l167 lab=P2}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNP2NF
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l169 lab=P2_N}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l170 lab=p2_drive}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l172 lab=VSS}
T {Wn 2u for 1 ns edges at ss} 640 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPP2NF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l174 lab=p2_drive}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l175 lab=P2_N}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNP2DF
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l177 lab=P2D}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l178 lab=p2d_drive_n}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l180 lab=VSS}
T {Wn 5u for 1 ns edges at ss} 1240 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPP2DF
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l182 lab=p2d_drive_n}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l183 lab=P2D}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNP2DNF
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l185 lab=P2D_N}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l186 lab=d2}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l188 lab=VSS}
T {Wn 5u for 1 ns edges at ss} 1840 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPP2DNF
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l190 lab=d2}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l191 lab=P2D_N}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNR1GA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l193 lab=rg_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=a1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l195 lab=r1g_mid}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=VSS}
T {R1 = P1 and PARK1} 40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNR1GB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l197 lab=r1g_mid}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l198 lab=PARK1}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPR1GA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l202 lab=a1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l203 lab=rg_n}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPR1GB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l206 lab=PARK1}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l207 lab=rg_n}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNR1I
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l209 lab=rg}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l210 lab=rg_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l212 lab=VSS}
T {logic level} 1240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPR1I
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l214 lab=rg_n}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l215 lab=rg}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNR1F
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l217 lab=R1}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l218 lab=rg_n}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l220 lab=VSS}
T {Wn 1u for 1 ns edges at ss} 1840 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPR1F
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l222 lab=rg_n}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l223 lab=R1}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNR1NF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l225 lab=R1_N}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=rg}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 lab=VSS}
T {Wn 1u for 1 ns edges at ss} 40 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPR1NF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l230 lab=rg}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l231 lab=R1_N}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNK2GA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l233 lab=kg_n}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l234 lab=a2}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l235 lab=k2g_mid}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l236 lab=VSS}
T {K2 = P2 and PARK2} 640 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNK2GB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l237 lab=k2g_mid}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l238 lab=PARK2}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l240 lab=VSS}
T {1u, as it drives K2 and the S1D RC} 940 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPK2GA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l242 lab=a2}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l243 lab=kg_n}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MPK2GB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l246 lab=PARK2}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l247 lab=kg_n}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNK2I
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l249 lab=kg}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l250 lab=kg_n}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l252 lab=VSS}
T {logic level} 1840 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPK2I
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l254 lab=kg_n}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l255 lab=kg}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MNK2F
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l257 lab=K2}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l258 lab=kg_n}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l260 lab=VSS}
T {Wn 1u for 1 ns edges at ss} 2440 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=MPK2F
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l262 lab=kg_n}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l263 lab=K2}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNK2NF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l265 lab=K2_N}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l266 lab=kg}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l268 lab=VSS}
T {Wn 1u for 1 ns edges at ss} 40 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPK2NF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l270 lab=kg}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l271 lab=K2_N}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RS1
w=0.5e-6
l=31e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l273 lab=kg_n}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l274 lab=s1rc}
T {S1D follows K2 about 2 ns late on both edges, so the start plate drops only after its top plate has joined the summing node and rises only after it has left} 640 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=CS1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l275 lab=s1rc}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNS1I
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l277 lab=sg_n}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l278 lab=s1rc}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l280 lab=VSS}
T {restores the edge} 1240 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPS1I
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l282 lab=s1rc}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l283 lab=sg_n}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MNS1DI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l285 lab=sg}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l286 lab=sg_n}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l288 lab=VSS}
T {logic level} 1840 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPS1DI
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l290 lab=sg_n}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l291 lab=sg}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNS1DF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l293 lab=S1D}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l294 lab=sg_n}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l296 lab=VSS}
T {Wn 1u for 1 ns edges at ss} 40 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPS1DF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l298 lab=sg_n}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l299 lab=S1D}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNS1DNF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l301 lab=S1D_N}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l302 lab=sg}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l304 lab=VSS}
T {Wn 1u for 1 ns edges at ss} 640 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MPS1DNF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l306 lab=sg}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l307 lab=S1D_N}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNX2GA
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l309 lab=xg_n}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l310 lab=a2}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l311 lab=x2g_mid}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l312 lab=VSS}
T {X2 = P2 and P2D and not PARK2} 1240 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MNX2GB
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l313 lab=x2g_mid}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l314 lab=park2_n}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l315 lab=x2g_low}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l316 lab=VSS}
T {1.5u in three, as it drives the final} 1540 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNX2GC
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l317 lab=x2g_low}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l318 lab=d2}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l320 lab=VSS}
T {X2 rises with the delayed phase, so the sensor packet meets the array packets on the summing node, and falls with P2 ahead of the bottom plates} 1840 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MPX2GA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l322 lab=a2}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l323 lab=xg_n}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPX2GB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l326 lab=park2_n}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l327 lab=xg_n}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MPX2GC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l330 lab=d2}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l331 lab=xg_n}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MNX2I
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l333 lab=xg}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l334 lab=xg_n}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l336 lab=VSS}
T {pre-driver, a quarter of the final} 640 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MPX2I
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l338 lab=xg_n}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l339 lab=xg}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNX2F
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l341 lab=X2}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l342 lab=xg_n}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l344 lab=VSS}
T {Wn 4u for 1 ns edges at ss} 1240 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MPX2F
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l346 lab=xg_n}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l347 lab=X2}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MNX2NF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l349 lab=X2_N}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l350 lab=xg}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l352 lab=VSS}
T {Wn 4u for 1 ns edges at ss} 1840 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MPX2NF
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l354 lab=xg}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l355 lab=X2_N}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNGGA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l357 lab=gg_n}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l358 lab=a1}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l360 lab=VSS}
T {G = P1 or PARK2} 40 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MNGGB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l361 lab=gg_n}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l362 lab=PARK2}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l364 lab=VSS}
T {NOR, 1u and 4u, as it drives the final} 340 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MPGGA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l365 lab=VDD}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l366 lab=a1}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l367 lab=gg_mid}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l368 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MPGGB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l369 lab=gg_mid}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l370 lab=PARK2}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l371 lab=gg_n}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MNGI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l373 lab=gg}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l374 lab=gg_n}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l376 lab=VSS}
T {pre-driver, a quarter of the final} 1240 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MPGI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l377 lab=VDD}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l378 lab=gg_n}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l379 lab=gg}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=MNGF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l381 lab=G}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l382 lab=gg_n}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l384 lab=VSS}
T {Wn 4u for 1 ns edges at ss} 1840 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=MPGF
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l386 lab=gg_n}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l387 lab=G}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNGNF
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l389 lab=G_N}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l390 lab=gg}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l392 lab=VSS}
T {Wn 4u for 1 ns edges at ss} 40 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MPGNF
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l394 lab=gg}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l395 lab=G_N}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CWP1
model=cparasitic
C=60f
spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l397 lab=P1}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l398 lab=VSS}
T {route estimate 60fF} 40 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 2600 0 0 {name=CWP1N
model=cparasitic
C=60f
spiceprefix=X}
C {devices/lab_pin.sym} 300 2570 0 1 {name=l399 lab=P1_N}
C {devices/lab_pin.sym} 300 2630 0 1 {name=l400 lab=VSS}
T {route estimate 60fF} 340 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2600 0 0 {name=CWP2
model=cparasitic
C=60f
spiceprefix=X}
C {devices/lab_pin.sym} 600 2570 0 1 {name=l401 lab=P2}
C {devices/lab_pin.sym} 600 2630 0 1 {name=l402 lab=VSS}
T {route estimate 60fF} 640 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2600 0 0 {name=CWP2N
model=cparasitic
C=60f
spiceprefix=X}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l403 lab=P2_N}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l404 lab=VSS}
T {route estimate 60fF} 940 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=CWP1D
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l405 lab=P1D}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l406 lab=VSS}
T {route estimate 100fF} 1240 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2600 0 0 {name=CWP1DN
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2570 0 1 {name=l407 lab=P1D_N}
C {devices/lab_pin.sym} 1500 2630 0 1 {name=l408 lab=VSS}
T {route estimate 100fF} 1540 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2600 0 0 {name=CWP2D
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 1800 2570 0 1 {name=l409 lab=P2D}
C {devices/lab_pin.sym} 1800 2630 0 1 {name=l410 lab=VSS}
T {route estimate 100fF} 1840 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2600 0 0 {name=CWP2DN
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2570 0 1 {name=l411 lab=P2D_N}
C {devices/lab_pin.sym} 2100 2630 0 1 {name=l412 lab=VSS}
T {route estimate 100fF} 2140 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2600 0 0 {name=CWR1
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 2400 2570 0 1 {name=l413 lab=R1}
C {devices/lab_pin.sym} 2400 2630 0 1 {name=l414 lab=VSS}
T {route estimate 30fF} 2440 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 2600 0 0 {name=CWR1N
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 2700 2570 0 1 {name=l415 lab=R1_N}
C {devices/lab_pin.sym} 2700 2630 0 1 {name=l416 lab=VSS}
T {route estimate 30fF} 2740 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CWS1D
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l417 lab=S1D}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l418 lab=VSS}
T {route estimate 30fF} 40 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 2800 0 0 {name=CWS1DN
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l419 lab=S1D_N}
C {devices/lab_pin.sym} 300 2830 0 1 {name=l420 lab=VSS}
T {route estimate 30fF} 340 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2800 0 0 {name=CWX2
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 600 2770 0 1 {name=l421 lab=X2}
C {devices/lab_pin.sym} 600 2830 0 1 {name=l422 lab=VSS}
T {route estimate 100fF} 640 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2800 0 0 {name=CWX2N
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l423 lab=X2_N}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l424 lab=VSS}
T {route estimate 100fF} 940 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2800 0 0 {name=CWG
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l425 lab=G}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l426 lab=VSS}
T {route estimate 100fF} 1240 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2800 0 0 {name=CWGN
model=cparasitic
C=100f
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2770 0 1 {name=l427 lab=G_N}
C {devices/lab_pin.sym} 1500 2830 0 1 {name=l428 lab=VSS}
T {route estimate 100fF} 1540 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2800 0 0 {name=CWK2
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 1800 2770 0 1 {name=l429 lab=K2}
C {devices/lab_pin.sym} 1800 2830 0 1 {name=l430 lab=VSS}
T {route estimate 30fF} 1840 2850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2800 0 0 {name=CWK2N
model=cparasitic
C=30f
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2770 0 1 {name=l431 lab=K2_N}
C {devices/lab_pin.sym} 2100 2830 0 1 {name=l432 lab=VSS}
T {route estimate 30fF} 2140 2850 0 0 0.15 0.15 {}
