v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {iwafe_iqmix: the folded micromixer at half current, one of the I/Q pair} -1500 -1320 0 0 0.5 0.5 {}

C {iopin.sym} -1500 -1200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -1500 -280 0 0 {name=p3 lab=rf}
C {ipin.sym} -440 -880 1 0 {name=p4 lab=lop}
C {ipin.sym} -580 -880 1 0 {name=p5 lab=lon}
C {opin.sym} 1100 -980 0 0 {name=p6 lab=outp}
C {opin.sym} 1100 -920 0 0 {name=p7 lab=outn}
C {ipin.sym} -1500 -800 0 0 {name=p8 lab=vcg}
C {ipin.sym} -1500 -760 0 0 {name=p9 lab=vmir}
C {ipin.sym} -1500 -720 0 0 {name=p10 lab=vlo}
C {ipin.sym} -1500 -680 0 0 {name=p11 lab=vq}

N -1500 -1200 -1100 -1200 {lab=vdd}
N -1100 -1200 -620 -1200 {lab=vdd}
N -620 -1200 -60 -1200 {lab=vdd}
N -60 -1200 680 -1200 {lab=vdd}
N -1100 -1200 -1100 -1120 {lab=vdd}
N -620 -1200 -620 -1120 {lab=vdd}
N -60 -1200 -60 -1120 {lab=vdd}
N 680 -1200 680 -1120 {lab=vdd}

N -1500 0 -1100 0 {lab=vss}
N -1100 0 -620 0 {lab=vss}
N -620 0 60 0 {lab=vss}
N 60 0 560 0 {lab=vss}
N -1100 -150 -1100 0 {lab=vss}
N -620 -150 -620 0 {lab=vss}
N 60 -130 60 0 {lab=vss}
N 560 -130 560 0 {lab=vss}

N -1500 -280 -1350 -280 {lab=rf}
C {sg13g2_pr/cap_cmim.sym} -1320 -280 3 0 {name=Cc w=14u l=14u model=cap_cmim spiceprefix=X m=1}
T {0.3 pF, so the pair loads
lna_out as one mixer does} -1480 -360 0 0 0.2 0.2 {}

N -1290 -280 -1100 -280 {lab=x}
N -1100 -350 -1100 -310 {lab=x}
N -1100 -310 -1100 -280 {lab=x}
N -1100 -280 -1100 -210 {lab=x}
N -1100 -310 -840 -310 {lab=x}
C {lab_wire.sym} -1180 -280 0 0 {name=l1 sig_type=std_logic lab=x}

