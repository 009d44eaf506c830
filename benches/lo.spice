* LO drive shared by the front-end and model benches
* +0.25 dBm available at the fundamental from 100 ohm differential, 50 ps edges

.param flo=2.37e9
.param tlo={1/flo} edge=50p alo=0.37

* LO starts at its mean, halfway up an edge, so the coupling caps start uncharged
vlop lop_source 0 pwl(0 0 {edge/2} {alo} {tlo/2-edge/2} {alo} {tlo/2+edge/2} {-alo} {tlo-edge/2} {-alo} {tlo} 0) r=0
vlon lon_source 0 pwl(0 0 {edge/2} {-alo} {tlo/2-edge/2} {-alo} {tlo/2+edge/2} {alo} {tlo-edge/2} {alo} {tlo} 0) r=0
rlop lop_source lop 50
rlon lon_source lon 50
