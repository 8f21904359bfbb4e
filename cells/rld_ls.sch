v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, 1.2 V to 3.3 V} 0 -560 0 0 0.5 0.5 {}
C {iopin.sym} 0 -460 0 1 {name=p1 lab=vddh}
C {iopin.sym} 0 -430 0 1 {name=p2 lab=vddl}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=vss}
C {ipin.sym} 200 -460 0 0 {name=p4 lab=in}
C {opin.sym} 300 -460 0 0 {name=p5 lab=out}
C {opin.sym} 300 -430 0 0 {name=p6 lab=out_b}
C {ipin.sym} 200 -430 0 0 {name=p7 lab=absent}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vddl}
T {VDDL inverter for in_b
drives one 2 um hv gate} -100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=in_b}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=n}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=vddh}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP2
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 620 -230 0 1 {name=l14 lab=vddh}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=n}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vddh}
T {Long, weak latch loads: beta_n/beta_p about 300
(2/0.45 against 0.3/5, linear-region slope at ss, -40 C),
so the latch still flips at VDDL 0.8 V under VDDH 3.63 V;
5-9 uA of pull-up keeps the slow edge under 10 ns} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=in}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=in_b}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=n}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {Pull-downs on VDDL levels: 2 um, not wider,
so the cell leaks about 0.2 nA at ff, 85 C} 300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l25 lab=absent}
C {lab_pin.sym} 620 270 0 1 {name=l26 lab=n}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vss}
T {Clamp while VDDL is absent: n low, so out low
and out_b high; gate at VDDH beats the 0.3/5 load} 600 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPX
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -200 0 0 {name=l45 lab=n}
C {lab_pin.sym} 920 -230 0 1 {name=l46 lab=vddh}
C {lab_pin.sym} 920 -170 0 1 {name=l47 lab=x}
C {lab_pin.sym} 920 -200 0 1 {name=l48 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MNX
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l49 lab=n}
C {lab_pin.sym} 920 70 0 1 {name=l50 lab=x}
C {lab_pin.sym} 920 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l52 lab=vss}
T {Both outputs follow n, so the switch's NMOS and
PMOS turn off together and their charge partly
cancels; the small inverter adds about 0.3 ns} 850 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPOB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -200 0 0 {name=l37 lab=n}
C {lab_pin.sym} 1220 -230 0 1 {name=l38 lab=vddh}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=out_b}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNOB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l41 lab=n}
C {lab_pin.sym} 1220 70 0 1 {name=l42 lab=out_b}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MPO
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -200 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1520 -230 0 1 {name=l30 lab=vddh}
C {lab_pin.sym} 1520 -170 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1520 -200 0 1 {name=l32 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MNO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 100 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1520 70 0 1 {name=l34 lab=out}
C {lab_pin.sym} 1520 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l36 lab=vss}
T {Output inverters: 2/0.4 and 1/0.45 drive the
precharge gates (about 0.15 pF with wire) in 1-2 ns} 1200 180 0 0 0.2 0.2 {}
