* Drive and loads of the quadrature pair's transient benches
* RF from 50 ohm at prf dBm available, the clock from benches/lo2.spice, each IF pair into 2 kohm and 2 pF

.param frf=2.40e9 fif=30e6
.param ars={rf_on*sqrt(8*50*1e-3*pow(10, prf/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

vrf rf_source 0 sin(0 {ars} {frf})
rrf rf_source rf 50

.include benches/lo2.spice

xfe vdd 0 iref rf lo2p lo2n ifip ifin ifqp ifqn iwafe_iq

rifi ifip ifin 2k
cifi ifip ifin 2p
rifq ifqp ifqn 2k
cifq ifqp ifqn 2p
