* iwafe single-tone conversion over two IF periods, for the LO and compression sweeps
.include netlist/iwafe.spice
.param prf=-50 rf_on=1
.include benches/drive.spice

.control
option gear reltol=1e-4
set wr_singlescale
set wr_vecnames

* 15 ns settling, then two whole IF periods: the last is measured, the one before shows settling
tran 4.17p 81.7n 14.5n 8.33p
wrdata sweep_conv.dat v(rf) v(ifp) v(ifn) v(lop) v(lon)
.endc
.end
