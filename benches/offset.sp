* iwafe untrimmed IF offset with the LO running and no RF
.include netlist/iwafe.spice
.param prf=-50 rf_on=0
.include benches/drive.spice

.control
option gear reltol=1e-4

* Means over whole IF periods (79 LO periods each) after the LO bias has settled
tran 10p 81.7n 14.5n 10p
let if_differential = v(ifp) - v(ifn)
meas tran if_mean_first avg if_differential from=15n to=48.3333n
meas tran if_mean_second avg if_differential from=48.3333n to=81.6667n
let if_offset_mv = if_mean_first * 1000
let if_drift_mv = abs(if_mean_second - if_mean_first) * 1000
print if_offset_mv if_drift_mv
.endc
.end
