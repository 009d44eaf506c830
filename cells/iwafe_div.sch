v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {iwafe_div: divide-by-two for the I/Q pair, CML latches with clock-device tails, one CML buffer a phase} -200 -1120 0 0 0.5 0.5 {}

C {iopin.sym} -200 -1040 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -1000 0 1 {name=p2 lab=vss}
C {ipin.sym} 1300 -330 0 0 {name=p3 lab=lo2p}
C {ipin.sym} 1300 -130 0 0 {name=p4 lab=lo2n}
C {opin.sym} 3740 -640 0 0 {name=p5 lab=lip}
C {opin.sym} 3540 -640 0 1 {name=p6 lab=lin}
C {opin.sym} 3740 -140 0 0 {name=p7 lab=lqp}
C {opin.sym} 3540 -140 0 1 {name=p8 lab=lqn}
C {ipin.sym} -200 0 0 0 {name=p9 lab=vsf}

T {bias from vsf} -180 -180 0 0 0.3 0.3 {}
N -200 0 -100 0 {lab=vsf}
C {sg13g2_pr/rppd.sym} -70 0 3 0 {name=Rf w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm with Cf, a 33 MHz pole
keeps the clock off vsf} -160 40 0 0 0.2 0.2 {}
N -40 0 0 0 {lab=vsfl}
N 0 0 100 0 {lab=vsfl}
N 100 0 200 0 {lab=vsfl}
N 0 0 0 30 {lab=vsfl}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=Cf w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 90 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=vsfl}

