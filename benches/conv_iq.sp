* iwafe_iq conversion gain, quadrature and power at -50 dBm
.include netlist/iwafe_iq.spice
.param prf=-50 rf_on=1
.include benches/drive_iq.spice

* The start state: the master latch tipped by 0.1 V, since a balanced divider can stay balanced
.ic v(xfe.xcore.xmix.xdiv.mp)=0.85 v(xfe.xcore.xmix.xdiv.mn)=0.95

.control
option gear reltol=1e-4

* 15 ns for the divider and the LO coupling, then one whole IF period
* The post script prints lo_settling_db, the change of the quad gates' LO between the first and
* last 20 LO periods of the window, so a window that opens too early shows at the slowest corner
tran 4.17p 48.4n 14.5n 8.33p
meas tran supply_current avg i(vdd) from=15n to=48.3n
meas tran supply_volts avg v(vdd) from=15n to=48.3n
let power_mw = -supply_current * supply_volts * 1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata conv_iq.dat v(rf) v(ifip) v(ifin) v(ifqp) v(ifqn) v(xfe.xcore.xmix.xmixi.glp) v(xfe.xcore.xmix.xmixi.gln) v(xfe.xcore.xmix.xmixq.glp) v(xfe.xcore.xmix.xmixq.gln)
.endc
.end
