v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode LNA core. Lg, Ls, Lin and Ld are coil instances one level up.} -480 -760 0 0 0.3 0.3 {}
T {ports} -480 -680 0 0 0.25 0.25 {}
C {devices/iopin.sym} -460 -620 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -460 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -460 -540 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -460 -500 0 0 {name=p4 lab=source}
C {devices/iopin.sym} -460 -460 0 0 {name=p5 lab=d1}
C {devices/iopin.sym} -460 -420 0 0 {name=p6 lab=s2}
C {devices/iopin.sym} -460 -380 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -460 -340 0 0 {name=p8 lab=vg}
C {devices/ipin.sym} -460 -300 0 0 {name=p9 lab=vcas}

T {input} -160 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -120 -560 0 0 {name=Cblk
model=cap_cmim
w=63e-6
l=63e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -120 -590 0 1 {name=p10 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -120 -530 0 1 {name=p11 sig_type=std_logic lab=gate}
T {5.96 pF, 11 ohm at 2.44 GHz, taken up by Lg.
Bottom plate on gate, away from the M1 gate.} -90 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -120 -420 0 0 {name=Rg
w=0.5e-6
l=19.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -120 -450 0 1 {name=p12 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -120 -390 0 1 {name=p13 sig_type=std_logic lab=g1}
T {10 kohm. Adds about 0.06 dB of noise and
settles with Cblk and Cex in about 70 ns.} -90 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -120 -280 0 0 {name=Cex
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -120 -310 0 1 {name=p14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -120 -250 0 1 {name=p15 sig_type=std_logic lab=source}
T {0.44 pF. Brings Cgs + Cex to about 0.7 pF, which
with Lg and Ls sets the 50 ohm match and the input Q.} -90 -300 0 0 0.2 0.2 {}

T {common source} -160 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=M1
l=0.13u
w=48u
ng=12
m=4
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=@rfmode"}
C {devices/lab_pin.sym} -80 -90 0 1 {name=p16 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -80 -30 0 1 {name=p18 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -80 -60 0 1 {name=p19 sig_type=std_logic lab=vss}
T {Four instances of 12 fingers, 4 um each, 192 um in all: gm near 38 mS at 3.6 mA.
rfmode=1 brings in the kit's gate and substrate resistance. Its gate resistance
is a fixed 40 ohm per instance, so the device is split in four (m=4).
as, ad, ps and pd are the values that sg13g2_moslv_mod.lib computes for
12 fingers of 4 um when as=0, written out so that the netlist carries them.} -20 -120 0 0 0.2 0.2 {}

T {interstage} 560 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -560 0 0 {name=Cd1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -590 0 1 {name=p20 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 600 -530 0 1 {name=p21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -420 0 0 {name=Cs2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -450 0 1 {name=p22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 600 -390 0 1 {name=p23 sig_type=std_logic lab=vss}
T {97 fF each. With Lin = 3 nH they trim the
interstage resonance. The device capacitances
at d1 and s2 do most of it.} 630 -520 0 0 0.2 0.2 {}

T {common gate} 560 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=M2
l=0.13u
w=48u
ng=12
m=4
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd rfmode=@rfmode"}
C {devices/lab_pin.sym} 640 -230 0 1 {name=p24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -200 0 0 {name=p25 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 640 -170 0 1 {name=p26 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 640 -200 0 1 {name=p27 sig_type=std_logic lab=vss}
T {Same unit as M1. The width keeps Vgs2 low, so d1
stays 0.37 V above vss at ss, 1.08 V and -40 C.} 700 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 620 -40 0 0 {name=Cbyp
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p28 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 620 -10 0 1 {name=p29 sig_type=std_logic lab=vss}
T {4.06 pF. AC ground for the M2 gate,
16 ohm at 2.44 GHz.} 650 -60 0 0 0.2 0.2 {}

T {output} 1160 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -560 0 0 {name=Rd
w=2e-6
l=2.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=p31 sig_type=std_logic lab=out}
T {370 ohm across Ld. Damps the output tank so that mu
stays near 1.35 with the LNA alone, and brings G_m
down to about 58 mS. It carries only the DC drop of Ld.} 1230 -580 0 0 0.2 0.2 {}

T {estimated wire load} 1160 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -340 0 0 {name=Cwg model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=p32 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=p33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 -340 0 0 {name=Cwd model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=p34 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=p35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 -340 0 0 {name=Cws model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1440 -370 0 1 {name=p36 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1440 -310 0 1 {name=p37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 -340 0 0 {name=Cwo model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1560 -370 0 1 {name=p38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1560 -310 0 1 {name=p39 sig_type=std_logic lab=vss}
T {Routing estimates, not MIMs: g1 takes Cblk, Cex, Rg and four gate feeds,
d1 and out four drain straps each. The kit's cparasitic follows the cap
corner. These four go when the cell is drawn and extracted.} 1160 -260 0 0 0.2 0.2 {}
