v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematic.tcl from iwafe_bias.cell} -600 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vg}
C {opin.sym} -400 160 0 0 {name=p5 lab=vcg}
C {opin.sym} -400 200 0 0 {name=p6 lab=vmir}
C {opin.sym} -400 240 0 0 {name=p7 lab=vlo}
C {opin.sym} -400 280 0 0 {name=p8 lab=vq}
C {opin.sym} -400 320 0 0 {name=p9 lab=vsf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {takes iref, long channel for matching} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Mn1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05}
C {lab_pin.sym} 500 -30 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {1:1 copy of iref into the PMOS reference} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mn2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05}
C {lab_pin.sym} 980 -30 0 1 {name=l18 sig_type=std_logic lab=pc}
C {lab_pin.sym} 940 0 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {1:1 copy of iref into the cascode bias diode} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mnl l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05}
C {lab_pin.sym} 1460 -30 0 1 {name=l22 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1420 0 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1460 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l25 sig_type=std_logic lab=vss}
T {1:1 copy of iref through Rlo} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=Mpc0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 1940 30 0 1 {name=l26 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1900 0 0 0 {name=l27 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1940 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {one eighth of Mp0, shares the headroom between mirror and cascode} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mp0 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 2420 30 0 1 {name=l30 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2380 0 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {PMOS reference, 50 uA, wide for a low Vdsat at cold} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=Mp0c l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 20 270 0 1 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 240 0 0 {name=l35 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 210 0 1 {name=l36 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 240 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {cascode, its drain feeds the mirror gate} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=Mpm l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 500 270 0 1 {name=l38 sig_type=std_logic lab=pm}
C {lab_pin.sym} 460 240 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 210 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 240 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {50 uA into the M1m replica} 420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=Mpmc l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 980 270 0 1 {name=l42 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 940 240 0 0 {name=l43 sig_type=std_logic lab=pc}
C {lab_pin.sym} 980 210 0 1 {name=l44 sig_type=std_logic lab=pm}
C {lab_pin.sym} 980 240 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {cascode} 900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=Mps l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 1460 270 0 1 {name=l46 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1420 240 0 0 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 210 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 240 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {50 uA into the follower sink replica} 1380 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 240 0 0 {name=Mpsc l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 1940 270 0 1 {name=l50 sig_type=std_logic lab=vsf}
C {lab_pin.sym} 1900 240 0 0 {name=l51 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1940 210 0 1 {name=l52 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1940 240 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {cascode} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 240 0 0 {name=Mpq l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 2420 270 0 1 {name=l54 sig_type=std_logic lab=vq}
C {lab_pin.sym} 2380 240 0 0 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 210 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 240 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {50 uA into the sink replica} 2340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mpg l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.944e-11 ad=1.824e-11 ps=0.0001137 pd=0.0001051}
C {lab_pin.sym} 20 510 0 1 {name=l58 sig_type=std_logic lab=rg}
C {lab_pin.sym} -20 480 0 0 {name=l59 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 450 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {80 uA into the LNA replica, 3.6 mA in M1 at typical} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 480 0 0 {name=Mpv l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 500 510 0 1 {name=l62 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 460 480 0 0 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 450 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 480 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {50 uA into the M5 replica} 420 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=Mrg l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 980 450 0 1 {name=l66 sig_type=std_logic lab=rg}
C {lab_pin.sym} 940 480 0 0 {name=l67 sig_type=std_logic lab=rg}
C {lab_pin.sym} 980 510 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l69 sig_type=std_logic lab=vss}
T {one M1 finger, 1:48} 900 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 480 0 0 {name=Rgf w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 450 0 0 {name=l70 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1440 510 0 0 {name=l71 sig_type=std_logic lab=vg}
T {isolates the replica from vg} 1380 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=Mrm l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12 ad=2.38e-12 ps=1.468e-05 pd=1.468e-05}
C {lab_pin.sym} 1940 450 0 1 {name=l72 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 1900 480 0 0 {name=l73 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 1940 510 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 480 0 1 {name=l75 sig_type=std_logic lab=vss}
T {one finger of M1m, 1:10} 1860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=Mrc l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12 ad=2.38e-12 ps=1.468e-05 pd=1.468e-05}
C {lab_pin.sym} 2420 450 0 1 {name=l76 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2380 480 0 0 {name=l77 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 2420 510 0 1 {name=l78 sig_type=std_logic lab=sc}
C {lab_pin.sym} 2420 480 0 1 {name=l79 sig_type=std_logic lab=vss}
T {one finger of M5, 1:10} 2340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=Rc w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l80 sig_type=std_logic lab=sc}
C {lab_pin.sym} 0 750 0 0 {name=l81 sig_type=std_logic lab=vss}
T {4.7 kohm, sets X near 0.28 V and leaves the vcg source in saturation at cold} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 720 0 0 {name=Rlo w=1u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 690 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 750 0 0 {name=l83 sig_type=std_logic lab=vlo}
T {about 1.2 kohm, vlo 60 mV under vdd} 420 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=Mrq l=0.26u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 980 690 0 1 {name=l84 sig_type=std_logic lab=vq}
C {lab_pin.sym} 940 720 0 0 {name=l85 sig_type=std_logic lab=vq}
C {lab_pin.sym} 980 750 0 1 {name=l86 sig_type=std_logic lab=sq}
C {lab_pin.sym} 980 720 0 1 {name=l87 sig_type=std_logic lab=vss}
T {one sink finger, 1:12} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 720 0 0 {name=Rq w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 690 0 0 {name=l88 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1440 750 0 0 {name=l89 sig_type=std_logic lab=vss}
T {about 2.6 kohm, degenerates the replica as Rsa does the sink} 1380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 720 0 0 {name=Mrs l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 1940 690 0 1 {name=l90 sig_type=std_logic lab=vsf}
C {lab_pin.sym} 1900 720 0 0 {name=l91 sig_type=std_logic lab=vsf}
C {lab_pin.sym} 1940 750 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 720 0 1 {name=l93 sig_type=std_logic lab=vss}
T {one follower sink finger, 1:5} 1860 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 720 0 0 {name=Cbg w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2400 690 0 0 {name=l94 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2400 750 0 0 {name=l95 sig_type=std_logic lab=vss}
T {1.4 pF on every bias net} 2340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Cbc w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 930 0 0 {name=l96 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 0 990 0 0 {name=l97 sig_type=std_logic lab=vss}
T {holds the M5 gate still so it stays common gate} -60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 960 0 0 {name=Cbm w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 480 930 0 0 {name=l98 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 480 990 0 0 {name=l99 sig_type=std_logic lab=vss}
T {vmir bypass} 420 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=Cbl w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 960 930 0 0 {name=l100 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 960 990 0 0 {name=l101 sig_type=std_logic lab=vss}
T {vlo bypass} 900 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=Cbq w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1440 930 0 0 {name=l102 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1440 990 0 0 {name=l103 sig_type=std_logic lab=vss}
T {vq bypass} 1380 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 960 0 0 {name=Cbs w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1920 930 0 0 {name=l104 sig_type=std_logic lab=vsf}
C {lab_pin.sym} 1920 990 0 0 {name=l105 sig_type=std_logic lab=vss}
T {vsf bypass} 1860 1010 0 0 0.2 0.2 {}
