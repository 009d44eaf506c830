v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: iref mirrored into a replica of each biased device} -200 -960 0 0 0.4 0.4 {}

C {devices/iopin.sym} -200 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 220 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 4050 -360 0 0 {name=p4 lab=vg}
C {devices/opin.sym} 4050 -320 0 0 {name=p5 lab=vcg}
C {devices/opin.sym} 4050 -280 0 0 {name=p6 lab=vmir}
C {devices/opin.sym} 4050 -240 0 0 {name=p7 lab=vlo}
C {devices/opin.sym} 4050 -200 0 0 {name=p8 lab=vq}
C {devices/opin.sym} 4050 -160 0 0 {name=p9 lab=vsf}

N -200 -800 3800 -800 {lab=vdd}
N -200 500 3800 500 {lab=vss}

T {NMOS copies of iref} -180 150 0 0 0.3 0.3 {}
N -200 220 2620 220 {lab=iref}

C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=Mn0
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 100 270 100 220 {lab=iref}
N 60 300 20 300 {lab=iref}
N 20 300 20 220 {lab=iref}
N 100 330 100 500 {lab=vss}
N 100 300 160 300 {lab=vss}
N 160 300 160 500 {lab=vss}
T {takes iref, long
channel for matching} 220 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=Mn2
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 480 300 440 300 {lab=iref}
N 440 300 440 220 {lab=iref}
N 520 330 520 500 {lab=vss}
N 520 300 580 300 {lab=vss}
N 580 300 580 500 {lab=vss}
T {1:1 copy into the
cascode bias diode} 640 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 920 300 0 0 {name=Mn1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 900 300 860 300 {lab=iref}
N 860 300 860 220 {lab=iref}
N 940 330 940 500 {lab=vss}
N 940 300 1000 300 {lab=vss}
N 1000 300 1000 500 {lab=vss}
T {1:1 copy into the
PMOS reference} 1060 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 0 {name=Mnl
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2660 300 2620 300 {lab=iref}
N 2620 300 2620 220 {lab=iref}
N 2700 330 2700 500 {lab=vss}
N 2700 300 2760 300 {lab=vss}
N 2760 300 2760 500 {lab=vss}
T {1:1 copy through Rlo} 2820 280 0 0 0.2 0.2 {}

T {PMOS reference} 420 -870 0 0 0.3 0.3 {}
N 860 -600 3460 -600 {lab=pb}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l1 sig_type=std_logic lab=pb}
N 460 -420 3480 -420 {lab=pc}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l2 sig_type=std_logic lab=pc}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -680 0 0 {name=Mpc0
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 520 -800 520 -710 {lab=vdd}
N 520 -680 580 -680 {lab=vdd}
N 580 -680 580 -800 {lab=vdd}
N 480 -680 460 -680 {lab=pc}
N 460 -680 460 -420 {lab=pc}
N 520 -650 520 -420 {lab=pc}
N 520 -420 520 270 {lab=pc}
T {an eighth of Mp0, shares
the headroom between
mirror and cascode} 640 -710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 920 -680 0 0 {name=Mp0
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 940 -800 940 -710 {lab=vdd}
N 940 -680 1000 -680 {lab=vdd}
N 1000 -680 1000 -800 {lab=vdd}
N 900 -680 860 -680 {lab=pb}
N 860 -680 860 -600 {lab=pb}
N 940 -650 940 -600 {lab=pb}
N 940 -600 940 270 {lab=pb}
T {PMOS reference, 50 uA, a diode
so that it stays saturated
at ff, 1.08 V, 85 C} 1060 -710 0 0 0.2 0.2 {}

T {LNA replica} 1300 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -680 0 0 {name=Mpg
l=1u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1360 -800 1360 -710 {lab=vdd}
N 1360 -680 1420 -680 {lab=vdd}
N 1420 -680 1420 -800 {lab=vdd}
N 1320 -680 1280 -680 {lab=pb}
N 1280 -680 1280 -600 {lab=pb}
N 1360 -650 1360 -380 {lab=rg}
N 1360 -380 1360 -320 {lab=rg}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l4 sig_type=std_logic lab=rg}
T {83 uA into the LNA replica,
4.0 mA in M1 at typical} 1480 -710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -200 0 0 {name=Mrg
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1360 -320 1360 -230 {lab=rg}
N 1320 -200 1280 -200 {lab=rg}
N 1280 -200 1280 -280 {lab=rg}
N 1280 -280 1360 -280 {lab=rg}
N 1360 -200 1440 -200 {lab=vss}
C {devices/lab_pin.sym} 1440 -200 0 1 {name=l5 sig_type=std_logic lab=vss}
N 1360 -170 1360 500 {lab=vss}
T {one M1 finger, 1:48} 1370 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1480 -290 0 0 {name=Rgf
w=0.5u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1360 -320 1480 -320 {lab=rg}
N 1480 -260 1480 -180 {lab=vg}
N 1480 -180 1580 -180 {lab=vg}
N 1580 -180 1670 -180 {lab=vg}
N 1670 -180 1670 -130 {lab=vg}
C {devices/lab_wire.sym} 1580 -180 0 0 {name=l6 sig_type=std_logic lab=vg}
T {isolates the
replica from vg} 1495 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1670 -100 0 0 {name=Cbg
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 1670 -70 1670 500 {lab=vss}
T {1.4 pF on every
bias net} 1685 -40 0 0 0.2 0.2 {}

T {M5 replica} 1800 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -680 0 0 {name=Mpv
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1860 -800 1860 -710 {lab=vdd}
N 1860 -680 1920 -680 {lab=vdd}
N 1920 -680 1920 -800 {lab=vdd}
N 1820 -680 1780 -680 {lab=pb}
N 1780 -680 1780 -600 {lab=pb}
N 1860 -650 1860 -320 {lab=vcg}
T {50 uA into the M5 replica} 1980 -710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -200 0 0 {name=Mrc
l=0.13u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1860 -320 1860 -230 {lab=vcg}
N 1820 -200 1780 -200 {lab=vcg}
N 1780 -200 1780 -280 {lab=vcg}
N 1780 -280 1860 -280 {lab=vcg}
N 1860 -200 1940 -200 {lab=vss}
C {devices/lab_pin.sym} 1940 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 1860 -170 1860 -110 {lab=sc}
N 1860 -110 1860 -50 {lab=sc}
C {devices/lab_pin.sym} 1860 -110 0 1 {name=l8 sig_type=std_logic lab=sc}
T {one M5 finger, 1:10} 1870 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1860 -20 0 0 {name=Rc
w=1u
l=18u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1860 10 1860 500 {lab=vss}
T {4.7 kohm, puts X near
0.28 V and keeps the vcg
source saturated at cold} 1875 45 0 0 0.2 0.2 {}

N 1860 -320 2010 -320 {lab=vcg}
N 2010 -320 2090 -320 {lab=vcg}
N 2090 -320 2090 -130 {lab=vcg}
C {devices/lab_wire.sym} 2010 -320 0 0 {name=l9 sig_type=std_logic lab=vcg}
C {sg13g2_pr/cap_cmim.sym} 2090 -100 0 0 {name=Cbc
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 2090 -70 2090 500 {lab=vss}
T {holds the M5 gate
still, common gate} 2105 -40 0 0 0.2 0.2 {}

T {M1m replica} 2220 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -680 0 0 {name=Mpm
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2280 -800 2280 -710 {lab=vdd}
N 2280 -680 2340 -680 {lab=vdd}
N 2340 -680 2340 -800 {lab=vdd}
N 2240 -680 2200 -680 {lab=pb}
N 2200 -680 2200 -600 {lab=pb}
N 2280 -650 2280 -560 {lab=pm}
N 2280 -560 2280 -530 {lab=pm}
C {devices/lab_pin.sym} 2280 -560 0 1 {name=l10 sig_type=std_logic lab=pm}
T {50 uA into the
M1m replica} 2400 -710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -500 0 0 {name=Mpmc
l=0.5u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2280 -500 2340 -500 {lab=vdd}
N 2340 -500 2340 -680 {lab=vdd}
N 2240 -500 2220 -500 {lab=pc}
N 2220 -500 2220 -420 {lab=pc}
N 2280 -470 2280 -320 {lab=vmir}
T {cascode} 2400 -530 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -200 0 0 {name=Mrm
l=0.13u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2280 -320 2280 -230 {lab=vmir}
N 2240 -200 2200 -200 {lab=vmir}
N 2200 -200 2200 -280 {lab=vmir}
N 2200 -280 2280 -280 {lab=vmir}
N 2280 -200 2360 -200 {lab=vss}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
N 2280 -170 2280 500 {lab=vss}
T {one M1m finger, 1:10} 2290 -150 0 0 0.2 0.2 {}

N 2280 -320 2430 -320 {lab=vmir}
N 2430 -320 2510 -320 {lab=vmir}
N 2510 -320 2510 -130 {lab=vmir}
C {devices/lab_wire.sym} 2430 -320 0 0 {name=l12 sig_type=std_logic lab=vmir}
C {sg13g2_pr/cap_cmim.sym} 2510 -100 0 0 {name=Cbm
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 2510 -70 2510 500 {lab=vss}
T {bypass} 2525 -40 0 0 0.2 0.2 {}

T {quad common mode} 2640 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2700 -680 0 0 {name=Rlo
w=1u
l=4.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2700 -800 2700 -710 {lab=vdd}
N 2700 -650 2700 -320 {lab=vlo}
N 2700 -320 2700 270 {lab=vlo}
T {about 1.2 kohm,
vlo 60 mV under vdd} 2820 -710 0 0 0.2 0.2 {}

N 2700 -320 2850 -320 {lab=vlo}
N 2850 -320 2930 -320 {lab=vlo}
N 2930 -320 2930 -130 {lab=vlo}
C {devices/lab_wire.sym} 2850 -320 0 0 {name=l13 sig_type=std_logic lab=vlo}
C {sg13g2_pr/cap_cmim.sym} 2930 -100 0 0 {name=Cbl
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 2930 -70 2930 500 {lab=vss}
T {bypass} 2945 -40 0 0 0.2 0.2 {}

T {tail sink replica} 3060 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -680 0 0 {name=Mpq
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3120 -800 3120 -710 {lab=vdd}
N 3120 -680 3180 -680 {lab=vdd}
N 3180 -680 3180 -800 {lab=vdd}
N 3080 -680 3040 -680 {lab=pb}
N 3040 -680 3040 -600 {lab=pb}
N 3120 -650 3120 -320 {lab=vq}
T {50 uA into the
sink replica} 3240 -710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -200 0 0 {name=Mrq
l=0.26u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3120 -320 3120 -230 {lab=vq}
N 3080 -200 3040 -200 {lab=vq}
N 3040 -200 3040 -280 {lab=vq}
N 3040 -280 3120 -280 {lab=vq}
N 3120 -200 3200 -200 {lab=vss}
C {devices/lab_pin.sym} 3200 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
N 3120 -170 3120 -110 {lab=sq}
N 3120 -110 3120 -50 {lab=sq}
C {devices/lab_pin.sym} 3120 -110 0 1 {name=l15 sig_type=std_logic lab=sq}
T {one sink finger, 1:12} 3130 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3120 -20 0 0 {name=Rq
w=1u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3120 10 3120 500 {lab=vss}
T {about 2.6 kohm, degenerates
the replica as Rsa does
the sink} 3135 45 0 0 0.2 0.2 {}

N 3120 -320 3270 -320 {lab=vq}
N 3270 -320 3350 -320 {lab=vq}
N 3350 -320 3350 -130 {lab=vq}
C {devices/lab_wire.sym} 3270 -320 0 0 {name=l16 sig_type=std_logic lab=vq}
C {sg13g2_pr/cap_cmim.sym} 3350 -100 0 0 {name=Cbq
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 3350 -70 3350 500 {lab=vss}
T {bypass} 3365 -40 0 0 0.2 0.2 {}

T {follower sink replica} 3480 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -680 0 0 {name=Mps
l=1u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3540 -800 3540 -710 {lab=vdd}
N 3540 -680 3600 -680 {lab=vdd}
N 3600 -680 3600 -800 {lab=vdd}
N 3500 -680 3460 -680 {lab=pb}
N 3460 -680 3460 -600 {lab=pb}
N 3540 -650 3540 -560 {lab=ps}
N 3540 -560 3540 -530 {lab=ps}
C {devices/lab_pin.sym} 3540 -560 0 1 {name=l17 sig_type=std_logic lab=ps}
T {50 uA into the follower
sink replica} 3660 -710 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -500 0 0 {name=Mpsc
l=0.5u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 3540 -500 3600 -500 {lab=vdd}
N 3600 -500 3600 -680 {lab=vdd}
N 3500 -500 3480 -500 {lab=pc}
N 3480 -500 3480 -420 {lab=pc}
N 3540 -470 3540 -320 {lab=vsf}
T {cascode} 3660 -530 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -200 0 0 {name=Mrs
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3540 -320 3540 -230 {lab=vsf}
N 3500 -200 3460 -200 {lab=vsf}
N 3460 -200 3460 -280 {lab=vsf}
N 3460 -280 3540 -280 {lab=vsf}
N 3540 -200 3620 -200 {lab=vss}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
N 3540 -170 3540 500 {lab=vss}
T {one follower sink
finger, 1:5} 3550 -150 0 0 0.2 0.2 {}

N 3540 -320 3690 -320 {lab=vsf}
N 3690 -320 3770 -320 {lab=vsf}
N 3770 -320 3770 -130 {lab=vsf}
C {devices/lab_wire.sym} 3690 -320 0 0 {name=l19 sig_type=std_logic lab=vsf}
C {sg13g2_pr/cap_cmim.sym} 3770 -100 0 0 {name=Cbs
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
N 3770 -70 3770 500 {lab=vss}
T {bypass} 3785 -40 0 0 0.2 0.2 {}
