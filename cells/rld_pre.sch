v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Precharge switch} 0 -460 0 0 0.5 0.5 {}
C {iopin.sym} 0 -360 0 1 {name=p1 lab=vddh}
C {iopin.sym} 0 -330 0 1 {name=p2 lab=vss}
C {iopin.sym} 200 -360 0 0 {name=p3 lab=a}
C {iopin.sym} 200 -330 0 0 {name=p4 lab=b}
C {ipin.sym} 400 -360 0 0 {name=p5 lab=on}
C {ipin.sym} 400 -330 0 0 {name=p6 lab=on_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=on}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=on_b}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vddh}
T {Ron at most 300 ohm over 0.8-1.6 V at 2.97 V: NMOS 20/0.45
and PMOS 40/0.4 in parallel give 86-193 ohm at ss, -40 C
and 143-255 ohm at ss, 85 C, so (1 kohm + Ron) x 10 pF
stays near 12 ns. Minimum lengths keep the gate charge,
and so the step left at turn-off, low.} 150 -180 0 0 0.2 0.2 {}
