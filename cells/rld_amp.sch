v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage amplifier with replica-driven nulling} -400 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vddh}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=park}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M7
l=1u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -470 20 -440 {lab=tail_feed}
C {devices/lab_pin.sym} 20 -440 1 0 {name=l9 sig_type=std_logic lab=tail_feed}
N 20 -530 20 -560 {lab=vddh}
C {devices/lab_pin.sym} 20 -560 3 0 {name=l10 sig_type=std_logic lab=vddh}
N -20 -500 -40 -500 {lab=vbp}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l11 sig_type=std_logic lab=vbp}
N 20 -500 40 -500 {lab=vddh}
C {devices/lab_pin.sym} 40 -500 2 0 {name=l12 sig_type=std_logic lab=vddh}
T {tail: 4 units of vbp, I7 = 40 uA
fast / 5 uA low-power; slew I7/Cc
= 13 V/us} 60 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -300 0 0 {name=M1
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -220 -270 -220 -240 {lab=d1}
C {devices/lab_pin.sym} -220 -240 1 0 {name=l13 sig_type=std_logic lab=d1}
N -220 -330 -220 -360 {lab=tail}
C {devices/lab_pin.sym} -220 -360 3 0 {name=l14 sig_type=std_logic lab=tail}
N -260 -300 -280 -300 {lab=inn}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l15 sig_type=std_logic lab=inn}
N -220 -300 -200 -300 {lab=tail}
C {devices/lab_pin.sym} -200 -300 2 0 {name=l16 sig_type=std_logic lab=tail}
T {pair: gm1 = 0.25 mS at 20 uA, W*L
= 80 um2 for offset; own n-well on
the tail (no body effect)} -180 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=M2
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 -270 260 -240 {lab=a}
C {devices/lab_pin.sym} 260 -240 1 0 {name=l17 sig_type=std_logic lab=a}
N 260 -330 260 -360 {lab=tail}
C {devices/lab_pin.sym} 260 -360 3 0 {name=l18 sig_type=std_logic lab=tail}
N 220 -300 200 -300 {lab=inp}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l19 sig_type=std_logic lab=inp}
N 260 -300 280 -300 {lab=tail}
C {devices/lab_pin.sym} 280 -300 2 0 {name=l20 sig_type=std_logic lab=tail}
T {pair: as M1} 300 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -50 0 0 {name=M3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -220 -80 -220 -110 {lab=d1}
C {devices/lab_pin.sym} -220 -110 3 0 {name=l21 sig_type=std_logic lab=d1}
N -220 -20 -220 10 {lab=vss}
C {devices/lab_pin.sym} -220 10 1 0 {name=l22 sig_type=std_logic lab=vss}
N -260 -50 -280 -50 {lab=d1}
C {devices/lab_pin.sym} -280 -50 0 0 {name=l23 sig_type=std_logic lab=d1}
N -220 -50 -200 -50 {lab=vss}
C {devices/lab_pin.sym} -200 -50 2 0 {name=l24 sig_type=std_logic lab=vss}
T {mirror: (W/L)3 = (W/L)5 (I7/2)/I5
= 250 x 20/250 (eq. 10.10); W*L =
20 um2} -180 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -50 0 0 {name=M4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 260 -80 260 -110 {lab=a}
C {devices/lab_pin.sym} 260 -110 3 0 {name=l25 sig_type=std_logic lab=a}
N 260 -20 260 10 {lab=vss}
C {devices/lab_pin.sym} 260 10 1 0 {name=l26 sig_type=std_logic lab=vss}
N 220 -50 200 -50 {lab=d1}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l27 sig_type=std_logic lab=d1}
N 260 -50 280 -50 {lab=vss}
C {devices/lab_pin.sym} 280 -50 2 0 {name=l28 sig_type=std_logic lab=vss}
T {mirror: as M3} 300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -500 0 0 {name=M6
l=1u
w=100u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 -470 980 -440 {lab=out}
C {devices/lab_pin.sym} 980 -440 1 0 {name=l29 sig_type=std_logic lab=out}
N 980 -530 980 -560 {lab=vddh}
C {devices/lab_pin.sym} 980 -560 3 0 {name=l30 sig_type=std_logic lab=vddh}
N 940 -500 920 -500 {lab=vbp}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l31 sig_type=std_logic lab=vbp}
N 980 -500 1000 -500 {lab=vddh}
C {devices/lab_pin.sym} 1000 -500 2 0 {name=l32 sig_type=std_logic lab=vddh}
T {load: 25 units, I6 = 250 uA fast /
31 uA low-power} 1020 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -50 0 0 {name=M5
l=1u
w=250u
ng=25
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 -80 980 -110 {lab=out}
C {devices/lab_pin.sym} 980 -110 3 0 {name=l33 sig_type=std_logic lab=out}
N 980 -20 980 10 {lab=vss}
C {devices/lab_pin.sym} 980 10 1 0 {name=l34 sig_type=std_logic lab=vss}
N 940 -50 920 -50 {lab=a}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l35 sig_type=std_logic lab=a}
N 980 -50 1000 -50 {lab=vss}
C {devices/lab_pin.sym} 1000 -50 2 0 {name=l36 sig_type=std_logic lab=vss}
T {second stage: gm5 = 3 mS at 250
uA, above 2 gm1 CL/Cc; VGS5 = VGS3} 1020 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -250 0 0 {name=M9
l=1u
w=200u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 -280 740 -310 {lab=a}
C {devices/lab_pin.sym} 740 -310 3 0 {name=l37 sig_type=std_logic lab=a}
N 740 -220 740 -190 {lab=nz}
C {devices/lab_pin.sym} 740 -190 1 0 {name=l38 sig_type=std_logic lab=nz}
N 700 -250 680 -250 {lab=g9}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l39 sig_type=std_logic lab=g9}
N 740 -250 760 -250 {lab=vss}
C {devices/lab_pin.sym} 760 -250 2 0 {name=l40 sig_type=std_logic lab=vss}
T {nulling: triode, VGS9 = VGS10; W9
= 0.8 W5 gives Rz gm5 = 1 in both
modes (simulated)} 780 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -250 0 0 {name=Cc
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
N 1360 -280 1360 -300 {lab=nz}
C {devices/lab_pin.sym} 1360 -300 3 0 {name=l41 sig_type=std_logic lab=nz}
N 1360 -220 1360 -200 {lab=out}
C {devices/lab_pin.sym} 1360 -200 1 0 {name=l42 sig_type=std_logic lab=out}
T {Cc = 3 pF: GBW = gm1/(2 pi Cc) =
13 MHz; bottom plate on out} 1390 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -500 0 0 {name=M12
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1860 -470 1860 -440 {lab=g9}
C {devices/lab_pin.sym} 1860 -440 1 0 {name=l43 sig_type=std_logic lab=g9}
N 1860 -530 1860 -560 {lab=vddh}
C {devices/lab_pin.sym} 1860 -560 3 0 {name=l44 sig_type=std_logic lab=vddh}
N 1820 -500 1800 -500 {lab=vbp}
C {devices/lab_pin.sym} 1800 -500 0 0 {name=l45 sig_type=std_logic lab=vbp}
N 1860 -500 1880 -500 {lab=vddh}
C {devices/lab_pin.sym} 1880 -500 2 0 {name=l46 sig_type=std_logic lab=vddh}
T {replica feed: 2 units, I12 =
I6/12.5} 1900 -550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -250 0 0 {name=M10
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1860 -280 1860 -310 {lab=g9}
C {devices/lab_pin.sym} 1860 -310 3 0 {name=l47 sig_type=std_logic lab=g9}
N 1860 -220 1860 -190 {lab=rep}
C {devices/lab_pin.sym} 1860 -190 1 0 {name=l48 sig_type=std_logic lab=rep}
N 1820 -250 1800 -250 {lab=g9}
C {devices/lab_pin.sym} 1800 -250 0 0 {name=l49 sig_type=std_logic lab=g9}
N 1860 -250 1880 -250 {lab=vss}
C {devices/lab_pin.sym} 1880 -250 2 0 {name=l50 sig_type=std_logic lab=vss}
T {replica diode: M11's size, so
VGS10 follows M5's overdrive} 1900 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -50 0 0 {name=M11
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1860 -80 1860 -110 {lab=rep}
C {devices/lab_pin.sym} 1860 -110 3 0 {name=l51 sig_type=std_logic lab=rep}
N 1860 -20 1860 10 {lab=vss}
C {devices/lab_pin.sym} 1860 10 1 0 {name=l52 sig_type=std_logic lab=vss}
N 1820 -50 1800 -50 {lab=rep}
C {devices/lab_pin.sym} 1800 -50 0 0 {name=l53 sig_type=std_logic lab=rep}
N 1860 -50 1880 -50 {lab=vss}
C {devices/lab_pin.sym} 1880 -50 2 0 {name=l54 sig_type=std_logic lab=vss}
T {replica of M5: 2 of its 25 fingers
at I6/12.5, so VGS11 = VGS5} 1900 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 150 0 0 {name=Mpark
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1380 120 1380 90 {lab=a}
C {devices/lab_pin.sym} 1380 90 3 0 {name=l55 sig_type=std_logic lab=a}
N 1380 180 1380 210 {lab=rep}
C {devices/lab_pin.sym} 1380 210 1 0 {name=l56 sig_type=std_logic lab=rep}
N 1340 150 1320 150 {lab=park}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l57 sig_type=std_logic lab=park}
N 1380 150 1400 150 {lab=vss}
C {devices/lab_pin.sym} 1400 150 2 0 {name=l58 sig_type=std_logic lab=vss}
T {park: node A on the replica, M5 at
its quiescent current while out is
precharged} 1420 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 150 0 0 {name=Mpd
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 120 740 90 {lab=a}
C {devices/lab_pin.sym} 740 90 3 0 {name=l59 sig_type=std_logic lab=a}
N 740 180 740 210 {lab=vss}
C {devices/lab_pin.sym} 740 210 1 0 {name=l60 sig_type=std_logic lab=vss}
N 700 150 680 150 {lab=pd}
C {devices/lab_pin.sym} 680 150 0 0 {name=l61 sig_type=std_logic lab=pd}
N 740 150 760 150 {lab=vss}
C {devices/lab_pin.sym} 760 150 2 0 {name=l62 sig_type=std_logic lab=vss}
T {power-down: node A to vss, M5 off,
out floats} 780 100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cw1
model=cparasitic
C=20f
spiceprefix=X
}
N 0 370 0 350 {lab=a}
C {devices/lab_pin.sym} 0 350 3 0 {name=l63 sig_type=std_logic lab=a}
N 0 430 0 450 {lab=vss}
C {devices/lab_pin.sym} 0 450 1 0 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 30 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=Cw2
model=cparasitic
C=10f
spiceprefix=X
}
N 240 370 240 350 {lab=nz}
C {devices/lab_pin.sym} 240 350 3 0 {name=l65 sig_type=std_logic lab=nz}
N 240 430 240 450 {lab=vss}
C {devices/lab_pin.sym} 240 450 1 0 {name=l66 sig_type=std_logic lab=vss}
T {estimated wire load} 270 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=Cw3
model=cparasitic
C=50f
spiceprefix=X
}
N 480 370 480 350 {lab=out}
C {devices/lab_pin.sym} 480 350 3 0 {name=l67 sig_type=std_logic lab=out}
N 480 430 480 450 {lab=vss}
C {devices/lab_pin.sym} 480 450 1 0 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire load} 510 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=Cw4
model=cparasitic
C=30f
spiceprefix=X
}
N 720 370 720 350 {lab=vbp}
C {devices/lab_pin.sym} 720 350 3 0 {name=l69 sig_type=std_logic lab=vbp}
N 720 430 720 450 {lab=vss}
C {devices/lab_pin.sym} 720 450 1 0 {name=l70 sig_type=std_logic lab=vss}
T {estimated wire load} 750 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=Mcut
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -730 3 0 {name=l90 sig_type=std_logic lab=tail_feed}
C {devices/lab_pin.sym} 420 -670 1 0 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l92 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 420 -700 2 0 {name=l93 sig_type=std_logic lab=vddh}
T {tail cut while parked: with no pair current
the first stage cannot pull node A off the
replica; 16u/0.45u is sized to drop about
10 mV at I7 (estimate, not simulated)} 460 -750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -900 0 0 {name=Moff9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -930 3 0 {name=l94 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 420 -870 1 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l96 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 -900 2 0 {name=l97 sig_type=std_logic lab=vss}
T {M9 off at power-down: with M9 on, node A's fall
to vss couples through Cc and steps the held line
down by about 0.17 V; with it off the step is 10 mV} 460 -950 0 0 0.25 0.25 {}
