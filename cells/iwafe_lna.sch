v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode LNA core. Lg, Ls, Lin and Ld are coil instances one level up.} -900 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -820 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 0 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -300 0 1 {name=p3 lab=gate}
C {devices/iopin.sym} -80 -80 1 0 {name=p4 lab=source}
C {devices/iopin.sym} 240 -440 0 0 {name=p5 lab=d1}
C {devices/iopin.sym} 440 -440 0 1 {name=p6 lab=s2}
C {devices/iopin.sym} 840 -660 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -520 -500 1 0 {name=p8 lab=vg}
C {devices/ipin.sym} 280 -640 0 0 {name=p9 lab=vcas}

N -900 -820 640 -820 {lab=vdd}
N -900 0 -20 0 {lab=vss}
N -20 0 160 0 {lab=vss}
N 160 0 340 0 {lab=vss}
N 340 0 540 0 {lab=vss}
N 540 0 700 0 {lab=vss}

N -900 -300 -790 -300 {lab=gate}
N -730 -300 -620 -300 {lab=g1}
N -620 -300 -520 -300 {lab=g1}
N -520 -300 -300 -300 {lab=g1}
N -300 -300 -120 -300 {lab=g1}
N -520 -370 -520 -300 {lab=g1}
N -520 -500 -520 -430 {lab=vg}
N -300 -300 -300 -250 {lab=g1}
N -300 -190 -300 -140 {lab=source}
N -300 -140 -80 -140 {lab=source}
N -80 -270 -80 -140 {lab=source}
N -80 -140 -80 -80 {lab=source}
N -80 -300 -20 -300 {lab=vss}
N -20 -300 -20 0 {lab=vss}
C {devices/lab_wire.sym} -620 -300 0 0 {name=p10 sig_type=std_logic lab=g1}

N -80 -330 -80 -440 {lab=d1}
N -80 -440 160 -440 {lab=d1}
N 160 -440 240 -440 {lab=d1}
N 160 -380 160 0 {lab=vss}

N 440 -440 540 -440 {lab=s2}
N 540 -440 640 -440 {lab=s2}
N 640 -440 640 -530 {lab=s2}
N 640 -560 700 -560 {lab=vss}
N 700 -560 700 0 {lab=vss}
N 540 -380 540 0 {lab=vss}

N 280 -640 340 -640 {lab=vcas}
N 340 -640 560 -640 {lab=vcas}
N 560 -640 560 -560 {lab=vcas}
N 560 -560 600 -560 {lab=vcas}
N 340 -580 340 0 {lab=vss}

N 640 -820 640 -770 {lab=vdd}
N 640 -710 640 -660 {lab=out}
N 640 -660 640 -590 {lab=out}
N 640 -660 840 -660 {lab=out}

C {sg13g2_pr/cap_cmim.sym} -760 -300 1 0 {name=Cblk
model=cap_cmim
w=63e-6
l=63e-6
m=1
spiceprefix=X}
T {5.96 pF, 11 ohm at 2.44 GHz,
taken up by Lg. Bottom plate
on gate, away from M1.} -880 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -520 -400 0 0 {name=Rg
w=0.5e-6
l=19.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.0k}
T {10 kohm. About 0.06 dB of noise,
settles with Cblk and Cex in 70 ns} -780 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -300 -220 0 0 {name=Cex
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X}
T {0.44 pF. Cgs + Cex near 0.7 pF
sets the 50 ohm match and the
input Q with Lg and Ls} -620 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M1
l=0.13u
w=4u
ng=1
m=48
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {48 fingers of 4 um, 192 um in all,
gm near 38 mS at 3.6 mA. rfmode=1
gives each drawn finger its own
gate resistance, as extracted} -290 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 160 -410 0 0 {name=Cd1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 -410 0 0 {name=Cs2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
T {Lin joins d1
and s2 outside} 250 -420 0 0 0.2 0.2 {}
T {Cd1 and Cs2, 97 fF each. With
Lin they trim the interstage
resonance. The device capacitances
at d1 and s2 do most of it.} 360 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 620 -560 0 0 {name=M2
l=0.13u
w=4u
ng=1
m=48
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
T {Same unit as M1. Low Vgs2 keeps
d1 0.37 V above vss at ss, 1.08 V
and -40 C} 370 -535 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 340 -610 0 0 {name=Cbyp
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
T {4.06 pF, 16 ohm at 2.44 GHz.
AC ground for the M2 gate.
The core ties vcas to vdd.} 100 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 640 -740 0 0 {name=Rd
w=2e-6
l=2.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=372}
T {370 ohm across Ld. Damps the output
tank, mu near 1.35 with the LNA alone,
G_m near 58 mS. Carries only the DC
drop of Ld.} 400 -800 0 0 0.2 0.2 {}
