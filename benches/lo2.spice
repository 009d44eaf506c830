* Clock drive of the quadrature pair at twice the LO frequency
* 0 dBm available at the fundamental from 100 ohm differential, 25 ps edges

.param flo2=4.74e9
.param tlo2={1/flo2} edge2=25p alo2=0.36

* Starts at its mean, halfway up an edge, so the divider's coupling caps start uncharged
vlo2p lo2p_source 0 pwl(0 0 {edge2/2} {alo2} {tlo2/2-edge2/2} {alo2} {tlo2/2+edge2/2} {-alo2} {tlo2-edge2/2} {-alo2} {tlo2} 0) r=0
vlo2n lo2n_source 0 pwl(0 0 {edge2/2} {-alo2} {tlo2/2-edge2/2} {-alo2} {tlo2/2+edge2/2} {alo2} {tlo2-edge2/2} {alo2} {tlo2} 0) r=0
rlo2p lo2p_source lo2p 50
rlo2n lo2n_source lo2n 50
