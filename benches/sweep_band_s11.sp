* iwafe input reflection in 50 ohm from 2.3 to 2.6 GHz
.include netlist/iwafe.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlop lop 0 50
rlon lon 0 50
xfe vdd 0 iref rf lop lon ifp ifn iwafe
rif ifp ifn 2k
cif ifp ifn 2p

.control
set wr_singlescale
set wr_vecnames
ac lin 31 2.3e9 2.6e9
let s11_db = db(2 * v(rf) - 1)
wrdata sweep_band_s11.dat s11_db
.endc
.end
