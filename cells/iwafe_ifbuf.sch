v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF source followers} 40 -410 0 0 0.3 0.3 {}

C {devices/iopin.sym} 60 -340 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -200 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 60 -110 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 960 -80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 960 -20 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 60 100 0 0 {name=p7 lab=vsf}

N 60 -340 660 -340 {lab=vdd}
N 60 240 740 240 {lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Msp
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -340 220 -230 {lab=vdd}
N 60 -200 180 -200 {lab=inp}
N 220 -170 220 -80 {lab=outp}
N 220 -200 300 -200 {lab=vss}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l1 sig_type=std_logic lab=vss}
T {Wide and long for gm near 5 mS
and a low Vgs, which keeps
headroom at the cold corner} 290 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mkp
l=0.5u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -80 220 70 {lab=outp}
N 60 100 180 100 {lab=vsf}
N 220 130 220 240 {lab=vss}
N 220 100 300 100 {lab=vss}
N 300 100 300 240 {lab=vss}
T {0.25 mA, five times
the vsf replica} 320 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=Msn
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 -340 660 -230 {lab=vdd}
N 60 -110 540 -110 {lab=inn}
N 540 -110 540 -200 {lab=inn}
N 540 -200 620 -200 {lab=inn}
N 660 -170 660 -20 {lab=outn}
N 660 -200 740 -200 {lab=vss}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {Matches Msp} 730 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=Mkn
l=0.5u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 -20 660 70 {lab=outn}
N 660 130 660 240 {lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l4 sig_type=std_logic lab=vsf}
N 660 100 740 100 {lab=vss}
N 740 100 740 240 {lab=vss}
T {Matches Mkp} 760 140 0 0 0.2 0.2 {}

N 220 -80 960 -80 {lab=outp}
N 660 -20 960 -20 {lab=outn}
