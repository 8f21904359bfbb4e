v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage amplifier with replica-driven nulling} -400 -900 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -680 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -650 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -400 -590 0 0 {name=p8 lab=park}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M7
l=1u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 3 0 {name=l1 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 20 -470 1 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l4 sig_type=std_logic lab=vddh}
T {tail: 4 units of vbp, I7 = 40 uA fast / 5 uA low-power; slew I7/Cc = 13 V/us} 60 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -300 0 0 {name=M1
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -330 3 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -220 -270 1 0 {name=l6 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -260 -300 0 0 {name=l7 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} -220 -300 2 0 {name=l8 sig_type=std_logic lab=tail}
T {pair: gm1 = 0.25 mS at 20 uA, W*L = 80 um2 for offset; own n-well on the tail (no body effect)} -180 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=M2
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -330 3 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 -270 1 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 260 -300 2 0 {name=l12 sig_type=std_logic lab=tail}
T {pair: as M1} 300 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -50 0 0 {name=M3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -80 3 0 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -220 -20 1 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 -50 0 0 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -220 -50 2 0 {name=l16 sig_type=std_logic lab=vss}
T {mirror: (W/L)3 = (W/L)5 (I7/2)/I5 = 250 x 20/250 (eq. 10.10); W*L = 20 um2} -180 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -50 0 0 {name=M4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -80 3 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 260 -20 1 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l19 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -50 2 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror: as M3} 300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -500 0 0 {name=M6
l=1u
w=100u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -530 3 0 {name=l21 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 980 -470 1 0 {name=l22 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 -500 2 0 {name=l24 sig_type=std_logic lab=vddh}
T {load: 25 units, I6 = 250 uA fast / 31 uA low-power} 1020 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -50 0 0 {name=M5
l=1u
w=250u
ng=25
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -80 3 0 {name=l25 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 980 -20 1 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l27 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 980 -50 2 0 {name=l28 sig_type=std_logic lab=vss}
T {second stage: gm5 = 3 mS at 250 uA, above 2 gm1 CL/Cc; VGS5 = VGS3} 1020 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -250 0 0 {name=M9
l=1u
w=220u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -280 3 0 {name=l29 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 740 -220 1 0 {name=l30 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l31 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 740 -250 2 0 {name=l32 sig_type=std_logic lab=vss}
T {nulling: triode, VGS9 = VGS10; W9 = 0.88 W5 centres Rz gm5 between its extremes over corners and mismatch (simulated)} 780 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -250 0 0 {name=Cc1
model=cap_cmim
w=22.35e-6
l=22.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -280 3 0 {name=l33 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1360 -220 1 0 {name=l34 sig_type=std_logic lab=drive}
T {Cc = 4 x 0.75 pF: GBW = gm1/(2 pi Cc) = 13 MHz; the kit's cmim cell is at most 30 um a side; bottom plates on drive} 1390 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -250 0 0 {name=Cc2
model=cap_cmim
w=22.35e-6
l=22.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -280 3 0 {name=l35 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1520 -220 1 0 {name=l36 sig_type=std_logic lab=drive}
C {sg13g2_pr/cap_cmim.sym} 1680 -250 0 0 {name=Cc3
model=cap_cmim
w=22.35e-6
l=22.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -280 3 0 {name=l37 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1680 -220 1 0 {name=l38 sig_type=std_logic lab=drive}
C {sg13g2_pr/cap_cmim.sym} 1840 -250 0 0 {name=Cc4
model=cap_cmim
w=22.35e-6
l=22.35e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -280 3 0 {name=l39 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 1840 -220 1 0 {name=l40 sig_type=std_logic lab=drive}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -500 0 0 {name=M12
l=1u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -530 3 0 {name=l41 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 2220 -470 1 0 {name=l42 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 -500 2 0 {name=l44 sig_type=std_logic lab=vddh}
T {replica feed: 4 units, I12 = I6/6.25} 2260 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -250 0 0 {name=M10
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -280 3 0 {name=l45 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 2220 -220 1 0 {name=l46 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l47 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 2220 -250 2 0 {name=l48 sig_type=std_logic lab=vss}
T {replica diode: M11's size, so VGS10 follows M5's overdrive; its source sits near node A, as M9's does} 2260 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -50 0 0 {name=M11
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -80 3 0 {name=l49 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2220 -20 1 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l51 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 2220 -50 2 0 {name=l52 sig_type=std_logic lab=vss}
T {replica of M5: 4 of its 25 fingers at I6/6.25, so VGS11 = VGS5; 4 fingers, not 2, for matching} 2260 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=Mon
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 170 3 0 {name=l53 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1380 230 1 0 {name=l54 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l55 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l56 sig_type=std_logic lab=vss}
T {output switch: 18 to 57 ohm over 0.8-1.6 V and the corners with Mop, a pole past 250 MHz with 10 pF} 1420 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=Mop
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 3 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 230 1 0 {name=l58 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l59 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l60 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mfn
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 3 0 {name=l61 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 230 1 0 {name=l62 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} -20 200 0 0 {name=l63 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 20 200 2 0 {name=l64 sig_type=std_logic lab=vss}
T {feedback from the line while running, from drive while parked or off} 60 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=Mfp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 170 3 0 {name=l65 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 260 230 1 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 200 0 0 {name=l67 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 260 200 2 0 {name=l68 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=Mln
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 170 3 0 {name=l69 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 500 230 1 0 {name=l70 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 460 200 0 0 {name=l71 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 500 200 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=Mlp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 170 3 0 {name=l73 sig_type=std_logic lab=feedback}
C {devices/lab_pin.sym} 740 230 1 0 {name=l74 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 700 200 0 0 {name=l75 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 740 200 2 0 {name=l76 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=Mr1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 3 0 {name=l77 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 20 530 1 0 {name=l78 sig_type=std_logic lab=run_p}
C {devices/lab_pin.sym} -20 500 0 0 {name=l79 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 500 2 0 {name=l80 sig_type=std_logic lab=vddh}
T {run = not (pd or park): the switch closes only once awake and released} 60 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 500 0 0 {name=Mr2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 470 3 0 {name=l81 sig_type=std_logic lab=run_p}
C {devices/lab_pin.sym} 260 530 1 0 {name=l82 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 220 500 0 0 {name=l83 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 260 500 2 0 {name=l84 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 500 0 0 {name=Mr3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 470 3 0 {name=l85 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 500 530 1 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 500 0 0 {name=l87 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 500 500 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 500 0 0 {name=Mr4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 470 3 0 {name=l89 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 740 530 1 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 500 0 0 {name=l91 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 740 500 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 500 0 0 {name=Mi1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 470 3 0 {name=l93 sig_type=std_logic lab=vddh}
C {devices/lab_pin.sym} 980 530 1 0 {name=l94 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 940 500 0 0 {name=l95 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 980 500 2 0 {name=l96 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=Mi2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 3 0 {name=l97 sig_type=std_logic lab=run_b}
C {devices/lab_pin.sym} 1220 530 1 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l99 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1220 500 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=Mpd
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 470 3 0 {name=l101 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1620 530 1 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l103 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 500 2 0 {name=l104 sig_type=std_logic lab=vss}
T {power-down: node A to vss, M5 off} 1660 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 500 0 0 {name=Moff9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 470 3 0 {name=l105 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 1860 530 1 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l107 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1860 500 2 0 {name=l108 sig_type=std_logic lab=vss}
T {g9 held at vss at power-down, not left floating} 1900 450 0 0 0.25 0.25 {}
