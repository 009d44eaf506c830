* iwafe_iq input reflection in 50 ohm over the band
.include netlist/iwafe_iq.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
rlo2p lo2p 0 50
rlo2n lo2n 0 50
xfe vdd 0 iref rf lo2p lo2n ifip ifin ifqp ifqn iwafe_iq

rifi ifip ifin 2k
cifi ifip ifin 2p
rifq ifqp ifqn 2k
cifq ifqp ifqn 2p

.control
ac lin 17 2.40e9 2.48e9
let s11_db = db(2 * v(rf) - 1)
let s11_max_db = vecmax(s11_db)
let s11_center_db = s11_db[8]
print s11_max_db s11_center_db
.endc
.end
