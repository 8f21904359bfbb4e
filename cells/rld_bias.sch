v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror bank, two ratios} -400 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=en_h}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=en_hb}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=fast_h}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=fast_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0
l=4u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=iref}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l9 sig_type=std_logic lab=iref}
N 20 30 20 60 {lab=vss}
C {devices/lab_pin.sym} 20 60 1 0 {name=l10 sig_type=std_logic lab=vss}
N -20 0 -40 0 {lab=iref}
C {devices/lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=iref}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {input diode: 8 units of 2u/4u,
1.25 uA each from iref = 10 uA; the legs'
drains sit 2 V above it, and 2u units left
up to 11% more current at ff_hot (4u: 5.7%)} 60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -380 -30 -380 -60 {lab=iref}
C {devices/lab_pin.sym} -380 -60 3 0 {name=l13 sig_type=std_logic lab=iref}
N -380 30 -380 60 {lab=vss}
C {devices/lab_pin.sym} -380 60 1 0 {name=l14 sig_type=std_logic lab=vss}
N -420 0 -440 0 {lab=en_hb}
C {devices/lab_pin.sym} -440 0 0 0 {name=l15 sig_type=std_logic lab=en_hb}
N -380 0 -360 0 {lab=vss}
C {devices/lab_pin.sym} -360 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {off: steers iref to vss, so MB0's
gate falls} -340 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MBF
l=4u
w=16u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 -30 500 -60 {lab=fleg}
C {devices/lab_pin.sym} 500 -60 3 0 {name=l17 sig_type=std_logic lab=fleg}
N 500 30 500 60 {lab=vss}
C {devices/lab_pin.sym} 500 60 1 0 {name=l18 sig_type=std_logic lab=vss}
N 460 0 440 0 {lab=iref}
C {devices/lab_pin.sym} 440 0 0 0 {name=l19 sig_type=std_logic lab=iref}
N 500 0 520 0 {lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {fast leg: 8 units, 10 uA on vbp} 540 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MBL
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 -30 980 -60 {lab=lleg}
C {devices/lab_pin.sym} 980 -60 3 0 {name=l21 sig_type=std_logic lab=lleg}
N 980 30 980 60 {lab=vss}
C {devices/lab_pin.sym} 980 60 1 0 {name=l22 sig_type=std_logic lab=vss}
N 940 0 920 0 {lab=iref}
C {devices/lab_pin.sym} 920 0 0 0 {name=l23 sig_type=std_logic lab=iref}
N 980 0 1000 0 {lab=vss}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {low-power leg: 1 unit, 1.25 uA on
vbp} 1020 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -250 0 0 {name=MSF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 -280 500 -310 {lab=mode}
C {devices/lab_pin.sym} 500 -310 3 0 {name=l25 sig_type=std_logic lab=mode}
N 500 -220 500 -190 {lab=fleg}
C {devices/lab_pin.sym} 500 -190 1 0 {name=l26 sig_type=std_logic lab=fleg}
N 460 -250 440 -250 {lab=fast_h}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l27 sig_type=std_logic lab=fast_h}
N 500 -250 520 -250 {lab=vss}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l28 sig_type=std_logic lab=vss}
T {fast select} 540 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -250 0 0 {name=MSL
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 -280 980 -310 {lab=mode}
C {devices/lab_pin.sym} 980 -310 3 0 {name=l29 sig_type=std_logic lab=mode}
N 980 -220 980 -190 {lab=lleg}
C {devices/lab_pin.sym} 980 -190 1 0 {name=l30 sig_type=std_logic lab=lleg}
N 940 -250 920 -250 {lab=fast_hb}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l31 sig_type=std_logic lab=fast_hb}
N 980 -250 1000 -250 {lab=vss}
C {devices/lab_pin.sym} 1000 -250 2 0 {name=l32 sig_type=std_logic lab=vss}
T {low-power select} 1020 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -450 0 0 {name=MSE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 -480 740 -510 {lab=vbp}
C {devices/lab_pin.sym} 740 -510 3 0 {name=l33 sig_type=std_logic lab=vbp}
N 740 -420 740 -390 {lab=mode}
C {devices/lab_pin.sym} 740 -390 1 0 {name=l34 sig_type=std_logic lab=mode}
N 700 -450 680 -450 {lab=en_h}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l35 sig_type=std_logic lab=en_h}
N 740 -450 760 -450 {lab=vss}
C {devices/lab_pin.sym} 760 -450 2 0 {name=l36 sig_type=std_logic lab=vss}
T {enable} 780 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -700 0 0 {name=MP0
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 -670 740 -640 {lab=vbp}
C {devices/lab_pin.sym} 740 -640 1 0 {name=l37 sig_type=std_logic lab=vbp}
N 740 -730 740 -760 {lab=vddh}
C {devices/lab_pin.sym} 740 -760 3 0 {name=l38 sig_type=std_logic lab=vddh}
N 700 -700 680 -700 {lab=vbp}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l39 sig_type=std_logic lab=vbp}
N 740 -700 760 -700 {lab=vddh}
C {devices/lab_pin.sym} 760 -700 2 0 {name=l40 sig_type=std_logic lab=vddh}
T {vbp diode: the unit of M6, M7 and
M12 (2u fingers, L = 1u)} 780 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -700 0 0 {name=MPU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1300 -670 1300 -640 {lab=vbp}
C {devices/lab_pin.sym} 1300 -640 1 0 {name=l41 sig_type=std_logic lab=vbp}
N 1300 -730 1300 -760 {lab=vddh}
C {devices/lab_pin.sym} 1300 -760 3 0 {name=l42 sig_type=std_logic lab=vddh}
N 1260 -700 1240 -700 {lab=en_h}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l43 sig_type=std_logic lab=en_h}
N 1300 -700 1320 -700 {lab=vddh}
C {devices/lab_pin.sym} 1320 -700 2 0 {name=l44 sig_type=std_logic lab=vddh}
T {off: vbp to vddh, so every PMOS on
vbp is off} 1340 -750 0 0 0.25 0.25 {}
