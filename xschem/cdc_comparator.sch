v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=Q_N}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W 2u, tail sets decision speed at ss} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MINP
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {L 0.3u for offset, W for gm at 0.54 V} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MINN
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matched to MINP} 640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MLN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {latch NMOS, small for low cap} 940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MLN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=xn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {matched to MLN1} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MLP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {latch PMOS, small for low cap} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MLP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {matched to MLP1} 1840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MRO1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {precharge, 0.5u resets in 1 ns} 2140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MRO2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
T {matched to MRO1} 40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MRX1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 320 170 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 1 {name=l40 lab=VDD}
T {precharge of the pair drains against memory} 340 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MRX2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 620 170 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l44 lab=VDD}
T {matched to MRX1} 640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNBN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l45 lab=setb}
C {devices/lab_pin.sym} 880 200 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 920 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=l48 lab=VSS}
T {fixed load on the latch node, low trip point} 940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPBN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l49 lab=setb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNBP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l53 lab=resetb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l56 lab=VSS}
T {matched to BN1} 1540 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPBP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l57 lab=resetb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNBN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l61 lab=set_n}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l62 lab=setb}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPBN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 lab=set_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=setb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNBP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l69 lab=reset_n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l70 lab=resetb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPBP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l73 lab=reset_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l74 lab=resetb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNSETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 880 400 0 0 {name=l78 lab=set_n}
C {devices/lab_pin.sym} 920 430 0 1 {name=l79 lab=set_mid}
C {devices/lab_pin.sym} 920 400 0 1 {name=l80 lab=VSS}
T {NAND sized to drive the control input} 940 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNSETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l81 lab=set_mid}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l82 lab=Q_N}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPSETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 lab=set_n}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPSETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l90 lab=Q_N}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNRESETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l93 lab=Q_N}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l94 lab=reset_n}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l95 lab=reset_mid}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l96 lab=VSS}
T {matched to SET} 2140 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNRESETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=reset_mid}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPRESETA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l101 lab=Q_N}
C {devices/lab_pin.sym} 280 600 0 0 {name=l102 lab=reset_n}
C {devices/lab_pin.sym} 320 570 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 320 600 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPRESETB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l105 lab=Q_N}
C {devices/lab_pin.sym} 580 600 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 620 570 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l108 lab=VDD}
