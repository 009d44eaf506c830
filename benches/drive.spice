* Front end drive and loads shared by the transient benches
* RF from 50 ohm at prf dBm available, LO 0 dBm from 100 ohm with 50 ps edges, IF into 2 kohm and 2 pF

.param frf=2.40e9 flo=2.37e9 fif=30e6
.param ars={rf_on*sqrt(8*50*1e-3*pow(10, prf/10))}
.param tlo={1/flo} edge=50p alo=0.37

vdd vdd 0 {vdd}
iref vdd iref 50u

vrf rf_source 0 sin(0 {ars} {frf})
rrf rf_source rf 50

* LO starts at its mean, halfway up an edge, so the coupling caps start uncharged
vlop lop_source 0 pwl(0 0 {edge/2} {alo} {tlo/2-edge/2} {alo} {tlo/2+edge/2} {-alo} {tlo-edge/2} {-alo} {tlo} 0) r=0
vlon lon_source 0 pwl(0 0 {edge/2} {-alo} {tlo/2-edge/2} {-alo} {tlo/2+edge/2} {alo} {tlo-edge/2} {alo} {tlo} 0) r=0
rlop lop_source lop 50
rlon lon_source lon 50

xfe vdd 0 iref rf lop lon ifp ifn iwafe

rif ifp ifn 2k
cif ifp ifn 2p
