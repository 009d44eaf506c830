v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Written by cells/schematic.tcl from iwafe_ifbuf.cell} -600 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vsf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msp l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {wide and long, gm near 5 mS and low Vgs for cold headroom} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Msn l=0.5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038}
C {lab_pin.sym} 500 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 30 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {matches Msp} 420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mkp l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5e-12 ad=5.5e-12 ps=3.22e-05 pd=3.22e-05}
C {lab_pin.sym} 980 -30 0 1 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 0 0 0 {name=l17 sig_type=std_logic lab=vsf}
C {lab_pin.sym} 980 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {0.25 mA, 5 times the vsf replica} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mkn l=0.5u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.5e-12 ad=5.5e-12 ps=3.22e-05 pd=3.22e-05}
C {lab_pin.sym} 1460 -30 0 1 {name=l20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 0 0 0 {name=l21 sig_type=std_logic lab=vsf}
C {lab_pin.sym} 1460 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches Mkp} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 0 0 0 {name=Cwop model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l24 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {IF output routing to the pads} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=Cwon model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2400 30 0 0 {name=l27 sig_type=std_logic lab=vss}
T {IF output routing to the pads} 2340 50 0 0 0.2 0.2 {}
