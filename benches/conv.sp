* iwafe conversion gain and supply power at -50 dBm
.include netlist/iwafe.spice
.param prf=-50 rf_on=1
.include benches/drive.spice

.control
option gear reltol=1e-4

* 30 ns settling, then two whole IF periods
tran 4.17p 96.7n 29.5n 4.17p
meas tran supply_current avg i(vdd) from=30n to=96.6n
meas tran supply_volts avg v(vdd) from=30n to=96.6n
let power_mw = -supply_current * supply_volts * 1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(rf) v(ifp) v(ifn)
.endc
.end
