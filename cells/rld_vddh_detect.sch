v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDDH-good detector: vddh_ok high while VDDH can run the amplifier} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 0 -1300 0 1 {name=p1 lab=vddh}
C {iopin.sym} 0 -1270 0 1 {name=p2 lab=vddl}
C {iopin.sym} 0 -1240 0 1 {name=p3 lab=vss}
C {ipin.sym} 0 -1210 0 1 {name=p4 lab=en}
C {opin.sym} 200 -1180 0 0 {name=p5 lab=vddh_ok}
T {Enable: en (VDDL) shifted to VDDH by a cross-coupled pair; MS feeds vs only while en is high, so nothing draws in power-down} 0 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1100 0 0 {name=MI1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -1100 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -1130 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 -1070 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -1100 0 1 {name=l4 lab=vss}
T {enb for the shifter and the resets} 80 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -960 0 0 {name=MI2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -960 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -990 0 1 {name=l6 lab=vddl}
C {lab_pin.sym} 20 -930 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 20 -960 0 1 {name=l8 lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -820 0 0 {name=MLN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -820 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 -850 0 1 {name=l10 lab=enb_h}
C {lab_pin.sym} 20 -790 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -820 0 1 {name=l12 lab=vss}
T {1/0.45 overpowers the 0.3/1 latch load from VDDL 1.08 V at ss, -40 C} 80 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -680 0 0 {name=MLN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -680 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 20 -710 0 1 {name=l14 lab=en_h}
C {lab_pin.sym} 20 -650 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -680 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=MLP1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -540 0 0 {name=l17 lab=en_h}
C {lab_pin.sym} 20 -570 0 1 {name=l18 lab=vddh}
C {lab_pin.sym} 20 -510 0 1 {name=l19 lab=enb_h}
C {lab_pin.sym} 20 -540 0 1 {name=l20 lab=vddh}
T {weak latch loads} 80 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MLP2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l21 lab=enb_h}
C {lab_pin.sym} 20 -430 0 1 {name=l22 lab=vddh}
C {lab_pin.sym} 20 -370 0 1 {name=l23 lab=en_h}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 0 0 {name=MVD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -260 0 0 {name=l25 lab=enb_h}
C {lab_pin.sym} 420 -290 0 1 {name=l26 lab=vs}
C {lab_pin.sym} 420 -230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 -260 0 1 {name=l28 lab=vss}
T {empties vs while en is low, so every enable starts from zero} 480 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MS
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -260 0 0 {name=l29 lab=enb_h}
C {lab_pin.sym} 20 -290 0 1 {name=l30 lab=vddh}
C {lab_pin.sym} 20 -230 0 1 {name=l31 lab=vs}
C {lab_pin.sym} 20 -260 0 1 {name=l32 lab=vddh}
T {supply switch: 3.8 uA drops about 20 mV; 1 um long, vs rises over a few ns, which the solver needs at the HBTs} 80 -280 0 0 0.25 0.25 {}
T {Divider: tap = 0.37 vs; RH shorted by MH while VDDH is not good sets the hysteresis} 0 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=RT
w=0.5e-6
l=1295e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -70 0 1 {name=l33 lab=vs}
C {lab_pin.sym} 0 -10 0 1 {name=l34 lab=tap}
T {1295 um: with RB and RH 4.8 Mohm (bcs), 0.76 uA at 3.63 V; sets the thresholds, about 2.75 and 2.61 V} 40 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RB
w=0.5e-6
l=810e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 70 0 1 {name=l35 lab=tap}
C {lab_pin.sym} 0 130 0 1 {name=l36 lab=h}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RH
w=0.5e-6
l=65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 210 0 1 {name=l37 lab=h}
C {lab_pin.sym} 0 270 0 1 {name=l38 lab=vss}
T {65 um: about 140 mV of hysteresis} 40 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 380 0 0 {name=l39 lab=nok}
C {lab_pin.sym} 20 350 0 1 {name=l40 lab=h}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l42 lab=vss}
T {shorts RH while nok is high} 80 360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CH
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 630 0 1 {name=l43 lab=h}
C {lab_pin.sym} 0 690 0 1 {name=l44 lab=vss}
T {6 um MIM: h steps over about 10 ns when MH switches; a faster step stalled the solver at the pair on some mismatch samples} 40 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CT
model=cap_cmim
w=7.5e-6
l=7.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 490 0 1 {name=l45 lab=vs}
C {lab_pin.sym} 0 550 0 1 {name=l46 lab=tap}
T {7.5 um MIM across RT: tap follows vs steps at once (the 36 bases load tap with about 0.2 pF)} 40 500 0 0 0.25 0.25 {}
T {Brokaw pair on the divider: at the trip I(Q1) = I(Q2) and tap = Vbe + 2 (R2/R1) VT ln 8, about 1 V with zero slope in temperature} 900 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 900 -1100 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 880 -1100 0 0 {name=l47 lab=tap}
C {lab_pin.sym} 920 -1130 0 1 {name=l48 lab=c1}
C {lab_pin.sym} 920 -1070 0 1 {name=l49 lab=e}
C {lab_pin.sym} 920 -1100 0 1 {name=l50 lab=vss}
T {Q1: 4 units; the kit draws 10 % area mismatch a unit, so 4 + 32 units give 1.3 mV of Vbe offset} 980 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 900 -960 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 880 -960 0 0 {name=l51 lab=tap}
C {lab_pin.sym} 920 -990 0 1 {name=l52 lab=c1}
C {lab_pin.sym} 920 -930 0 1 {name=l53 lab=e}
C {lab_pin.sym} 920 -960 0 1 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -820 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 880 -820 0 0 {name=l55 lab=tap}
C {lab_pin.sym} 920 -850 0 1 {name=l56 lab=c1}
C {lab_pin.sym} 920 -790 0 1 {name=l57 lab=e}
C {lab_pin.sym} 920 -820 0 1 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -680 0 0 {name=Q13
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 880 -680 0 0 {name=l59 lab=tap}
C {lab_pin.sym} 920 -710 0 1 {name=l60 lab=c1}
C {lab_pin.sym} 920 -650 0 1 {name=l61 lab=e}
C {lab_pin.sym} 920 -680 0 1 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -540 0 0 {name=Q20
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 -540 0 0 {name=l63 lab=tap}
C {lab_pin.sym} 1220 -570 0 1 {name=l64 lab=c2}
C {lab_pin.sym} 1220 -510 0 1 {name=l65 lab=e2}
C {lab_pin.sym} 1220 -540 0 1 {name=l66 lab=vss}
T {Q2: 32 units, 8 x the area of Q1; self-heating off (microkelvin at these currents)} 1280 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=Q21
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 -400 0 0 {name=l67 lab=tap}
C {lab_pin.sym} 1220 -430 0 1 {name=l68 lab=c2}
C {lab_pin.sym} 1220 -370 0 1 {name=l69 lab=e2}
C {lab_pin.sym} 1220 -400 0 1 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -260 0 0 {name=Q22
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 -260 0 0 {name=l71 lab=tap}
C {lab_pin.sym} 1220 -290 0 1 {name=l72 lab=c2}
C {lab_pin.sym} 1220 -230 0 1 {name=l73 lab=e2}
C {lab_pin.sym} 1220 -260 0 1 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -120 0 0 {name=Q23
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 -120 0 0 {name=l75 lab=tap}
C {lab_pin.sym} 1220 -150 0 1 {name=l76 lab=c2}
C {lab_pin.sym} 1220 -90 0 1 {name=l77 lab=e2}
C {lab_pin.sym} 1220 -120 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 20 0 0 {name=Q24
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 20 0 0 {name=l79 lab=tap}
C {lab_pin.sym} 1220 -10 0 1 {name=l80 lab=c2}
C {lab_pin.sym} 1220 50 0 1 {name=l81 lab=e2}
C {lab_pin.sym} 1220 20 0 1 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=Q25
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 160 0 0 {name=l83 lab=tap}
C {lab_pin.sym} 1220 130 0 1 {name=l84 lab=c2}
C {lab_pin.sym} 1220 190 0 1 {name=l85 lab=e2}
C {lab_pin.sym} 1220 160 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q26
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 300 0 0 {name=l87 lab=tap}
C {lab_pin.sym} 1220 270 0 1 {name=l88 lab=c2}
C {lab_pin.sym} 1220 330 0 1 {name=l89 lab=e2}
C {lab_pin.sym} 1220 300 0 1 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 440 0 0 {name=Q27
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1180 440 0 0 {name=l91 lab=tap}
C {lab_pin.sym} 1220 410 0 1 {name=l92 lab=c2}
C {lab_pin.sym} 1220 470 0 1 {name=l93 lab=e2}
C {lab_pin.sym} 1220 440 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -540 0 0 {name=Q28
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 -540 0 0 {name=l95 lab=tap}
C {lab_pin.sym} 1470 -570 0 1 {name=l96 lab=c2}
C {lab_pin.sym} 1470 -510 0 1 {name=l97 lab=e2}
C {lab_pin.sym} 1470 -540 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -400 0 0 {name=Q29
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 -400 0 0 {name=l99 lab=tap}
C {lab_pin.sym} 1470 -430 0 1 {name=l100 lab=c2}
C {lab_pin.sym} 1470 -370 0 1 {name=l101 lab=e2}
C {lab_pin.sym} 1470 -400 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -260 0 0 {name=Q210
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 -260 0 0 {name=l103 lab=tap}
C {lab_pin.sym} 1470 -290 0 1 {name=l104 lab=c2}
C {lab_pin.sym} 1470 -230 0 1 {name=l105 lab=e2}
C {lab_pin.sym} 1470 -260 0 1 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -120 0 0 {name=Q211
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 -120 0 0 {name=l107 lab=tap}
C {lab_pin.sym} 1470 -150 0 1 {name=l108 lab=c2}
C {lab_pin.sym} 1470 -90 0 1 {name=l109 lab=e2}
C {lab_pin.sym} 1470 -120 0 1 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 20 0 0 {name=Q212
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 20 0 0 {name=l111 lab=tap}
C {lab_pin.sym} 1470 -10 0 1 {name=l112 lab=c2}
C {lab_pin.sym} 1470 50 0 1 {name=l113 lab=e2}
C {lab_pin.sym} 1470 20 0 1 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 160 0 0 {name=Q213
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 160 0 0 {name=l115 lab=tap}
C {lab_pin.sym} 1470 130 0 1 {name=l116 lab=c2}
C {lab_pin.sym} 1470 190 0 1 {name=l117 lab=e2}
C {lab_pin.sym} 1470 160 0 1 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 300 0 0 {name=Q214
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 300 0 0 {name=l119 lab=tap}
C {lab_pin.sym} 1470 270 0 1 {name=l120 lab=c2}
C {lab_pin.sym} 1470 330 0 1 {name=l121 lab=e2}
C {lab_pin.sym} 1470 300 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 440 0 0 {name=Q215
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1430 440 0 0 {name=l123 lab=tap}
C {lab_pin.sym} 1470 410 0 1 {name=l124 lab=c2}
C {lab_pin.sym} 1470 470 0 1 {name=l125 lab=e2}
C {lab_pin.sym} 1470 440 0 1 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -540 0 0 {name=Q216
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 -540 0 0 {name=l127 lab=tap}
C {lab_pin.sym} 1720 -570 0 1 {name=l128 lab=c2}
C {lab_pin.sym} 1720 -510 0 1 {name=l129 lab=e2}
C {lab_pin.sym} 1720 -540 0 1 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -400 0 0 {name=Q217
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 -400 0 0 {name=l131 lab=tap}
C {lab_pin.sym} 1720 -430 0 1 {name=l132 lab=c2}
C {lab_pin.sym} 1720 -370 0 1 {name=l133 lab=e2}
C {lab_pin.sym} 1720 -400 0 1 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -260 0 0 {name=Q218
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 -260 0 0 {name=l135 lab=tap}
C {lab_pin.sym} 1720 -290 0 1 {name=l136 lab=c2}
C {lab_pin.sym} 1720 -230 0 1 {name=l137 lab=e2}
C {lab_pin.sym} 1720 -260 0 1 {name=l138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -120 0 0 {name=Q219
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 -120 0 0 {name=l139 lab=tap}
C {lab_pin.sym} 1720 -150 0 1 {name=l140 lab=c2}
C {lab_pin.sym} 1720 -90 0 1 {name=l141 lab=e2}
C {lab_pin.sym} 1720 -120 0 1 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 20 0 0 {name=Q220
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 20 0 0 {name=l143 lab=tap}
C {lab_pin.sym} 1720 -10 0 1 {name=l144 lab=c2}
C {lab_pin.sym} 1720 50 0 1 {name=l145 lab=e2}
C {lab_pin.sym} 1720 20 0 1 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 160 0 0 {name=Q221
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 160 0 0 {name=l147 lab=tap}
C {lab_pin.sym} 1720 130 0 1 {name=l148 lab=c2}
C {lab_pin.sym} 1720 190 0 1 {name=l149 lab=e2}
C {lab_pin.sym} 1720 160 0 1 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 300 0 0 {name=Q222
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 300 0 0 {name=l151 lab=tap}
C {lab_pin.sym} 1720 270 0 1 {name=l152 lab=c2}
C {lab_pin.sym} 1720 330 0 1 {name=l153 lab=e2}
C {lab_pin.sym} 1720 300 0 1 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 440 0 0 {name=Q223
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1680 440 0 0 {name=l155 lab=tap}
C {lab_pin.sym} 1720 410 0 1 {name=l156 lab=c2}
C {lab_pin.sym} 1720 470 0 1 {name=l157 lab=e2}
C {lab_pin.sym} 1720 440 0 1 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 -540 0 0 {name=Q224
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 -540 0 0 {name=l159 lab=tap}
C {lab_pin.sym} 1970 -570 0 1 {name=l160 lab=c2}
C {lab_pin.sym} 1970 -510 0 1 {name=l161 lab=e2}
C {lab_pin.sym} 1970 -540 0 1 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 -400 0 0 {name=Q225
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 -400 0 0 {name=l163 lab=tap}
C {lab_pin.sym} 1970 -430 0 1 {name=l164 lab=c2}
C {lab_pin.sym} 1970 -370 0 1 {name=l165 lab=e2}
C {lab_pin.sym} 1970 -400 0 1 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 -260 0 0 {name=Q226
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 -260 0 0 {name=l167 lab=tap}
C {lab_pin.sym} 1970 -290 0 1 {name=l168 lab=c2}
C {lab_pin.sym} 1970 -230 0 1 {name=l169 lab=e2}
C {lab_pin.sym} 1970 -260 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 -120 0 0 {name=Q227
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 -120 0 0 {name=l171 lab=tap}
C {lab_pin.sym} 1970 -150 0 1 {name=l172 lab=c2}
C {lab_pin.sym} 1970 -90 0 1 {name=l173 lab=e2}
C {lab_pin.sym} 1970 -120 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 20 0 0 {name=Q228
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 20 0 0 {name=l175 lab=tap}
C {lab_pin.sym} 1970 -10 0 1 {name=l176 lab=c2}
C {lab_pin.sym} 1970 50 0 1 {name=l177 lab=e2}
C {lab_pin.sym} 1970 20 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 160 0 0 {name=Q229
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 160 0 0 {name=l179 lab=tap}
C {lab_pin.sym} 1970 130 0 1 {name=l180 lab=c2}
C {lab_pin.sym} 1970 190 0 1 {name=l181 lab=e2}
C {lab_pin.sym} 1970 160 0 1 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 300 0 0 {name=Q230
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 300 0 0 {name=l183 lab=tap}
C {lab_pin.sym} 1970 270 0 1 {name=l184 lab=c2}
C {lab_pin.sym} 1970 330 0 1 {name=l185 lab=e2}
C {lab_pin.sym} 1970 300 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1950 440 0 0 {name=Q231
model=npn13G2
spiceprefix=X
Nx="1 selft=0"
}
C {lab_pin.sym} 1930 440 0 0 {name=l187 lab=tap}
C {lab_pin.sym} 1970 410 0 1 {name=l188 lab=c2}
C {lab_pin.sym} 1970 470 0 1 {name=l189 lab=e2}
C {lab_pin.sym} 1970 440 0 1 {name=l190 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 -400 0 0 {name=R1
w=0.5e-6
l=100e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -430 0 1 {name=l191 lab=e2}
C {lab_pin.sym} 900 -370 0 1 {name=l192 lab=e}
T {R1 100 um: VT ln 8 across it at the trip} 940 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 -260 0 0 {name=R2
w=0.5e-6
l=362e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -290 0 1 {name=l193 lab=e}
C {lab_pin.sym} 900 -230 0 1 {name=l194 lab=vss}
T {R2 362 um: 2 R2 / R1 sets the zero-slope point} 940 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 -120 0 0 {name=RL1
w=0.5e-6
l=340e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -150 0 1 {name=l195 lab=vs}
C {lab_pin.sym} 900 -90 0 1 {name=l196 lab=c1}
T {RL1, RL2 340 um: 0.3-0.5 V drop keeps both collectors well above the bases} 940 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 20 0 0 {name=RL2
w=0.5e-6
l=340e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -10 0 1 {name=l197 lab=vs}
C {lab_pin.sym} 900 50 0 1 {name=l198 lab=c2}
T {Comparator on the collectors, its tail set from VDDL: not good (c2 below c1) drives o to vs} 2200 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1100 0 0 {name=MA1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -1100 0 0 {name=l199 lab=c1}
C {lab_pin.sym} 2220 -1130 0 1 {name=l200 lab=d1}
C {lab_pin.sym} 2220 -1070 0 1 {name=l201 lab=s}
C {lab_pin.sym} 2220 -1100 0 1 {name=l202 lab=vss}
T {twice MA2: with no current (c1 = c2 = vs) the output says not good} 2280 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -960 0 0 {name=MA2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -960 0 0 {name=l203 lab=c2}
C {lab_pin.sym} 2220 -990 0 1 {name=l204 lab=o}
C {lab_pin.sym} 2220 -930 0 1 {name=l205 lab=s}
C {lab_pin.sym} 2220 -960 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -820 0 0 {name=MP1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -820 0 0 {name=l207 lab=d1}
C {lab_pin.sym} 2220 -850 0 1 {name=l208 lab=vs}
C {lab_pin.sym} 2220 -790 0 1 {name=l209 lab=d1}
C {lab_pin.sym} 2220 -820 0 1 {name=l210 lab=vs}
T {mirror load} 2280 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -680 0 0 {name=MP2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -680 0 0 {name=l211 lab=d1}
C {lab_pin.sym} 2220 -710 0 1 {name=l212 lab=vs}
C {lab_pin.sym} 2220 -650 0 1 {name=l213 lab=o}
C {lab_pin.sym} 2220 -680 0 1 {name=l214 lab=vs}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -540 0 0 {name=MBS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -540 0 0 {name=l215 lab=enb}
C {lab_pin.sym} 2220 -570 0 1 {name=l216 lab=vddl}
C {lab_pin.sym} 2220 -510 0 1 {name=l217 lab=rb}
C {lab_pin.sym} 2220 -540 0 1 {name=l218 lab=vddl}
T {reference from VDDL, on while en is high} 2280 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2200 -400 0 0 {name=RR
w=0.5e-6
l=510e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -430 0 1 {name=l219 lab=rb}
C {lab_pin.sym} 2200 -370 0 1 {name=l220 lab=nref}
T {RR 510 um: (VDDL - Vgs) / RR, 0.1-0.5 uA; not from VDDH, so the comparator keeps its tail when VDDH sags} 2240 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 160 0 0 {name=MNR
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 160 0 0 {name=l221 lab=nref}
C {lab_pin.sym} 2220 130 0 1 {name=l222 lab=nref}
C {lab_pin.sym} 2220 190 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2220 160 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MT
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 300 0 0 {name=l225 lab=nref}
C {lab_pin.sym} 2220 270 0 1 {name=l226 lab=s}
C {lab_pin.sym} 2220 330 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l228 lab=vss}
T {tail, 1:1} 2280 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 440 0 0 {name=MNB
l=8u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 440 0 0 {name=l229 lab=nref}
C {lab_pin.sym} 2220 410 0 1 {name=l230 lab=pb}
C {lab_pin.sym} 2220 470 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2220 440 0 1 {name=l232 lab=vss}
T {0.3/8: about a seventh of the tail} 2280 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 580 0 0 {name=MPB
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 580 0 0 {name=l233 lab=pb}
C {lab_pin.sym} 2220 550 0 1 {name=l234 lab=vs}
C {lab_pin.sym} 2220 610 0 1 {name=l235 lab=pb}
C {lab_pin.sym} 2220 580 0 1 {name=l236 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 720 0 0 {name=MPU
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 720 0 0 {name=l237 lab=pb}
C {lab_pin.sym} 2220 690 0 1 {name=l238 lab=vs}
C {lab_pin.sym} 2220 750 0 1 {name=l239 lab=o}
C {lab_pin.sym} 2220 720 0 1 {name=l240 lab=vs}
T {pulls o to vs where the pair has no headroom (VDDH under about 1.8 V): not good} 2280 700 0 0 0.25 0.25 {}
T {Output: o to ok2 (PMOS stage), blanked by st until the bias is up; nok sets the hysteresis; ok1 drives the VDDL side} 3300 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -1100 0 0 {name=CO
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -1100 0 0 {name=l241 lab=o}
C {lab_pin.sym} 3320 -1130 0 1 {name=l242 lab=vs}
C {lab_pin.sym} 3320 -1070 0 1 {name=l243 lab=vs}
C {lab_pin.sym} 3320 -1100 0 1 {name=l244 lab=vs}
T {o starts at vs when vs comes up: not good} 3380 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -960 0 0 {name=MPO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -960 0 0 {name=l245 lab=o}
C {lab_pin.sym} 3320 -990 0 1 {name=l246 lab=vs}
C {lab_pin.sym} 3320 -930 0 1 {name=l247 lab=ok2}
C {lab_pin.sym} 3320 -960 0 1 {name=l248 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -820 0 0 {name=MNO
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -820 0 0 {name=l249 lab=nref}
C {lab_pin.sym} 3320 -850 0 1 {name=l250 lab=ok2}
C {lab_pin.sym} 3320 -790 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3320 -820 0 1 {name=l252 lab=vss}
T {half the tail} 3380 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -680 0 0 {name=CK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -680 0 0 {name=l253 lab=ok2}
C {lab_pin.sym} 3320 -710 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 3320 -650 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3320 -680 0 1 {name=l256 lab=vss}
T {ok2 starts low} 3380 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -540 0 0 {name=CS
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -540 0 0 {name=l257 lab=st}
C {lab_pin.sym} 3320 -570 0 1 {name=l258 lab=vs}
C {lab_pin.sym} 3320 -510 0 1 {name=l259 lab=vs}
C {lab_pin.sym} 3320 -540 0 1 {name=l260 lab=vs}
T {st starts at vs with it} 3380 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -400 0 0 {name=MST
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -400 0 0 {name=l261 lab=nref}
C {lab_pin.sym} 3320 -430 0 1 {name=l262 lab=st}
C {lab_pin.sym} 3320 -370 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3320 -400 0 1 {name=l264 lab=vss}
T {st falls only once the reference current flows} 3380 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -260 0 0 {name=MBK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -260 0 0 {name=l265 lab=st}
C {lab_pin.sym} 3320 -290 0 1 {name=l266 lab=ok2}
C {lab_pin.sym} 3320 -230 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3320 -260 0 1 {name=l268 lab=vss}
T {holds ok2 low while st is high; 2 um outpulls MPO (1 um)} 3380 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -120 0 0 {name=CN
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -120 0 0 {name=l269 lab=nok}
C {lab_pin.sym} 3320 -150 0 1 {name=l270 lab=vs}
C {lab_pin.sym} 3320 -90 0 1 {name=l271 lab=vs}
C {lab_pin.sym} 3320 -120 0 1 {name=l272 lab=vs}
T {nok starts high} 3380 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 20 0 0 {name=N2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 20 0 0 {name=l273 lab=ok2}
C {lab_pin.sym} 3320 -10 0 1 {name=l274 lab=nok}
C {lab_pin.sym} 3320 50 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 3320 20 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 160 0 0 {name=P2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 160 0 0 {name=l277 lab=ok2}
C {lab_pin.sym} 3320 130 0 1 {name=l278 lab=vs}
C {lab_pin.sym} 3320 190 0 1 {name=l279 lab=nok}
C {lab_pin.sym} 3320 160 0 1 {name=l280 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=N3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 300 0 0 {name=l281 lab=nok}
C {lab_pin.sym} 3320 270 0 1 {name=l282 lab=ok1}
C {lab_pin.sym} 3320 330 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 3320 300 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 440 0 0 {name=P3
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 440 0 0 {name=l285 lab=nok}
C {lab_pin.sym} 3320 410 0 1 {name=l286 lab=vs}
C {lab_pin.sym} 3320 470 0 1 {name=l287 lab=ok1}
C {lab_pin.sym} 3320 440 0 1 {name=l288 lab=vs}
T {2 um: ok1 rises slower than it falls} 3380 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 580 0 0 {name=CF
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 580 0 0 {name=l289 lab=ok1}
C {lab_pin.sym} 3320 550 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 3320 610 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 3320 580 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 720 0 0 {name=RS
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 720 0 0 {name=l293 lab=enb}
C {lab_pin.sym} 3320 690 0 1 {name=l294 lab=ok1}
C {lab_pin.sym} 3320 750 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3320 720 0 1 {name=l296 lab=vss}
T {holds ok1 low while en is low, so no level left from the last enable reaches MLS} 3380 700 0 0 0.25 0.25 {}
T {VDDL side: x pulled low only by ok1 and en together; vddh_ok low whenever VDDH or en is absent} 4400 -1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -1100 0 0 {name=MLS
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -1100 0 0 {name=l297 lab=ok1}
C {lab_pin.sym} 4420 -1130 0 1 {name=l298 lab=x}
C {lab_pin.sym} 4420 -1070 0 1 {name=l299 lab=xe}
C {lab_pin.sym} 4420 -1100 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -960 0 0 {name=MLE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -960 0 0 {name=l301 lab=en}
C {lab_pin.sym} 4420 -990 0 1 {name=l302 lab=xe}
C {lab_pin.sym} 4420 -930 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 4420 -960 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -820 0 0 {name=MPX
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -820 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 4420 -850 0 1 {name=l306 lab=vddl}
C {lab_pin.sym} 4420 -790 0 1 {name=l307 lab=x}
C {lab_pin.sym} 4420 -820 0 1 {name=l308 lab=vddl}
T {40 um pull-up: 0.1-0.2 uA while good} 4480 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -680 0 0 {name=NO
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -680 0 0 {name=l309 lab=x}
C {lab_pin.sym} 4420 -710 0 1 {name=l310 lab=vddh_ok}
C {lab_pin.sym} 4420 -650 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 4420 -680 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -540 0 0 {name=PO
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -540 0 0 {name=l313 lab=x}
C {lab_pin.sym} 4420 -570 0 1 {name=l314 lab=vddl}
C {lab_pin.sym} 4420 -510 0 1 {name=l315 lab=vddh_ok}
C {lab_pin.sym} 4420 -540 0 1 {name=l316 lab=vddl}
