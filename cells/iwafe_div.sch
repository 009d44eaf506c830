v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {iwafe_div: divide-by-two for the I/Q pair, CML latches with clock-device tails, CMOS LO drivers} -200 -1120 0 0 0.5 0.5 {}

C {iopin.sym} -200 -1040 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -1000 0 1 {name=p2 lab=vss}
C {ipin.sym} 1300 -330 0 0 {name=p3 lab=lo2p}
C {ipin.sym} 1300 -130 0 0 {name=p4 lab=lo2n}
C {opin.sym} 4900 -910 0 0 {name=p5 lab=lip}
C {opin.sym} 4900 -510 0 0 {name=p6 lab=lin}
C {opin.sym} 4900 -110 0 0 {name=p7 lab=lqp}
C {opin.sym} 4900 290 0 0 {name=p8 lab=lqn}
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

C {sg13g2_pr/sg13_lv_pmos.sym} 220 -900 0 0 {name=Mpref l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -930 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -900 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {1 um diode, 64 um wide
for the cascode's room at cold} 100 -1060 0 0 0.2 0.2 {}
N 240 -870 240 -820 {lab=pref}
N 240 -820 240 -230 {lab=pref}
N 240 -170 240 -30 {lab=nref}
N 160 -820 240 -820 {lab=pref}
N 160 -960 160 -820 {lab=pref}
N 160 -960 200 -960 {lab=pref}
N 200 -960 200 -900 {lab=pref}
N 200 -960 380 -960 {lab=pref}
N 380 -960 380 -900 {lab=pref}
N 540 -900 580 -900 {lab=vbp}
C {lab_wire.sym} 290 -960 0 0 {name=l7 sig_type=std_logic lab=pref}

C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 0 {name=Mcr l=0.13u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 1 {name=l501 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 -110 0 0 {name=l502 sig_type=std_logic lab=nref}
T {cascode, 60 um for a low Vgs,
holds Mref's drain near 0.3 V
whatever vdd does} 260 -230 0 0 0.2 0.2 {}
N 100 -200 200 -200 {lab=vcas}
N 100 -740 100 -200 {lab=vcas}
N 20 -740 100 -740 {lab=vcas}
C {lab_wire.sym} 100 -400 0 0 {name=l503 sig_type=std_logic lab=vcas}

T {cascode bias} -40 -1010 0 0 0.2 0.2 {}
N -20 -900 -20 -960 {lab=pref}
N -20 -960 160 -960 {lab=pref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Mpb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l504 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -900 0 1 {name=l505 sig_type=std_logic lab=vdd}
T {4 um of the mirror,
3 uA} 40 -880 0 0 0.2 0.2 {}
N 20 -870 20 -740 {lab=vcas}
N 20 -740 20 -700 {lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -670 0 0 {name=Mcb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l506 sig_type=std_logic lab=vss}
N -20 -670 -40 -670 {lab=vcas}
N -40 -670 -40 -740 {lab=vcas}
N -40 -740 20 -740 {lab=vcas}
T {4 um, near Mcr's density,
so Mref's drain sits at ncs} 110 -690 0 0 0.2 0.2 {}
N 20 -640 20 -610 {lab=ncs}
N 20 -610 20 -590 {lab=ncs}
C {lab_wire.sym} 20 -625 0 0 {name=l512 sig_type=std_logic lab=ncs}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=Mcs l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -560 0 1 {name=l508 sig_type=std_logic lab=vss}
N -20 -560 -40 -560 {lab=ncs}
N -40 -560 -40 -610 {lab=ncs}
N -40 -610 20 -610 {lab=ncs}
T {1.5 um long: Mref keeps 25 mV at ff,
1.08 V, 85 C and Mpb 67 mV at cold;
longer starves Mpb at cold, shorter
Mref at ff} 110 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -800 0 1 {name=Mleak l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -800 0 1 {name=l509 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -830 0 0 {name=l510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -800 0 0 {name=l511 sig_type=std_logic lab=vdd}
N -100 -770 -100 -740 {lab=vcas}
N -100 -740 -40 -740 {lab=vcas}
T {start-up leak, 0.25 to 0.9 uA:
vcas never rests at zero} -300 -730 0 0 0.2 0.2 {}

T {clock replica} 330 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=Mpc l=1u w=36.2u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {36.2 um at 1 um, 28.6 uA:
1 um keeps the ratio as
vck and vdd move} 440 -850 0 0 0.2 0.2 {}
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

T {NMOS gate replica} 540 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=Mpi l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -900 0 0 {name=l700 sig_type=std_logic lab=vbp}
T {half the first stage's PMOS,
on vbp like it} 640 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -930 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -900 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 620 -870 620 -760 {lab=vbn}
N 620 -760 620 -700 {lab=vbn}
N 560 -760 620 -760 {lab=vbn}
N 560 -760 560 -670 {lab=vbn}
N 560 -670 580 -670 {lab=vbn}
N 620 -760 680 -760 {lab=vbn}
N 680 -760 680 -730 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -670 0 0 {name=Mrn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -640 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -670 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -700 0 0 {name=Cti w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 680 -670 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -760 0 1 {name=l19 sig_type=std_logic lab=vbn}

T {Mpi's current into a 1 um diode. The NMOS
bias follows the PMOS half, so at the latch
crossing each first stage rests near its
inverter's trip point at every corner} 540 -600 0 0 0.2 0.2 {}

T {PMOS gate replica} 960 -320 0 0 0.2 0.2 {}
N 100 0 100 100 {lab=vsfl}
N 100 100 1000 100 {lab=vsfl}
N 1000 100 1000 0 {lab=vsfl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=Mbb l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1040 -30 1040 -90 {lab=vbp}
N 1040 -90 1040 -120 {lab=vbp}
N 1040 -90 1140 -90 {lab=vbp}
N 1140 -90 1200 -90 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -150 0 0 {name=Mrp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -120 0 0 {name=l199 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 -150 0 1 {name=l198 sig_type=std_logic lab=vdd}
N 1000 -150 1000 -90 {lab=vbp}
N 1000 -90 1040 -90 {lab=vbp}
C {lab_pin.sym} 1040 -180 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1140 -60 0 0 {name=Cbb w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -90 0 1 {name=l30 sig_type=std_logic lab=vbp}
T {25 uA into a 2 um diode, the PMOS of
the first stages sits at 50 uA
at the latch crossing} 1060 40 0 0 0.2 0.2 {}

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
C {sg13g2_pr/rppd.sym} 2000 -700 0 0 {name=Rm1 w=2u l=13.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -730 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 -700 0 0 {name=Rm2 w=2u l=13.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -730 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1.8 kohm loads set the
swing, about 0.4 V a side
at the on current; 2 um wide,
since 0.5 um loads' mismatch
moved the I/Q phase by degrees} 2060 -790 0 0 0.2 0.2 {}
N 2000 -670 2000 -650 {lab=mp}
N 2000 -650 2000 -600 {lab=mp}
N 2400 -670 2400 -640 {lab=mn}
N 2400 -640 2400 -600 {lab=mn}
N 2000 -600 2100 -600 {lab=mp}
N 2300 -600 2400 -600 {lab=mn}
C {lab_wire.sym} 2050 -600 0 0 {name=l37 sig_type=std_logic lab=mp}
C {lab_wire.sym} 2350 -600 0 0 {name=l38 sig_type=std_logic lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -570 0 0 {name=Md1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -570 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1940 -570 1960 -570 {lab=sp}
C {lab_pin.sym} 1940 -570 0 0 {name=l40 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -570 0 1 {name=Mh1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -570 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -570 0 0 {name=Mh2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -570 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -570 0 1 {name=Md2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -570 0 0 {name=l43 sig_type=std_logic lab=vss}
N 2440 -570 2460 -570 {lab=sn}
C {lab_pin.sym} 2460 -570 0 1 {name=l44 sig_type=std_logic lab=sn}
T {data pair twice the hold
pair, so it tracks at 4.96 GHz;
12 and 6 um, since the pairs'
offsets set much of the I/Q
phase spread at cold} 1860 -500 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -270 0 0 {name=Mtm l=0.13u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -240 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -270 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1940 -270 1960 -270 {lab=ckp}
C {lab_pin.sym} 1940 -270 0 0 {name=l52 sig_type=std_logic lab=ckp}
T {clock devices are the tails: no room
for a sink under them at cold; 7 fingers
of the clock replica for the data pair,
5 for the hold pair, so hm keeps its Vds;
7 rather than 8 pays for the larger pairs} 2060 -250 0 0 0.2 0.2 {}

T {slave latch, gives Q} 2660 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2700 -700 0 0 {name=Rs1 w=2u l=13.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -730 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3100 -700 0 0 {name=Rs2 w=2u l=13.9u model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -570 0 0 {name=Sd2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -570 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2640 -570 2660 -570 {lab=mn}
C {lab_pin.sym} 2640 -570 0 0 {name=l58 sig_type=std_logic lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -570 0 1 {name=Sh1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -570 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -570 0 0 {name=Sh2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -570 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -570 0 1 {name=Sd1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -270 0 0 {name=Mts l=0.13u w=21u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -240 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -270 0 1 {name=l69 sig_type=std_logic lab=vss}
N 2640 -270 2660 -270 {lab=ckn}
C {lab_pin.sym} 2640 -270 0 0 {name=l70 sig_type=std_logic lab=ckn}
T {the other clock phase,
so the loop divides by two} 2760 -250 0 0 0.2 0.2 {}

T {I driver, lip} 3940 -1080 0 0 0.3 0.3 {}
C {lab_pin.sym} 3940 -910 0 0 {name=l201 sig_type=std_logic lab=mn}
N 3940 -910 3960 -910 {lab=mn}
N 3960 -910 3960 -970 {lab=mn}
N 3960 -910 3960 -850 {lab=mn}
N 3960 -970 3970 -970 {lab=mn}
N 3960 -850 3970 -850 {lab=mn}
C {sg13g2_pr/cap_cmim.sym} 4000 -970 3 0 {name=Cp_ip w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 4000 -850 3 0 {name=Cn_ip w=6u l=6u model=cap_cmim spiceprefix=X m=1}
N 4030 -970 4100 -970 {lab=gp_ip}
N 4100 -970 4180 -970 {lab=gp_ip}
N 4030 -850 4100 -850 {lab=gn_ip}
N 4100 -850 4180 -850 {lab=gn_ip}
C {sg13g2_pr/rppd.sym} 4100 -1000 0 0 {name=Rp_ip w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -1030 0 0 {name=l202 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 4100 -820 0 0 {name=Rn_ip w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -790 0 0 {name=l203 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4150 -970 0 0 {name=l204 sig_type=std_logic lab=gp_ip}
C {lab_wire.sym} 4150 -850 0 0 {name=l205 sig_type=std_logic lab=gn_ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -970 0 0 {name=Mfp_ip l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -1000 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -970 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -850 0 0 {name=Mfn_ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -850 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -820 0 0 {name=l209 sig_type=std_logic lab=vss}
N 4220 -940 4220 -910 {lab=fo_ip}
N 4220 -910 4220 -880 {lab=fo_ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -970 0 0 {name=Mmp_ip l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -1000 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -970 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -850 0 0 {name=Mmn_ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -850 0 1 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -820 0 0 {name=l213 sig_type=std_logic lab=vss}
N 4520 -940 4520 -910 {lab=fm_ip}
N 4520 -910 4520 -880 {lab=fm_ip}
N 4480 -970 4480 -910 {lab=fo_ip}
N 4480 -910 4480 -850 {lab=fo_ip}
N 4220 -910 4350 -910 {lab=fo_ip}
N 4350 -910 4480 -910 {lab=fo_ip}
C {lab_wire.sym} 4350 -910 0 0 {name=l214 sig_type=std_logic lab=fo_ip}
N 4520 -910 4650 -910 {lab=fm_ip}
N 4650 -910 4780 -910 {lab=fm_ip}
C {lab_wire.sym} 4650 -910 0 0 {name=l401 sig_type=std_logic lab=fm_ip}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -970 0 0 {name=Mdp_ip l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -1000 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 -970 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -850 0 0 {name=Mdn_ip l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -850 0 1 {name=l404 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -820 0 0 {name=l405 sig_type=std_logic lab=vss}
N 4780 -970 4780 -910 {lab=fm_ip}
N 4780 -910 4780 -850 {lab=fm_ip}
N 4820 -940 4820 -910 {lab=lip}
N 4820 -910 4820 -880 {lab=lip}
N 4820 -910 4900 -910 {lab=lip}
T {each gate AC coupled and held at its own
replica, so the first stage carries about
50 uA at the crossing; three inversions,
so lip is taken from mn} 5000 -1000 0 0 0.2 0.2 {}
T {55 fF and 10 kohm, 0.55 ns:
0.9 of the latch swing on each gate} 3940 -760 0 0 0.2 0.2 {}
T {2/4 um first stage, a 2/4 um inverter to
restore full levels at ss, 85 C and 1.08 V,
then 3.5/7 um for the 40 fF line and the
coupling to the quads, the most that the
current allows beside the larger latches} 5000 -870 0 0 0.2 0.2 {}
T {I driver, lin} 3940 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} 3940 -510 0 0 {name=l215 sig_type=std_logic lab=mp}
N 3940 -510 3960 -510 {lab=mp}
N 3960 -510 3960 -570 {lab=mp}
N 3960 -510 3960 -450 {lab=mp}
N 3960 -570 3970 -570 {lab=mp}
N 3960 -450 3970 -450 {lab=mp}
C {sg13g2_pr/cap_cmim.sym} 4000 -570 3 0 {name=Cp_in w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 4000 -450 3 0 {name=Cn_in w=6u l=6u model=cap_cmim spiceprefix=X m=1}
N 4030 -570 4100 -570 {lab=gp_in}
N 4100 -570 4180 -570 {lab=gp_in}
N 4030 -450 4100 -450 {lab=gn_in}
N 4100 -450 4180 -450 {lab=gn_in}
C {sg13g2_pr/rppd.sym} 4100 -600 0 0 {name=Rp_in w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -630 0 0 {name=l216 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 4100 -420 0 0 {name=Rn_in w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -390 0 0 {name=l217 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4150 -570 0 0 {name=l218 sig_type=std_logic lab=gp_in}
C {lab_wire.sym} 4150 -450 0 0 {name=l219 sig_type=std_logic lab=gn_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -570 0 0 {name=Mfp_in l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -600 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -570 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -450 0 0 {name=Mfn_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -450 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -420 0 0 {name=l223 sig_type=std_logic lab=vss}
N 4220 -540 4220 -510 {lab=fo_in}
N 4220 -510 4220 -480 {lab=fo_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -570 0 0 {name=Mmp_in l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -600 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -570 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -450 0 0 {name=Mmn_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -450 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -420 0 0 {name=l227 sig_type=std_logic lab=vss}
N 4520 -540 4520 -510 {lab=fm_in}
N 4520 -510 4520 -480 {lab=fm_in}
N 4480 -570 4480 -510 {lab=fo_in}
N 4480 -510 4480 -450 {lab=fo_in}
N 4220 -510 4350 -510 {lab=fo_in}
N 4350 -510 4480 -510 {lab=fo_in}
C {lab_wire.sym} 4350 -510 0 0 {name=l228 sig_type=std_logic lab=fo_in}
N 4520 -510 4650 -510 {lab=fm_in}
N 4650 -510 4780 -510 {lab=fm_in}
C {lab_wire.sym} 4650 -510 0 0 {name=l406 sig_type=std_logic lab=fm_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -570 0 0 {name=Mdp_in l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -600 0 0 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 -570 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -450 0 0 {name=Mdn_in l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -450 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -420 0 0 {name=l410 sig_type=std_logic lab=vss}
N 4780 -570 4780 -510 {lab=fm_in}
N 4780 -510 4780 -450 {lab=fm_in}
N 4820 -540 4820 -510 {lab=lin}
N 4820 -510 4820 -480 {lab=lin}
N 4820 -510 4900 -510 {lab=lin}
T {matches the lip driver} 5000 -470 0 0 0.2 0.2 {}
T {Q driver, lqp} 3940 -280 0 0 0.3 0.3 {}
C {lab_pin.sym} 3940 -110 0 0 {name=l229 sig_type=std_logic lab=sn}
N 3940 -110 3960 -110 {lab=sn}
N 3960 -110 3960 -170 {lab=sn}
N 3960 -110 3960 -50 {lab=sn}
N 3960 -170 3970 -170 {lab=sn}
N 3960 -50 3970 -50 {lab=sn}
C {sg13g2_pr/cap_cmim.sym} 4000 -170 3 0 {name=Cp_qp w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 4000 -50 3 0 {name=Cn_qp w=6u l=6u model=cap_cmim spiceprefix=X m=1}
N 4030 -170 4100 -170 {lab=gp_qp}
N 4100 -170 4180 -170 {lab=gp_qp}
N 4030 -50 4100 -50 {lab=gn_qp}
N 4100 -50 4180 -50 {lab=gn_qp}
C {sg13g2_pr/rppd.sym} 4100 -200 0 0 {name=Rp_qp w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 -230 0 0 {name=l230 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 4100 -20 0 0 {name=Rn_qp w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 10 0 0 {name=l231 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4150 -170 0 0 {name=l232 sig_type=std_logic lab=gp_qp}
C {lab_wire.sym} 4150 -50 0 0 {name=l233 sig_type=std_logic lab=gn_qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -170 0 0 {name=Mfp_qp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -200 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -170 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -50 0 0 {name=Mfn_qp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -50 0 1 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -20 0 0 {name=l237 sig_type=std_logic lab=vss}
N 4220 -140 4220 -110 {lab=fo_qp}
N 4220 -110 4220 -80 {lab=fo_qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -170 0 0 {name=Mmp_qp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -200 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -170 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -50 0 0 {name=Mmn_qp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -50 0 1 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -20 0 0 {name=l241 sig_type=std_logic lab=vss}
N 4520 -140 4520 -110 {lab=fm_qp}
N 4520 -110 4520 -80 {lab=fm_qp}
N 4480 -170 4480 -110 {lab=fo_qp}
N 4480 -110 4480 -50 {lab=fo_qp}
N 4220 -110 4350 -110 {lab=fo_qp}
N 4350 -110 4480 -110 {lab=fo_qp}
C {lab_wire.sym} 4350 -110 0 0 {name=l242 sig_type=std_logic lab=fo_qp}
N 4520 -110 4650 -110 {lab=fm_qp}
N 4650 -110 4780 -110 {lab=fm_qp}
C {lab_wire.sym} 4650 -110 0 0 {name=l411 sig_type=std_logic lab=fm_qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -170 0 0 {name=Mdp_qp l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -200 0 0 {name=l412 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 -170 0 1 {name=l413 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -50 0 0 {name=Mdn_qp l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -50 0 1 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -20 0 0 {name=l415 sig_type=std_logic lab=vss}
N 4780 -170 4780 -110 {lab=fm_qp}
N 4780 -110 4780 -50 {lab=fm_qp}
N 4820 -140 4820 -110 {lab=lqp}
N 4820 -110 4820 -80 {lab=lqp}
N 4820 -110 4900 -110 {lab=lqp}
T {matches the lip driver} 5000 -70 0 0 0.2 0.2 {}
T {Q driver, lqn} 3940 120 0 0 0.3 0.3 {}
C {lab_pin.sym} 3940 290 0 0 {name=l243 sig_type=std_logic lab=sp}
N 3940 290 3960 290 {lab=sp}
N 3960 290 3960 230 {lab=sp}
N 3960 290 3960 350 {lab=sp}
N 3960 230 3970 230 {lab=sp}
N 3960 350 3970 350 {lab=sp}
C {sg13g2_pr/cap_cmim.sym} 4000 230 3 0 {name=Cp_qn w=6u l=6u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 4000 350 3 0 {name=Cn_qn w=6u l=6u model=cap_cmim spiceprefix=X m=1}
N 4030 230 4100 230 {lab=gp_qn}
N 4100 230 4180 230 {lab=gp_qn}
N 4030 350 4100 350 {lab=gn_qn}
N 4100 350 4180 350 {lab=gn_qn}
C {sg13g2_pr/rppd.sym} 4100 200 0 0 {name=Rp_qn w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 170 0 0 {name=l244 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 4100 380 0 0 {name=Rn_qn w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 410 0 0 {name=l245 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 4150 230 0 0 {name=l246 sig_type=std_logic lab=gp_qn}
C {lab_wire.sym} 4150 350 0 0 {name=l247 sig_type=std_logic lab=gn_qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 230 0 0 {name=Mfp_qn l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 200 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 230 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 350 0 0 {name=Mfn_qn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 350 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 380 0 0 {name=l251 sig_type=std_logic lab=vss}
N 4220 260 4220 290 {lab=fo_qn}
N 4220 290 4220 320 {lab=fo_qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 230 0 0 {name=Mmp_qn l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 200 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 230 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 350 0 0 {name=Mmn_qn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 350 0 1 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 380 0 0 {name=l255 sig_type=std_logic lab=vss}
N 4520 260 4520 290 {lab=fm_qn}
N 4520 290 4520 320 {lab=fm_qn}
N 4480 230 4480 290 {lab=fo_qn}
N 4480 290 4480 350 {lab=fo_qn}
N 4220 290 4350 290 {lab=fo_qn}
N 4350 290 4480 290 {lab=fo_qn}
C {lab_wire.sym} 4350 290 0 0 {name=l256 sig_type=std_logic lab=fo_qn}
N 4520 290 4650 290 {lab=fm_qn}
N 4650 290 4780 290 {lab=fm_qn}
C {lab_wire.sym} 4650 290 0 0 {name=l416 sig_type=std_logic lab=fm_qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 230 0 0 {name=Mdp_qn l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 200 0 0 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 230 0 1 {name=l418 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 350 0 0 {name=Mdn_qn l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 350 0 1 {name=l419 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 380 0 0 {name=l420 sig_type=std_logic lab=vss}
N 4780 230 4780 290 {lab=fm_qn}
N 4780 290 4780 350 {lab=fm_qn}
N 4820 260 4820 290 {lab=lqn}
N 4820 290 4820 320 {lab=lqn}
N 4820 290 4900 290 {lab=lqn}
T {matches the lip driver} 5000 330 0 0 0.2 0.2 {}

T {estimated wire loads, until the cell is drawn} 1960 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1960 580 0 0 {name=Cwmp model=cparasitic C=10f spiceprefix=X}
N 1960 550 1960 520 {lab=mp}
C {lab_pin.sym} 1960 520 0 0 {name=l100 sig_type=std_logic lab=mp}
N 1960 610 1960 640 {lab=vss}
C {lab_pin.sym} 1960 640 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2060 580 0 0 {name=Cwmn model=cparasitic C=10f spiceprefix=X}
N 2060 550 2060 520 {lab=mn}
C {lab_pin.sym} 2060 520 0 0 {name=l102 sig_type=std_logic lab=mn}
N 2060 610 2060 640 {lab=vss}
C {lab_pin.sym} 2060 640 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 580 0 0 {name=Cwsp model=cparasitic C=10f spiceprefix=X}
N 2160 550 2160 520 {lab=sp}
C {lab_pin.sym} 2160 520 0 0 {name=l104 sig_type=std_logic lab=sp}
N 2160 610 2160 640 {lab=vss}
C {lab_pin.sym} 2160 640 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 580 0 0 {name=Cwsn model=cparasitic C=10f spiceprefix=X}
N 2260 550 2260 520 {lab=sn}
C {lab_pin.sym} 2260 520 0 0 {name=l106 sig_type=std_logic lab=sn}
N 2260 610 2260 640 {lab=vss}
C {lab_pin.sym} 2260 640 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2360 580 0 0 {name=Cwckp model=cparasitic C=10f spiceprefix=X}
N 2360 550 2360 520 {lab=ckp}
C {lab_pin.sym} 2360 520 0 0 {name=l108 sig_type=std_logic lab=ckp}
N 2360 610 2360 640 {lab=vss}
C {lab_pin.sym} 2360 640 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 580 0 0 {name=Cwckn model=cparasitic C=10f spiceprefix=X}
N 2460 550 2460 520 {lab=ckn}
C {lab_pin.sym} 2460 520 0 0 {name=l110 sig_type=std_logic lab=ckn}
N 2460 610 2460 640 {lab=vss}
C {lab_pin.sym} 2460 640 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 580 0 0 {name=Cwtm model=cparasitic C=5f spiceprefix=X}
N 2560 550 2560 520 {lab=tm}
C {lab_pin.sym} 2560 520 0 0 {name=l112 sig_type=std_logic lab=tm}
N 2560 610 2560 640 {lab=vss}
C {lab_pin.sym} 2560 640 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2660 580 0 0 {name=Cwhm model=cparasitic C=5f spiceprefix=X}
N 2660 550 2660 520 {lab=hm}
C {lab_pin.sym} 2660 520 0 0 {name=l114 sig_type=std_logic lab=hm}
N 2660 610 2660 640 {lab=vss}
C {lab_pin.sym} 2660 640 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 580 0 0 {name=Cwts model=cparasitic C=5f spiceprefix=X}
N 2760 550 2760 520 {lab=ts}
C {lab_pin.sym} 2760 520 0 0 {name=l116 sig_type=std_logic lab=ts}
N 2760 610 2760 640 {lab=vss}
C {lab_pin.sym} 2760 640 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2860 580 0 0 {name=Cwhs model=cparasitic C=5f spiceprefix=X}
N 2860 550 2860 520 {lab=hs}
C {lab_pin.sym} 2860 520 0 0 {name=l118 sig_type=std_logic lab=hs}
N 2860 610 2860 640 {lab=vss}
C {lab_pin.sym} 2860 640 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3360 580 0 0 {name=Cwlip model=cparasitic C=5f spiceprefix=X}
N 3360 550 3360 520 {lab=lip}
C {lab_pin.sym} 3360 520 0 0 {name=l128 sig_type=std_logic lab=lip}
N 3360 610 3360 640 {lab=vss}
C {lab_pin.sym} 3360 640 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3460 580 0 0 {name=Cwlin model=cparasitic C=5f spiceprefix=X}
N 3460 550 3460 520 {lab=lin}
C {lab_pin.sym} 3460 520 0 0 {name=l130 sig_type=std_logic lab=lin}
N 3460 610 3460 640 {lab=vss}
C {lab_pin.sym} 3460 640 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3560 580 0 0 {name=Cwlqp model=cparasitic C=5f spiceprefix=X}
N 3560 550 3560 520 {lab=lqp}
C {lab_pin.sym} 3560 520 0 0 {name=l132 sig_type=std_logic lab=lqp}
N 3560 610 3560 640 {lab=vss}
C {lab_pin.sym} 3560 640 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3660 580 0 0 {name=Cwlqn model=cparasitic C=5f spiceprefix=X}
N 3660 550 3660 520 {lab=lqn}
C {lab_pin.sym} 3660 520 0 0 {name=l134 sig_type=std_logic lab=lqn}
N 3660 610 3660 640 {lab=vss}
C {lab_pin.sym} 3660 640 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3760 580 0 0 {name=Cwgnip model=cparasitic C=3f spiceprefix=X}
N 3760 550 3760 520 {lab=gn_ip}
C {lab_pin.sym} 3760 520 0 0 {name=l257 sig_type=std_logic lab=gn_ip}
N 3760 610 3760 640 {lab=vss}
C {lab_pin.sym} 3760 640 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3860 580 0 0 {name=Cwgpip model=cparasitic C=3f spiceprefix=X}
N 3860 550 3860 520 {lab=gp_ip}
C {lab_pin.sym} 3860 520 0 0 {name=l259 sig_type=std_logic lab=gp_ip}
N 3860 610 3860 640 {lab=vss}
C {lab_pin.sym} 3860 640 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3960 580 0 0 {name=Cwfoip model=cparasitic C=5f spiceprefix=X}
N 3960 550 3960 520 {lab=fo_ip}
C {lab_pin.sym} 3960 520 0 0 {name=l261 sig_type=std_logic lab=fo_ip}
N 3960 610 3960 640 {lab=vss}
C {lab_pin.sym} 3960 640 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4060 580 0 0 {name=Cwgnin model=cparasitic C=3f spiceprefix=X}
N 4060 550 4060 520 {lab=gn_in}
C {lab_pin.sym} 4060 520 0 0 {name=l263 sig_type=std_logic lab=gn_in}
N 4060 610 4060 640 {lab=vss}
C {lab_pin.sym} 4060 640 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4160 580 0 0 {name=Cwgpin model=cparasitic C=3f spiceprefix=X}
N 4160 550 4160 520 {lab=gp_in}
C {lab_pin.sym} 4160 520 0 0 {name=l265 sig_type=std_logic lab=gp_in}
N 4160 610 4160 640 {lab=vss}
C {lab_pin.sym} 4160 640 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4260 580 0 0 {name=Cwfoin model=cparasitic C=5f spiceprefix=X}
N 4260 550 4260 520 {lab=fo_in}
C {lab_pin.sym} 4260 520 0 0 {name=l267 sig_type=std_logic lab=fo_in}
N 4260 610 4260 640 {lab=vss}
C {lab_pin.sym} 4260 640 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4360 580 0 0 {name=Cwgnqp model=cparasitic C=3f spiceprefix=X}
N 4360 550 4360 520 {lab=gn_qp}
C {lab_pin.sym} 4360 520 0 0 {name=l269 sig_type=std_logic lab=gn_qp}
N 4360 610 4360 640 {lab=vss}
C {lab_pin.sym} 4360 640 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4460 580 0 0 {name=Cwgpqp model=cparasitic C=3f spiceprefix=X}
N 4460 550 4460 520 {lab=gp_qp}
C {lab_pin.sym} 4460 520 0 0 {name=l271 sig_type=std_logic lab=gp_qp}
N 4460 610 4460 640 {lab=vss}
C {lab_pin.sym} 4460 640 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4560 580 0 0 {name=Cwfoqp model=cparasitic C=5f spiceprefix=X}
N 4560 550 4560 520 {lab=fo_qp}
C {lab_pin.sym} 4560 520 0 0 {name=l273 sig_type=std_logic lab=fo_qp}
N 4560 610 4560 640 {lab=vss}
C {lab_pin.sym} 4560 640 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4660 580 0 0 {name=Cwgnqn model=cparasitic C=3f spiceprefix=X}
N 4660 550 4660 520 {lab=gn_qn}
C {lab_pin.sym} 4660 520 0 0 {name=l275 sig_type=std_logic lab=gn_qn}
N 4660 610 4660 640 {lab=vss}
C {lab_pin.sym} 4660 640 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4760 580 0 0 {name=Cwgpqn model=cparasitic C=3f spiceprefix=X}
N 4760 550 4760 520 {lab=gp_qn}
C {lab_pin.sym} 4760 520 0 0 {name=l277 sig_type=std_logic lab=gp_qn}
N 4760 610 4760 640 {lab=vss}
C {lab_pin.sym} 4760 640 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4860 580 0 0 {name=Cwfoqn model=cparasitic C=5f spiceprefix=X}
N 4860 550 4860 520 {lab=fo_qn}
C {lab_pin.sym} 4860 520 0 0 {name=l279 sig_type=std_logic lab=fo_qn}
N 4860 610 4860 640 {lab=vss}
C {lab_pin.sym} 4860 640 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4960 580 0 0 {name=Cwfmip model=cparasitic C=3f spiceprefix=X}
N 4960 550 4960 520 {lab=fm_ip}
C {lab_pin.sym} 4960 520 0 0 {name=l440 sig_type=std_logic lab=fm_ip}
N 4960 610 4960 640 {lab=vss}
C {lab_pin.sym} 4960 640 0 0 {name=l441 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5060 580 0 0 {name=Cwfmin model=cparasitic C=3f spiceprefix=X}
N 5060 550 5060 520 {lab=fm_in}
C {lab_pin.sym} 5060 520 0 0 {name=l442 sig_type=std_logic lab=fm_in}
N 5060 610 5060 640 {lab=vss}
C {lab_pin.sym} 5060 640 0 0 {name=l443 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5160 580 0 0 {name=Cwfmqp model=cparasitic C=3f spiceprefix=X}
N 5160 550 5160 520 {lab=fm_qp}
C {lab_pin.sym} 5160 520 0 0 {name=l444 sig_type=std_logic lab=fm_qp}
N 5160 610 5160 640 {lab=vss}
C {lab_pin.sym} 5160 640 0 0 {name=l445 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5260 580 0 0 {name=Cwfmqn model=cparasitic C=3f spiceprefix=X}
N 5260 550 5260 520 {lab=fm_qn}
C {lab_pin.sym} 5260 520 0 0 {name=l446 sig_type=std_logic lab=fm_qn}
N 5260 610 5260 640 {lab=vss}
C {lab_pin.sym} 5260 640 0 0 {name=l447 sig_type=std_logic lab=vss}
