v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VDDL detector} 0 -760 0 0 0.5 0.5 {}
C {iopin.sym} 0 -660 0 1 {name=p1 lab=vddh}
C {iopin.sym} 0 -630 0 1 {name=p2 lab=vddl}
C {iopin.sym} 0 -600 0 1 {name=p3 lab=vss}
C {opin.sym} 200 -660 0 0 {name=p4 lab=absent}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MP1
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=vddh}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MP2
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -350 0 0 {name=l5 lab=vddl}
C {lab_pin.sym} 20 -380 0 1 {name=l6 lab=s1}
C {lab_pin.sym} 20 -320 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 20 -350 0 1 {name=l8 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP3
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=vddl}
C {lab_pin.sym} 20 -280 0 1 {name=l10 lab=s2}
C {lab_pin.sym} 20 -220 0 1 {name=l11 lab=s3}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP4
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=vddl}
C {lab_pin.sym} 20 -180 0 1 {name=l14 lab=s3}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=s4}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MP5
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -450 0 0 {name=l17 lab=vddl}
C {lab_pin.sym} 320 -480 0 1 {name=l18 lab=s4}
C {lab_pin.sym} 320 -420 0 1 {name=l19 lab=s5}
C {lab_pin.sym} 320 -450 0 1 {name=l20 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -350 0 0 {name=MP6
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -350 0 0 {name=l21 lab=vddl}
C {lab_pin.sym} 320 -380 0 1 {name=l22 lab=s5}
C {lab_pin.sym} 320 -320 0 1 {name=l23 lab=s6}
C {lab_pin.sym} 320 -350 0 1 {name=l24 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MP7
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -250 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 320 -280 0 1 {name=l26 lab=s6}
C {lab_pin.sym} 320 -220 0 1 {name=l27 lab=s7}
C {lab_pin.sym} 320 -250 0 1 {name=l28 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP8
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 0 {name=l29 lab=vddl}
C {lab_pin.sym} 320 -180 0 1 {name=l30 lab=s7}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=absent}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=vddh}
T {Pull-up stack, 8 x 0.3/30 (one 0.3/240 device):
about 0.06 uA at ff, 85 C, 3.63 V with VDDL 1.08 V,
against 0.1 uA of the power-down budget} 450 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l33 lab=vddl}
C {lab_pin.sym} 320 70 0 1 {name=l34 lab=absent}
C {lab_pin.sym} 320 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l36 lab=vss}
T {Pull-down: 0.5/0.45 sinks tens of uA at VDDL 1.08 V,
so absent stays within a few mV of vss at every corner} 450 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=C1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -330 0 1 {name=l37 lab=absent}
C {lab_pin.sym} 700 -270 0 1 {name=l38 lab=vddh}
T {Coupling to VDDH, about 0.3 pF (14 x 14 um MIM)
against about 0.1 pF on absent: absent follows a
VDDH ramp at once when VDDL is absent, before the
latches can settle on. Bottom plate on vddh.} 750 -360 0 0 0.2 0.2 {}
