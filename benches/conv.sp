* iwafe conversion gain and supply power at -50 dBm
.include netlist/iwafe.spice
.param prf=-50 rf_on=1
.include benches/drive.spice

.control
option gear reltol=1e-4

* 15 ns settling, then one whole IF period
tran 4.17p 48.4n 14.5n 8.33p
meas tran supply_current avg i(vdd) from=15n to=48.3n
meas tran supply_volts avg v(vdd) from=15n to=48.3n
let power_mw = -supply_current * supply_volts * 1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(rf) v(ifp) v(ifn)
.endc
.end