C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -380 0 0 {name=M5 l=0.13u w=35u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 -380 0 0 {name=l2 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -1100 -380 0 1 {name=l3 sig_type=std_logic lab=vss}
T {CG half, 0.25 mA
at gm/Id near 14} -1000 -390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -180 0 1 {name=M1m l=0.13u w=35u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1100 -180 -1100 -150 {lab=vss}
T {RF diode, matches M5
so Rin is near 130 ohm} -1300 -100 0 0 0.2 0.2 {}

N -1060 -180 -960 -180 {lab=gm}
N -960 -180 -840 -180 {lab=gm}
N -840 -180 -660 -180 {lab=gm}
C {lab_wire.sym} -760 -180 0 0 {name=l5 sig_type=std_logic lab=gm}

C {sg13g2_pr/cap_cmim.sym} -840 -280 0 0 {name=Cm w=14u l=14u model=cap_cmim spiceprefix=X m=1}
N -840 -250 -840 -180 {lab=gm}
T {0.3 pF on half
the gate area} -760 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -960 -110 2 0 {name=Rm w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
N -960 -180 -960 -140 {lab=gm}
N -960 -80 -960 -60 {lab=vmir}
C {lab_pin.sym} -960 -60 0 0 {name=l6 sig_type=std_logic lab=vmir}
T {10 kohm, DC from vmir,
still 70 times X} -930 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -640 -180 0 0 {name=M2m l=0.13u w=35u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 -180 -620 -150 {lab=vss}
T {mirror of M1m,
other RF phase} -580 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -1100 -1090 0 0 {name=Rpa w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.9 kohm, the same
0.5 V drop at 0.25 mA} -1080 -1030 0 0 0.2 0.2 {}
N -1100 -1060 -1100 -520 {lab=na}
N -1100 -520 -1100 -410 {lab=na}
C {lab_wire.sym} -1100 -520 0 0 {name=l8 sig_type=std_logic lab=na}

C {sg13g2_pr/rppd.sym} -620 -1090 0 0 {name=Rpb w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rpa} -600 -1030 0 0 0.2 0.2 {}
N -620 -1060 -620 -400 {lab=nb}
N -620 -400 -620 -210 {lab=nb}
C {lab_wire.sym} -620 -400 0 0 {name=l9 sig_type=std_logic lab=nb}

N -1100 -520 -480 -520 {lab=na}
C {sg13g2_pr/cap_cmim.sym} -480 -490 0 0 {name=Cta w=25.5u l=25.5u model=cap_cmim spiceprefix=X m=1}
T {1 pF, 66 ohm into a
tail of twice the impedance} -380 -510 0 0 0.2 0.2 {}
N -480 -460 60 -460 {lab=ta}

N -620 -400 -400 -400 {lab=nb}
C {sg13g2_pr/cap_cmim.sym} -400 -370 0 0 {name=Ctb w=25.5u l=25.5u model=cap_cmim spiceprefix=X m=1}
T {matches Cta} -300 -390 0 0 0.2 0.2 {}
N -400 -340 560 -340 {lab=tb}

N -440 -880 -440 -810 {lab=lop}
C {sg13g2_pr/cap_cmim.sym} -440 -780 0 0 {name=Clp w=8u l=8u model=cap_cmim spiceprefix=X m=1}
N -440 -750 -440 -720 {lab=glp}
T {0.1 pF against the quad gates:
about 0.6 of the swing passes, and
the drivers stay under 3.2 mA} -420 -870 0 0 0.2 0.2 {}
N -580 -880 -580 -730 {lab=lon}
C {sg13g2_pr/cap_cmim.sym} -580 -700 0 0 {name=Cln w=8u l=8u model=cap_cmim spiceprefix=X m=1}
N -580 -670 -580 -640 {lab=gln}
T {matches Clp} -560 -745 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -280 -780 0 0 {name=Rlp w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -810 0 0 {name=l10 sig_type=std_logic lab=vlo}
N -280 -750 -280 -720 {lab=glp}
T {2.6 kohm, 0.4 ns with Clp
and the gates} -260 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -580 2 0 {name=Rln w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -550 0 0 {name=l11 sig_type=std_logic lab=vlo}
N -280 -610 -280 -640 {lab=gln}
T {matches Rlp} -260 -580 0 0 0.2 0.2 {}

N -440 -720 -280 -720 {lab=glp}
N -280 -720 -160 -720 {lab=glp}
N -160 -720 780 -720 {lab=glp}
N -100 -860 -160 -860 {lab=glp}
N -160 -860 -160 -720 {lab=glp}
N 720 -860 780 -860 {lab=glp}
N 780 -860 780 -720 {lab=glp}
C {lab_wire.sym} -200 -720 0 0 {name=l12 sig_type=std_logic lab=glp}

N -580 -640 -280 -640 {lab=gln}
N -280 -640 310 -640 {lab=gln}
N 220 -860 310 -860 {lab=gln}
N 310 -860 400 -860 {lab=gln}
N 310 -860 310 -640 {lab=gln}
C {lab_wire.sym} -200 -640 0 0 {name=l13 sig_type=std_logic lab=gln}

C {sg13g2_pr/sg13_lv_nmos.sym} -80 -860 0 0 {name=Mq1 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -860 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -860 0 1 {name=Mq2 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -860 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -860 0 0 {name=Mq3 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -860 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -860 0 1 {name=Mq4 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -860 0 0 {name=l17 sig_type=std_logic lab=vss}
T {quad: short channel, 10 uA/um at
the 0.15 mA LO crossing} 80 -700 0 0 0.2 0.2 {}

N -60 -830 -60 -780 {lab=ta}
N 180 -830 180 -780 {lab=ta}
N -60 -780 60 -780 {lab=ta}
N 60 -780 180 -780 {lab=ta}
N 60 -780 60 -460 {lab=ta}
N 60 -460 60 -310 {lab=ta}
C {lab_wire.sym} 20 -780 0 0 {name=l18 sig_type=std_logic lab=ta}

N 440 -830 440 -780 {lab=tb}
N 680 -830 680 -780 {lab=tb}
N 440 -780 560 -780 {lab=tb}
N 560 -780 680 -780 {lab=tb}
N 560 -780 560 -340 {lab=tb}
N 560 -340 560 -310 {lab=tb}
C {lab_wire.sym} 520 -780 0 0 {name=l19 sig_type=std_logic lab=tb}

C {sg13g2_pr/rppd.sym} -60 -1090 0 0 {name=Rldp w=1u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {900 ohm at 0.3 mA,
the single mixer's drop} -40 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 -1090 0 0 {name=Rldn w=1u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rldp} 700 -1030 0 0 0.2 0.2 {}

N -60 -1060 -60 -980 {lab=outp}
N -60 -980 -60 -890 {lab=outp}
N 440 -890 440 -980 {lab=outp}
N -60 -980 440 -980 {lab=outp}
N 440 -980 900 -980 {lab=outp}
N 900 -980 1100 -980 {lab=outp}

N 680 -1060 680 -920 {lab=outn}
N 680 -920 680 -890 {lab=outn}
N 180 -890 180 -920 {lab=outn}
N 180 -920 680 -920 {lab=outn}
N 680 -920 900 -920 {lab=outn}
N 900 -920 1100 -920 {lab=outn}

C {sg13g2_pr/cap_cmim.sym} 900 -950 0 0 {name=Cif w=17.7u l=17.7u model=cap_cmim spiceprefix=X m=1}
T {0.45 pF, IF pole
near 190 MHz} 920 -880 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 80 -280 0 1 {name=Mqa l=0.26u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.3 mA, 6 times
the vq replica} -180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -280 0 0 {name=Mqb l=0.26u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -280 0 1 {name=l21 sig_type=std_logic lab=vss}
T {matches Mqa} 680 -250 0 0 0.2 0.2 {}
N 100 -280 310 -280 {lab=vq}
N 310 -280 520 -280 {lab=vq}
N 310 -280 310 -240 {lab=vq}
C {lab_pin.sym} 310 -240 0 0 {name=l22 sig_type=std_logic lab=vq}

N 60 -250 60 -190 {lab=sa}
C {sg13g2_pr/rppd.sym} 60 -160 0 0 {name=Rsa w=6u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 60 -220 0 0 {name=l23 sig_type=std_logic lab=sa}
T {440 ohm, 6 times
the replica's width} -180 -100 0 0 0.2 0.2 {}
N 560 -250 560 -190 {lab=sb}
C {sg13g2_pr/rppd.sym} 560 -160 0 0 {name=Rsb w=6u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 560 -220 0 0 {name=l24 sig_type=std_logic lab=sb}
T {matches Rsa} 680 -100 0 0 0.2 0.2 {}

T {estimated wire loads, until the cell is drawn} 1300 -1320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -1180 0 0 {name=Cwx model=cparasitic C=15f spiceprefix=X}
N 1300 -1210 1300 -1240 {lab=x}
C {lab_pin.sym} 1300 -1240 0 0 {name=l30 sig_type=std_logic lab=x}
N 1300 -1150 1300 -1120 {lab=vss}
C {lab_pin.sym} 1300 -1120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 -1180 0 0 {name=Cwna model=cparasitic C=10f spiceprefix=X}
N 1420 -1210 1420 -1240 {lab=na}
C {lab_pin.sym} 1420 -1240 0 0 {name=l32 sig_type=std_logic lab=na}
N 1420 -1150 1420 -1120 {lab=vss}
C {lab_pin.sym} 1420 -1120 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 -1180 0 0 {name=Cwnb model=cparasitic C=10f spiceprefix=X}
N 1540 -1210 1540 -1240 {lab=nb}
C {lab_pin.sym} 1540 -1240 0 0 {name=l34 sig_type=std_logic lab=nb}
N 1540 -1150 1540 -1120 {lab=vss}
C {lab_pin.sym} 1540 -1120 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 -1180 0 0 {name=Cwta model=cparasitic C=10f spiceprefix=X}
N 1660 -1210 1660 -1240 {lab=ta}
C {lab_pin.sym} 1660 -1240 0 0 {name=l36 sig_type=std_logic lab=ta}
N 1660 -1150 1660 -1120 {lab=vss}
C {lab_pin.sym} 1660 -1120 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 -1180 0 0 {name=Cwtb model=cparasitic C=10f spiceprefix=X}
N 1780 -1210 1780 -1240 {lab=tb}
C {lab_pin.sym} 1780 -1240 0 0 {name=l38 sig_type=std_logic lab=tb}
N 1780 -1150 1780 -1120 {lab=vss}
C {lab_pin.sym} 1780 -1120 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -1180 0 0 {name=Cwglp model=cparasitic C=20f spiceprefix=X}
N 1900 -1210 1900 -1240 {lab=glp}
C {lab_pin.sym} 1900 -1240 0 0 {name=l40 sig_type=std_logic lab=glp}
N 1900 -1150 1900 -1120 {lab=vss}
C {lab_pin.sym} 1900 -1120 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -1180 0 0 {name=Cwgln model=cparasitic C=20f spiceprefix=X}
N 2020 -1210 2020 -1240 {lab=gln}
C {lab_pin.sym} 2020 -1240 0 0 {name=l42 sig_type=std_logic lab=gln}
N 2020 -1150 2020 -1120 {lab=vss}
C {lab_pin.sym} 2020 -1120 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 -1180 0 0 {name=Cwoutp model=cparasitic C=15f spiceprefix=X}
N 2140 -1210 2140 -1240 {lab=outp}
C {lab_pin.sym} 2140 -1240 0 0 {name=l44 sig_type=std_logic lab=outp}
N 2140 -1150 2140 -1120 {lab=vss}
C {lab_pin.sym} 2140 -1120 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 -1180 0 0 {name=Cwoutn model=cparasitic C=15f spiceprefix=X}
N 2260 -1210 2260 -1240 {lab=outn}
C {lab_pin.sym} 2260 -1240 0 0 {name=l46 sig_type=std_logic lab=outn}
N 2260 -1150 2260 -1120 {lab=vss}
C {lab_pin.sym} 2260 -1120 0 0 {name=l47 sig_type=std_logic lab=vss}
