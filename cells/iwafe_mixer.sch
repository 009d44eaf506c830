v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematic.tcl from iwafe_mixer.cell} -600 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rf}
C {ipin.sym} -400 120 0 0 {name=p4 lab=lop}
C {ipin.sym} -400 160 0 0 {name=p5 lab=lon}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcg}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vmir}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vlo}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vq}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 sig_type=std_logic lab=rf}
C {lab_pin.sym} 0 30 0 0 {name=l13 sig_type=std_logic lab=x}
T {0.6 pF, with Ld it steps the LNA current up into X} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M5 l=0.13u w=70u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.54e-11 ad=1.33e-11 ps=8.84e-05 pd=7.38e-05}
C {lab_pin.sym} 500 -30 0 1 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 500 30 0 1 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {CG half, 0.5 mA at gm/Id near 14} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M1m l=0.13u w=70u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.54e-11 ad=1.33e-11 ps=8.84e-05 pd=7.38e-05}
C {lab_pin.sym} 980 -30 0 1 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 0 0 0 {name=l19 sig_type=std_logic lab=gm}
C {lab_pin.sym} 980 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {RF diode, matches M5 so Rin is near 65 ohm} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M2m l=0.13u w=70u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.54e-11 ad=1.33e-11 ps=8.84e-05 pd=7.38e-05}
C {lab_pin.sym} 1460 -30 0 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 0 0 0 {name=l23 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1460 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {mirror of M1m, other phase of the RF current} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=Cm w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 1920 30 0 0 {name=l27 sig_type=std_logic lab=gm}
T {0.6 pF, ties the mirror gates to X at RF} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rm w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l28 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 2400 30 0 0 {name=l29 sig_type=std_logic lab=gm}
T {10 kohm, DC from vmir without loading X} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 240 0 0 {name=Cwx model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 270 0 0 {name=l31 sig_type=std_logic lab=vss}
T {X routing to M5, M1m and Cm} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 240 0 0 {name=Rpa w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 210 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 270 0 0 {name=l33 sig_type=std_logic lab=na}
T {about 0.95 kohm, 0.5 V drop keeps M5 in saturation} 420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=Rpb w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 270 0 0 {name=l35 sig_type=std_logic lab=nb}
T {matches Rpa} 900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 240 0 0 {name=Cta w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1440 210 0 0 {name=l36 sig_type=std_logic lab=na}
C {lab_pin.sym} 1440 270 0 0 {name=l37 sig_type=std_logic lab=ta}
T {2 pF, 33 ohm at 2.4 GHz into the quad tail} 1380 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 240 0 0 {name=Ctb w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1920 210 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1920 270 0 0 {name=l39 sig_type=std_logic lab=tb}
T {matches Cta} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 240 0 0 {name=Cwna model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2400 210 0 0 {name=l40 sig_type=std_logic lab=na}
C {lab_pin.sym} 2400 270 0 0 {name=l41 sig_type=std_logic lab=vss}
T {na routing} 2340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=Cwnb model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 510 0 0 {name=l43 sig_type=std_logic lab=vss}
T {nb routing} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=Mqa l=0.26u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 500 450 0 1 {name=l44 sig_type=std_logic lab=ta}
C {lab_pin.sym} 460 480 0 0 {name=l45 sig_type=std_logic lab=vq}
C {lab_pin.sym} 500 510 0 1 {name=l46 sig_type=std_logic lab=sa}
C {lab_pin.sym} 500 480 0 1 {name=l47 sig_type=std_logic lab=vss}
T {0.6 mA, 12 times the vq replica} 420 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=Mqb l=0.26u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 980 450 0 1 {name=l48 sig_type=std_logic lab=tb}
C {lab_pin.sym} 940 480 0 0 {name=l49 sig_type=std_logic lab=vq}
C {lab_pin.sym} 980 510 0 1 {name=l50 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 480 0 1 {name=l51 sig_type=std_logic lab=vss}
T {matches Mqa} 900 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 480 0 0 {name=Rsa w=12u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 450 0 0 {name=l52 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1440 510 0 0 {name=l53 sig_type=std_logic lab=vss}
T {about 220 ohm, 12 times the replica's width} 1380 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 480 0 0 {name=Rsb w=12u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 450 0 0 {name=l54 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 510 0 0 {name=l55 sig_type=std_logic lab=vss}
T {matches Rsa} 1860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 480 0 0 {name=Cwta model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l56 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2400 510 0 0 {name=l57 sig_type=std_logic lab=vss}
T {tail A routing} 2340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=Cwtb model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l58 sig_type=std_logic lab=tb}
C {lab_pin.sym} 0 750 0 0 {name=l59 sig_type=std_logic lab=vss}
T {tail B routing} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=Mq1 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05}
C {lab_pin.sym} 500 690 0 1 {name=l60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 720 0 0 {name=l61 sig_type=std_logic lab=glp}
C {lab_pin.sym} 500 750 0 1 {name=l62 sig_type=std_logic lab=ta}
C {lab_pin.sym} 500 720 0 1 {name=l63 sig_type=std_logic lab=vss}
T {short channel, 10 uA/um at the 0.3 mA crossing as in the vlo replica} 420 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=Mq2 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05}
C {lab_pin.sym} 980 690 0 1 {name=l64 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 720 0 0 {name=l65 sig_type=std_logic lab=gln}
C {lab_pin.sym} 980 750 0 1 {name=l66 sig_type=std_logic lab=ta}
C {lab_pin.sym} 980 720 0 1 {name=l67 sig_type=std_logic lab=vss}
T {pair A} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=Mq3 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05}
C {lab_pin.sym} 1460 690 0 1 {name=l68 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 720 0 0 {name=l69 sig_type=std_logic lab=gln}
C {lab_pin.sym} 1460 750 0 1 {name=l70 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1460 720 0 1 {name=l71 sig_type=std_logic lab=vss}
T {pair B} 1380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 720 0 0 {name=Mq4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05}
C {lab_pin.sym} 1940 690 0 1 {name=l72 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 720 0 0 {name=l73 sig_type=std_logic lab=glp}
C {lab_pin.sym} 1940 750 0 1 {name=l74 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1940 720 0 1 {name=l75 sig_type=std_logic lab=vss}
T {pair B} 1860 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 720 0 0 {name=Clp w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2400 690 0 0 {name=l76 sig_type=std_logic lab=lop}
C {lab_pin.sym} 2400 750 0 0 {name=l77 sig_type=std_logic lab=glp}
T {0.6 pF, LO loss under 1 dB into the quad gates} 2340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Cln w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 930 0 0 {name=l78 sig_type=std_logic lab=lon}
C {lab_pin.sym} 0 990 0 0 {name=l79 sig_type=std_logic lab=gln}
T {matches Clp} -60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 960 0 0 {name=Rlp w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 930 0 0 {name=l80 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 480 990 0 0 {name=l81 sig_type=std_logic lab=glp}
T {2.6 kohm, time constant 1.6 ns with Clp} 420 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 960 0 0 {name=Rln w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 930 0 0 {name=l82 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 960 990 0 0 {name=l83 sig_type=std_logic lab=gln}
T {matches Rlp} 900 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 960 0 0 {name=Cwlp model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1440 930 0 0 {name=l84 sig_type=std_logic lab=glp}
C {lab_pin.sym} 1440 990 0 0 {name=l85 sig_type=std_logic lab=vss}
T {LO route to Mq1 and Mq4} 1380 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 960 0 0 {name=Cwln model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1920 930 0 0 {name=l86 sig_type=std_logic lab=gln}
C {lab_pin.sym} 1920 990 0 0 {name=l87 sig_type=std_logic lab=vss}
T {LO route to Mq2 and Mq3} 1860 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=Rldp w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 990 0 0 {name=l89 sig_type=std_logic lab=outp}
T {about 450 ohm load at 0.6 mA} 2340 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rldn w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l91 sig_type=std_logic lab=outn}
T {matches Rldp} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1200 0 0 {name=Cif w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 480 1170 0 0 {name=l92 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 1230 0 0 {name=l93 sig_type=std_logic lab=outn}
T {0.9 pF across the loads, pole near 190 MHz} 420 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=Cwop model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 1230 0 0 {name=l95 sig_type=std_logic lab=vss}
T {IF routing} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1200 0 0 {name=Cwon model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l96 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 1230 0 0 {name=l97 sig_type=std_logic lab=vss}
T {IF routing} 1380 1250 0 0 0.2 0.2 {}
