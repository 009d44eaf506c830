* iwafe conversion gain, supply power and headroom at -50 dBm
.include netlist/iwafe.spice
.param prf=-50 rf_on=1
.include benches/drive.spice

.control
option gear reltol=1e-4

* headroom at the operating point
op
let m5_margin_v = @n.xfe.xcore.xmix.xm5.nsg13_lv_nmos[vds] - @n.xfe.xcore.xmix.xm5.nsg13_lv_nmos[vdss]
let m1m_margin_v = @n.xfe.xcore.xmix.xm1m.nsg13_lv_nmos[vds] - @n.xfe.xcore.xmix.xm1m.nsg13_lv_nmos[vdss]
let m2m_margin_v = @n.xfe.xcore.xmix.xm2m.nsg13_lv_nmos[vds] - @n.xfe.xcore.xmix.xm2m.nsg13_lv_nmos[vdss]
let quad_margin_v = @n.xfe.xcore.xmix.xmq1.nsg13_lv_nmos[vds] - @n.xfe.xcore.xmix.xmq1.nsg13_lv_nmos[vdss]
let sink_margin_v = @n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos[vds] - @n.xfe.xcore.xmix.xmqa.nsg13_lv_nmos[vdss]
let m1_margin_v = @n.xfe.xcore.xlna.xm1.nsg13_lv_nmos[vds] - @n.xfe.xcore.xlna.xm1.nsg13_lv_nmos[vdss]
let m2_margin_v = @n.xfe.xcore.xlna.xm2.nsg13_lv_nmos[vds] - @n.xfe.xcore.xlna.xm2.nsg13_lv_nmos[vdss]
let follower_sink_margin_v = @n.xfe.xcore.xbuf.xmkp.nsg13_lv_nmos[vds] - @n.xfe.xcore.xbuf.xmkp.nsg13_lv_nmos[vdss]
let vlo_source_margin_v = abs(@n.xfe.xcore.xbias.xmpl.nsg13_lv_pmos[vds]) - abs(@n.xfe.xcore.xbias.xmpl.nsg13_lv_pmos[vdss])
let vcg_source_margin_v = abs(@n.xfe.xcore.xbias.xmpv.nsg13_lv_pmos[vds]) - abs(@n.xfe.xcore.xbias.xmpv.nsg13_lv_pmos[vdss])
let vlo_below_vdd_v = v(vdd) - v(xfe.xcore.vlo)
let vcg_below_vdd_v = v(vdd) - v(xfe.xcore.vcg)
let x_v = v(xfe.xcore.xmix.x)
let if_common_v = v(ifp)
let iref_v = v(iref)
print m5_margin_v m1m_margin_v m2m_margin_v quad_margin_v sink_margin_v m1_margin_v m2_margin_v follower_sink_margin_v
print vlo_source_margin_v vcg_source_margin_v vlo_below_vdd_v vcg_below_vdd_v x_v if_common_v iref_v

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