C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=Mref l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {copy of the vsf
replica, 50 uA} 260 20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 -900 0 0 {name=Mpref l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -930 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -900 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {PMOS diode
for the 50 uA} 100 -1060 0 0 0.2 0.2 {}
N 240 -870 240 -820 {lab=pref}
N 240 -820 240 -30 {lab=pref}
N 160 -820 240 -820 {lab=pref}
N 160 -960 160 -820 {lab=pref}
N 160 -960 200 -960 {lab=pref}
N 200 -960 200 -900 {lab=pref}
N 200 -960 380 -960 {lab=pref}
N 380 -960 580 -960 {lab=pref}
N 580 -960 780 -960 {lab=pref}
N 380 -960 380 -900 {lab=pref}
N 580 -960 580 -900 {lab=pref}
N 780 -960 780 -900 {lab=pref}
C {lab_wire.sym} 290 -960 0 0 {name=l7 sig_type=std_logic lab=pref}

T {clock replica} 330 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=Mpc l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -900 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 420 -870 420 -760 {lab=vck}
N 420 -760 420 -700 {lab=vck}
N 360 -760 420 -760 {lab=vck}
N 360 -760 360 -670 {lab=vck}
N 360 -670 380 -670 {lab=vck}
N 420 -760 480 -760 {lab=vck}
N 480 -760 480 -730 {lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -670 0 0 {name=Mrc l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -640 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -670 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 -700 0 0 {name=Cck w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 480 -670 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -760 0 1 {name=l13 sig_type=std_logic lab=vck}
T {25 uA into one 3 um finger
of the clock devices, so each
carries 0.2 mA at the crossing} 300 -600 0 0 0.2 0.2 {}

T {buffer tail replicas} 540 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=Mpi l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -900 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 620 -870 620 -760 {lab=vti}
N 620 -760 620 -700 {lab=vti}
N 560 -760 620 -760 {lab=vti}
N 560 -760 560 -670 {lab=vti}
N 560 -670 580 -670 {lab=vti}
N 620 -760 680 -760 {lab=vti}
N 680 -760 680 -730 {lab=vti}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -670 0 0 {name=Mri l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -640 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -670 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -700 0 0 {name=Cti w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 680 -670 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -760 0 1 {name=l19 sig_type=std_logic lab=vti}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=Mpq l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -900 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 820 -870 820 -760 {lab=vtq}
N 820 -760 820 -700 {lab=vtq}
N 760 -760 820 -760 {lab=vtq}
N 760 -760 760 -670 {lab=vtq}
N 760 -670 780 -670 {lab=vtq}
N 820 -760 880 -760 {lab=vtq}
N 880 -760 880 -730 {lab=vtq}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -670 0 0 {name=Mrq l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -640 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -670 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 -700 0 0 {name=Ctq w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 880 -670 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -760 0 1 {name=l25 sig_type=std_logic lab=vtq}
T {25 uA into one finger of
a 54-finger tail, 1.35 mA each;
their own replicas, so the
tails need no degeneration} 540 -600 0 0 0.2 0.2 {}

T {buffer gate bias} 960 -320 0 0 0.2 0.2 {}
N 100 0 100 100 {lab=vsfl}
N 100 100 1000 100 {lab=vsfl}
N 1000 100 1000 0 {lab=vsfl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=Mbb l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1040 -30 1040 -90 {lab=vbb}
N 1040 -90 1040 -120 {lab=vbb}
N 1040 -90 1140 -90 {lab=vbb}
N 1140 -90 1200 -90 {lab=vbb}
C {sg13g2_pr/rppd.sym} 1040 -150 0 0 {name=Rbb w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -180 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1140 -60 0 0 {name=Cbb w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -90 0 1 {name=l30 sig_type=std_logic lab=vbb}
T {25 uA through 4.7 kohm holds the
buffer gates 0.12 V under vdd, so
the buffer tails keep their margin
at cold whatever the latch level} 1060 40 0 0 0.2 0.2 {}

T {clock inputs} 1320 -460 0 0 0.3 0.3 {}
N 1300 -330 1340 -330 {lab=lo2p}
C {sg13g2_pr/cap_cmim.sym} 1370 -330 3 0 {name=Ccp w=14u l=14u model=cap_cmim spiceprefix=X m=1}
N 1400 -330 1500 -330 {lab=ckp}
N 1500 -330 1600 -330 {lab=ckp}
N 1500 -360 1500 -330 {lab=ckp}
C {sg13g2_pr/rppd.sym} 1500 -390 0 0 {name=Rcp w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -420 0 0 {name=l31 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1600 -330 0 1 {name=l32 sig_type=std_logic lab=ckp}
N 1300 -130 1340 -130 {lab=lo2n}
C {sg13g2_pr/cap_cmim.sym} 1370 -130 3 0 {name=Ccn w=14u l=14u model=cap_cmim spiceprefix=X m=1}
N 1400 -130 1500 -130 {lab=ckn}
N 1500 -130 1600 -130 {lab=ckn}
N 1500 -160 1500 -130 {lab=ckn}
C {sg13g2_pr/rppd.sym} 1500 -190 0 0 {name=Rcn w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -220 0 0 {name=l33 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1600 -130 0 1 {name=l34 sig_type=std_logic lab=ckn}
T {0.3 pF coupling, 10 kohm from vck:
3 ns, and the clock's DC is
that of the clock replica} 1320 -60 0 0 0.2 0.2 {}

T {master latch, gives I} 1960 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2000 -700 0 0 {name=Rm1 w=0.5u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -730 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 -700 0 0 {name=Rm2 w=0.5u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -730 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1.8 kohm loads set the
swing, about 0.4 V a side
at the on current} 2060 -790 0 0 0.2 0.2 {}
N 2000 -670 2000 -650 {lab=mp}
N 2000 -650 2000 -600 {lab=mp}
N 2400 -670 2400 -640 {lab=mn}
N 2400 -640 2400 -600 {lab=mn}
N 2000 -600 2100 -600 {lab=mp}
N 2300 -600 2400 -600 {lab=mn}
C {lab_wire.sym} 2050 -600 0 0 {name=l37 sig_type=std_logic lab=mp}
C {lab_wire.sym} 2350 -600 0 0 {name=l38 sig_type=std_logic lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -570 0 0 {name=Md1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -570 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1940 -570 1960 -570 {lab=sp}
C {lab_pin.sym} 1940 -570 0 0 {name=l40 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -570 0 1 {name=Mh1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -570 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -570 0 0 {name=Mh2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -570 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -570 0 1 {name=Md2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -570 0 0 {name=l43 sig_type=std_logic lab=vss}
N 2440 -570 2460 -570 {lab=sn}
C {lab_pin.sym} 2460 -570 0 1 {name=l44 sig_type=std_logic lab=sn}
T {data pair twice the hold
pair, so it tracks at 4.96 GHz} 1860 -500 0 0 0.2 0.2 {}
N 2140 -570 2180 -570 {lab=mn}
N 2180 -570 2180 -640 {lab=mn}
N 2180 -640 2400 -640 {lab=mn}
N 2260 -570 2220 -570 {lab=mp}
N 2220 -570 2220 -650 {lab=mp}
N 2220 -650 2000 -650 {lab=mp}
N 2100 -540 2100 -500 {lab=hm}
N 2300 -540 2300 -500 {lab=hm}
N 2100 -500 2200 -500 {lab=hm}
N 2200 -500 2300 -500 {lab=hm}
N 2200 -500 2200 -400 {lab=hm}
C {lab_wire.sym} 2200 -450 0 0 {name=l45 sig_type=std_logic lab=hm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -370 0 0 {name=Mhm l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -340 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -370 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2140 -370 2160 -370 {lab=ckn}
C {lab_pin.sym} 2140 -370 0 0 {name=l48 sig_type=std_logic lab=ckn}
N 2000 -540 2000 -320 {lab=tm}
N 2000 -320 2000 -300 {lab=tm}
N 2400 -540 2400 -320 {lab=tm}
N 2400 -320 2000 -320 {lab=tm}
C {lab_wire.sym} 2300 -320 0 0 {name=l49 sig_type=std_logic lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -270 0 0 {name=Mtm l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -240 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -270 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1940 -270 1960 -270 {lab=ckp}
C {lab_pin.sym} 1940 -270 0 0 {name=l52 sig_type=std_logic lab=ckp}
T {clock devices are the tails: no room
for a sink under them at cold; 8 fingers
of the clock replica for the data pair,
5 for the hold pair, so hm keeps its Vds} 2060 -250 0 0 0.2 0.2 {}

T {slave latch, gives Q} 2660 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2700 -700 0 0 {name=Rs1 w=0.5u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -730 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3100 -700 0 0 {name=Rs2 w=0.5u l=3.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -730 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {match Rm1 and Rm2} 2760 -790 0 0 0.2 0.2 {}
N 2700 -670 2700 -650 {lab=sp}
N 2700 -650 2700 -600 {lab=sp}
N 3100 -670 3100 -640 {lab=sn}
N 3100 -640 3100 -600 {lab=sn}
N 2700 -600 2800 -600 {lab=sp}
N 3000 -600 3100 -600 {lab=sn}
C {lab_wire.sym} 2750 -600 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_wire.sym} 3050 -600 0 0 {name=l56 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -570 0 0 {name=Sd2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -570 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2640 -570 2660 -570 {lab=mn}
C {lab_pin.sym} 2640 -570 0 0 {name=l58 sig_type=std_logic lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -570 0 1 {name=Sh1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -570 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -570 0 0 {name=Sh2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -570 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -570 0 1 {name=Sd1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -570 0 0 {name=l61 sig_type=std_logic lab=vss}
N 3140 -570 3160 -570 {lab=mp}
C {lab_pin.sym} 3160 -570 0 1 {name=l62 sig_type=std_logic lab=mp}
T {match the master's pairs} 2560 -500 0 0 0.2 0.2 {}
N 2840 -570 2880 -570 {lab=sn}
N 2880 -570 2880 -640 {lab=sn}
N 2880 -640 3100 -640 {lab=sn}
N 2960 -570 2920 -570 {lab=sp}
N 2920 -570 2920 -650 {lab=sp}
N 2920 -650 2700 -650 {lab=sp}
N 2800 -540 2800 -500 {lab=hs}
N 3000 -540 3000 -500 {lab=hs}
N 2800 -500 2900 -500 {lab=hs}
N 2900 -500 3000 -500 {lab=hs}
N 2900 -500 2900 -400 {lab=hs}
C {lab_wire.sym} 2900 -450 0 0 {name=l63 sig_type=std_logic lab=hs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -370 0 0 {name=Mhs l=0.13u w=15u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -340 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -370 0 1 {name=l65 sig_type=std_logic lab=vss}
N 2840 -370 2860 -370 {lab=ckp}
C {lab_pin.sym} 2840 -370 0 0 {name=l66 sig_type=std_logic lab=ckp}
N 2700 -540 2700 -320 {lab=ts}
N 2700 -320 2700 -300 {lab=ts}
N 3100 -540 3100 -320 {lab=ts}
N 3100 -320 2700 -320 {lab=ts}
C {lab_wire.sym} 3000 -320 0 0 {name=l67 sig_type=std_logic lab=ts}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -270 0 0 {name=Mts l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -240 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -270 0 1 {name=l69 sig_type=std_logic lab=vss}
N 2640 -270 2660 -270 {lab=ckn}
C {lab_pin.sym} 2640 -270 0 0 {name=l70 sig_type=std_logic lab=ckn}
T {the other clock phase,
so the loop divides by two} 2760 -250 0 0 0.2 0.2 {}

T {I buffer} 3440 -820 0 0 0.3 0.3 {}
C {lab_pin.sym} 3400 -570 0 0 {name=l71 sig_type=std_logic lab=mp}
C {sg13g2_pr/cap_cmim.sym} 3430 -570 3 0 {name=Cai1 w=12u l=12u model=cap_cmim spiceprefix=X m=1}
N 3460 -570 3500 -570 {lab=gip}
C {lab_wire.sym} 3480 -570 0 0 {name=l95 sig_type=std_logic lab=gip}
N 3500 -570 3540 -570 {lab=gip}
N 3500 -610 3500 -570 {lab=gip}
C {sg13g2_pr/rppd.sym} 3500 -640 0 0 {name=Rai1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -670 0 0 {name=l72 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 3860 -570 0 1 {name=l73 sig_type=std_logic lab=mn}
C {sg13g2_pr/cap_cmim.sym} 3830 -570 1 0 {name=Cai2 w=12u l=12u model=cap_cmim spiceprefix=X m=1}
N 3800 -570 3780 -570 {lab=gin}
C {lab_wire.sym} 3760 -570 0 0 {name=l96 sig_type=std_logic lab=gin}
N 3780 -570 3740 -570 {lab=gin}
N 3780 -610 3780 -570 {lab=gin}
C {sg13g2_pr/rppd.sym} 3780 -640 0 0 {name=Rai2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -670 0 0 {name=l74 sig_type=std_logic lab=vbb}
T {0.22 pF and 10 kohm to vbb, 2.2 ns:
the buffer takes its own DC,
and 0.9 of the latch swing} 3880 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -570 0 0 {name=Bi1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -570 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -570 0 1 {name=Bi2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -570 0 0 {name=l76 sig_type=std_logic lab=vss}
T {20 um, so the latch's
0.4 V switches 1.35 mA} 3880 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3580 -700 0 0 {name=Rbi2 w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 -730 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3700 -700 0 0 {name=Rbi1 w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -730 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {520 ohm at 1.35 mA: the output pole
near 3 GHz, above the LO, and 0.58 V
between the quad gates at tt} 3400 -800 0 0 0.2 0.2 {}
N 3580 -670 3580 -640 {lab=lin}
N 3580 -640 3580 -600 {lab=lin}
N 3580 -640 3540 -640 {lab=lin}
N 3700 -670 3700 -640 {lab=lip}
N 3700 -640 3700 -600 {lab=lip}
N 3700 -640 3740 -640 {lab=lip}
N 3580 -540 3580 -500 {lab=bi}
N 3700 -540 3700 -500 {lab=bi}
N 3580 -500 3640 -500 {lab=bi}
N 3640 -500 3700 -500 {lab=bi}
N 3640 -500 3640 -430 {lab=bi}
C {lab_wire.sym} 3640 -470 0 0 {name=l79 sig_type=std_logic lab=bi}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -400 0 0 {name=Bit l=0.26u w=162u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -370 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 -400 0 1 {name=l81 sig_type=std_logic lab=vss}
N 3580 -400 3600 -400 {lab=vti}
C {lab_pin.sym} 3580 -400 0 0 {name=l82 sig_type=std_logic lab=vti}
T {1.35 mA, 54 times
its replica} 3680 -420 0 0 0.2 0.2 {}

T {Q buffer, matches the I buffer} 3440 -320 0 0 0.3 0.3 {}
C {lab_pin.sym} 3400 -70 0 0 {name=l83 sig_type=std_logic lab=sp}
C {sg13g2_pr/cap_cmim.sym} 3430 -70 3 0 {name=Caq1 w=12u l=12u model=cap_cmim spiceprefix=X m=1}
N 3460 -70 3500 -70 {lab=gqp}
C {lab_wire.sym} 3480 -70 0 0 {name=l97 sig_type=std_logic lab=gqp}
N 3500 -70 3540 -70 {lab=gqp}
N 3500 -110 3500 -70 {lab=gqp}
C {sg13g2_pr/rppd.sym} 3500 -140 0 0 {name=Raq1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -170 0 0 {name=l84 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 3860 -70 0 1 {name=l85 sig_type=std_logic lab=sn}
C {sg13g2_pr/cap_cmim.sym} 3830 -70 1 0 {name=Caq2 w=12u l=12u model=cap_cmim spiceprefix=X m=1}
N 3800 -70 3780 -70 {lab=gqn}
C {lab_wire.sym} 3760 -70 0 0 {name=l98 sig_type=std_logic lab=gqn}
N 3780 -70 3740 -70 {lab=gqn}
N 3780 -110 3780 -70 {lab=gqn}
C {sg13g2_pr/rppd.sym} 3780 -140 0 0 {name=Raq2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 -170 0 0 {name=l86 sig_type=std_logic lab=vbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -70 0 0 {name=Bq1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -70 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -70 0 1 {name=Bq2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 -70 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3580 -200 0 0 {name=Rbq2 w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 -230 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3700 -200 0 0 {name=Rbq1 w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -230 0 0 {name=l90 sig_type=std_logic lab=vdd}
N 3580 -170 3580 -140 {lab=lqn}
N 3580 -140 3580 -100 {lab=lqn}
N 3580 -140 3540 -140 {lab=lqn}
N 3700 -170 3700 -140 {lab=lqp}
N 3700 -140 3700 -100 {lab=lqp}
N 3700 -140 3740 -140 {lab=lqp}
N 3580 -40 3580 0 {lab=bq}
N 3700 -40 3700 0 {lab=bq}
N 3580 0 3640 0 {lab=bq}
N 3640 0 3700 0 {lab=bq}
N 3640 0 3640 70 {lab=bq}
C {lab_wire.sym} 3640 30 0 0 {name=l91 sig_type=std_logic lab=bq}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 100 0 0 {name=Bqt l=0.26u w=162u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 130 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 100 0 1 {name=l93 sig_type=std_logic lab=vss}
N 3580 100 3600 100 {lab=vtq}
C {lab_pin.sym} 3580 100 0 0 {name=l94 sig_type=std_logic lab=vtq}

T {estimated wire loads, until the cell is drawn} 1960 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1960 180 0 0 {name=Cwmp model=cparasitic C=10f spiceprefix=X}
N 1960 150 1960 120 {lab=mp}
C {lab_pin.sym} 1960 120 0 0 {name=l100 sig_type=std_logic lab=mp}
N 1960 210 1960 240 {lab=vss}
C {lab_pin.sym} 1960 240 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2060 180 0 0 {name=Cwmn model=cparasitic C=10f spiceprefix=X}
N 2060 150 2060 120 {lab=mn}
C {lab_pin.sym} 2060 120 0 0 {name=l102 sig_type=std_logic lab=mn}
N 2060 210 2060 240 {lab=vss}
C {lab_pin.sym} 2060 240 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 180 0 0 {name=Cwsp model=cparasitic C=10f spiceprefix=X}
N 2160 150 2160 120 {lab=sp}
C {lab_pin.sym} 2160 120 0 0 {name=l104 sig_type=std_logic lab=sp}
N 2160 210 2160 240 {lab=vss}
C {lab_pin.sym} 2160 240 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 180 0 0 {name=Cwsn model=cparasitic C=10f spiceprefix=X}
N 2260 150 2260 120 {lab=sn}
C {lab_pin.sym} 2260 120 0 0 {name=l106 sig_type=std_logic lab=sn}
N 2260 210 2260 240 {lab=vss}
C {lab_pin.sym} 2260 240 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2360 180 0 0 {name=Cwckp model=cparasitic C=10f spiceprefix=X}
N 2360 150 2360 120 {lab=ckp}
C {lab_pin.sym} 2360 120 0 0 {name=l108 sig_type=std_logic lab=ckp}
N 2360 210 2360 240 {lab=vss}
C {lab_pin.sym} 2360 240 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 180 0 0 {name=Cwckn model=cparasitic C=10f spiceprefix=X}
N 2460 150 2460 120 {lab=ckn}
C {lab_pin.sym} 2460 120 0 0 {name=l110 sig_type=std_logic lab=ckn}
N 2460 210 2460 240 {lab=vss}
C {lab_pin.sym} 2460 240 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 180 0 0 {name=Cwtm model=cparasitic C=5f spiceprefix=X}
N 2560 150 2560 120 {lab=tm}
C {lab_pin.sym} 2560 120 0 0 {name=l112 sig_type=std_logic lab=tm}
N 2560 210 2560 240 {lab=vss}
C {lab_pin.sym} 2560 240 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2660 180 0 0 {name=Cwhm model=cparasitic C=5f spiceprefix=X}
N 2660 150 2660 120 {lab=hm}
C {lab_pin.sym} 2660 120 0 0 {name=l114 sig_type=std_logic lab=hm}
N 2660 210 2660 240 {lab=vss}
C {lab_pin.sym} 2660 240 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 180 0 0 {name=Cwts model=cparasitic C=5f spiceprefix=X}
N 2760 150 2760 120 {lab=ts}
C {lab_pin.sym} 2760 120 0 0 {name=l116 sig_type=std_logic lab=ts}
N 2760 210 2760 240 {lab=vss}
C {lab_pin.sym} 2760 240 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 180 0 0 {name=Cwhs model=cparasitic C=5f spiceprefix=X}
N 2860 150 2860 120 {lab=hs}
C {lab_pin.sym} 2860 120 0 0 {name=l118 sig_type=std_logic lab=hs}
N 2860 210 2860 240 {lab=vss}
C {lab_pin.sym} 2860 240 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2960 180 0 0 {name=Cwgip model=cparasitic C=5f spiceprefix=X}
N 2960 150 2960 120 {lab=gip}
C {lab_pin.sym} 2960 120 0 0 {name=l120 sig_type=std_logic lab=gip}
N 2960 210 2960 240 {lab=vss}
C {lab_pin.sym} 2960 240 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 180 0 0 {name=Cwgin model=cparasitic C=5f spiceprefix=X}
N 3060 150 3060 120 {lab=gin}
C {lab_pin.sym} 3060 120 0 0 {name=l122 sig_type=std_logic lab=gin}
N 3060 210 3060 240 {lab=vss}
C {lab_pin.sym} 3060 240 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3160 180 0 0 {name=Cwgqp model=cparasitic C=5f spiceprefix=X}
N 3160 150 3160 120 {lab=gqp}
C {lab_pin.sym} 3160 120 0 0 {name=l124 sig_type=std_logic lab=gqp}
N 3160 210 3160 240 {lab=vss}
C {lab_pin.sym} 3160 240 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3260 180 0 0 {name=Cwgqn model=cparasitic C=5f spiceprefix=X}
N 3260 150 3260 120 {lab=gqn}
C {lab_pin.sym} 3260 120 0 0 {name=l126 sig_type=std_logic lab=gqn}
N 3260 210 3260 240 {lab=vss}
C {lab_pin.sym} 3260 240 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3360 180 0 0 {name=Cwlip model=cparasitic C=5f spiceprefix=X}
N 3360 150 3360 120 {lab=lip}
C {lab_pin.sym} 3360 120 0 0 {name=l128 sig_type=std_logic lab=lip}
N 3360 210 3360 240 {lab=vss}
C {lab_pin.sym} 3360 240 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3460 180 0 0 {name=Cwlin model=cparasitic C=5f spiceprefix=X}
N 3460 150 3460 120 {lab=lin}
C {lab_pin.sym} 3460 120 0 0 {name=l130 sig_type=std_logic lab=lin}
N 3460 210 3460 240 {lab=vss}
C {lab_pin.sym} 3460 240 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3560 180 0 0 {name=Cwlqp model=cparasitic C=5f spiceprefix=X}
N 3560 150 3560 120 {lab=lqp}
C {lab_pin.sym} 3560 120 0 0 {name=l132 sig_type=std_logic lab=lqp}
N 3560 210 3560 240 {lab=vss}
C {lab_pin.sym} 3560 240 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3660 180 0 0 {name=Cwlqn model=cparasitic C=5f spiceprefix=X}
N 3660 150 3660 120 {lab=lqn}
C {lab_pin.sym} 3660 120 0 0 {name=l134 sig_type=std_logic lab=lqn}
N 3660 210 3660 240 {lab=vss}
C {lab_pin.sym} 3660 240 0 0 {name=l135 sig_type=std_logic lab=vss}
