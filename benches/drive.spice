* Front end drive and loads shared by the transient benches
* RF from 50 ohm at prf dBm available, LO from benches/lo.spice, IF into 2 kohm and 2 pF

.param frf=2.40e9 fif=30e6
.param ars={rf_on*sqrt(8*50*1e-3*pow(10, prf/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

vrf rf_source 0 sin(0 {ars} {frf})
rrf rf_source rf 50

.include benches/lo.spice

xfe vdd 0 iref rf lop lon ifp ifn iwafe

rif ifp ifn 2k
cif ifp ifn 2p
