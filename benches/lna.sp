LNA interstage gain, Lin against the same cascode without it, 2.40 to 2.48 GHz

.include netlist/coil.spice

* The specification compares the two on the schematic, so both arms are bench
* copies of cells/iwafe_lna.sch with its former wire estimates, whatever the
* layout keys make of iwafe_lna. Both drive the mixer as it is simulated.
.subckt lna_lin vdd vss gate source d1 s2 out vg vcas
xcblk g1 gate cap_cmim w=63e-6 l=63e-6 m=1
xrg vg g1 vss rppd w=0.5e-6 l=19.2e-6 m=1 b=0
xcex g1 source cap_cmim w=17e-6 l=17e-6 m=1
xm1 d1 g1 source vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48 rfmode=1
xcd1 d1 vss cap_cmim w=8e-6 l=8e-6 m=1
xcs2 s2 vss cap_cmim w=8e-6 l=8e-6 m=1
xm2 out vcas s2 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48 rfmode=1
xcbyp vcas vss cap_cmim w=52e-6 l=52e-6 m=1
xrd vdd out vss rppd w=2e-6 l=2.6e-6 m=1 b=0
xcwg g1 vss cparasitic c=15f
xcwd d1 vss cparasitic c=15f
xcws s2 vss cparasitic c=10f
xcwo out vss cparasitic c=15f
.ends lna_lin

* The same cascode with d1 tied to s2 and without Cd1, Cs2 or Lin
* The joined midpoint takes the d1 wire estimate.
.subckt lna_plain vdd vss gate source mid out vg vcas
xcblk g1 gate cap_cmim w=63e-6 l=63e-6 m=1
xrg vg g1 vss rppd w=0.5e-6 l=19.2e-6 m=1 b=0
xcex g1 source cap_cmim w=17e-6 l=17e-6 m=1
xm1 mid g1 source vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48 rfmode=1
xm2 out vcas mid vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48 rfmode=1
xcbyp vcas vss cap_cmim w=52e-6 l=52e-6 m=1
xrd vdd out vss rppd w=2e-6 l=2.6e-6 m=1 b=0
xcwg g1 vss cparasitic c=15f
xcwm mid vss cparasitic c=15f
xcwo out vss cparasitic c=15f
.ends lna_plain

* supply and shared bias
vdd vdd 0 {vdd}
vcas vcas 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref vg vcg vmir vlo vq vsf iwafe_bias

* with Lin
vsource_lin source_lin 0 dc 0 ac 1
rsource_lin source_lin rf_lin 50
xlg_lin rf_lin gate_lin coil l={coil_lg}
xls_lin src_lin 0 coil l={coil_ls}
xlin d1_lin s2_lin coil l={coil_lin}
vsupply_lin vdd vdd_lin 0
xld_lin vdd_lin out_lin coil l={coil_ld}
xlna vdd_lin 0 gate_lin src_lin d1_lin s2_lin out_lin vg vcas lna_lin
rlop_lin lop_lin 0 50
rlon_lin lon_lin 0 50
xmix_lin vdd 0 out_lin lop_lin lon_lin mixp_lin mixn_lin vcg vmir vlo vq iwafe_mixer

* without Lin
vsource_plain source_plain 0 dc 0 ac 1
rsource_plain source_plain rf_plain 50
xlg_plain rf_plain gate_plain coil l={coil_lg}
xls_plain src_plain 0 coil l={coil_ls}
vsupply_plain vdd vdd_plain 0
xld_plain vdd_plain out_plain coil l={coil_ld}
xplain vdd_plain 0 gate_plain src_plain mid_plain out_plain vg vcas lna_plain
rlop_plain lop_plain 0 50
rlon_plain lon_plain 0 50
xmix_plain vdd 0 out_plain lop_plain lon_plain mixp_plain mixn_plain vcg vmir vlo vq iwafe_mixer

.control
op
let id_lin_ma = i(vsupply_lin)*1000
let id_plain_ma = i(vsupply_plain)*1000
echo "id_lin_ma = $&id_lin_ma"
echo "id_plain_ma = $&id_plain_ma"

* nine points 10 MHz apart, so index 4 is 2.44 GHz
* Gain is taken from the rf pin to X, the mixer input, where the LNA current turns into voltage
ac lin 9 2.40e9 2.48e9
let gain_lin = db(v(xmix_lin.x)/v(rf_lin))
let gain_plain = db(v(xmix_plain.x)/v(rf_plain))
let gain_lin_db = gain_lin[4]
let gain_plain_db = gain_plain[4]
let interstage_gain_db = gain_lin_db - gain_plain_db
let d1_over_gate = mag(v(d1_lin) / v(xlna.g1))
let d1_over_gate_center = d1_over_gate[4]
print gain_lin_db gain_plain_db interstage_gain_db d1_over_gate_center
.endc

.end
