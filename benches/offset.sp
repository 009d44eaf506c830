* iwafe untrimmed IF offset with the LO running and no RF
.include netlist/iwafe.spice
.param prf=-50 rf_on=0
.include benches/drive.spice

.control
option gear reltol=1e-4

* Means over 20 whole LO periods each after the LO bias has settled
tran 10p 32n 14.5n 10p
let if_differential = v(ifp) - v(ifn)
meas tran if_mean_first avg if_differential from=15n to=23.43882n
meas tran if_mean_second avg if_differential from=23.43882n to=31.87764n
let if_offset_mv = if_mean_first * 1000
let if_drift_mv = abs(if_mean_second - if_mean_first) * 1000
print if_offset_mv if_drift_mv
.endc
.end
