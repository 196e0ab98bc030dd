integrator margins: vds - vdsat in mV of the ota devices, at rest and at the full-scale output
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
.param vdd=1.2

.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/shaper.spice

* integrator between the bias block and the shaper, as in the channel
vsupply vdd 0 {vdd}
iiref vdd iref 10u
rref vdd iref 10meg
xbias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd 0 bias
xintegrator vg io io vri ib_integrator vdd 0 integrator
xshaper io so so vri vbl ib_shaper vdd 0 shaper
cw_vg vg 0 30f
cw_io io 0 20f

* preamplifier output as an ideal current, with the detector's 40 ns decay
ievent 0 vg dc 0 exp(0 {2p/40.27n} 10n 0.23n 10.5n 40n)
isignal 0 vg dc 0

.control
* the osdi models load here so that the deck runs without a .spiceinit beside it
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
option rshunt=1e12

* at rest
op
let out_rest = v(io)
let offset = 1000 * (v(vg) - v(vri))
echo "offset_mv = $&offset"
let margin = 1000 * (@n.xintegrator.xmtail.nsg13_lv_nmos[vds] - @n.xintegrator.xmtail.nsg13_lv_nmos[vdss])
echo "rest_xmtail = $&margin"
let margin = 1000 * (@n.xintegrator.xmin1.nsg13_lv_nmos[vds] - @n.xintegrator.xmin1.nsg13_lv_nmos[vdss])
echo "rest_xmin1 = $&margin"
let margin = 1000 * (@n.xintegrator.xmin2.nsg13_lv_nmos[vds] - @n.xintegrator.xmin2.nsg13_lv_nmos[vdss])
echo "rest_xmin2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmps1.nsg13_lv_pmos[vds] - @n.xintegrator.xmps1.nsg13_lv_pmos[vdss])
echo "rest_xmps1 = $&margin"
let margin = 1000 * (@n.xintegrator.xmps2.nsg13_lv_pmos[vds] - @n.xintegrator.xmps2.nsg13_lv_pmos[vdss])
echo "rest_xmps2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmpc1.nsg13_lv_pmos[vds] - @n.xintegrator.xmpc1.nsg13_lv_pmos[vdss])
echo "rest_xmpc1 = $&margin"
let margin = 1000 * (@n.xintegrator.xmpc2.nsg13_lv_pmos[vds] - @n.xintegrator.xmpc2.nsg13_lv_pmos[vdss])
echo "rest_xmpc2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmnc1.nsg13_lv_nmos[vds] - @n.xintegrator.xmnc1.nsg13_lv_nmos[vdss])
echo "rest_xmnc1 = $&margin"
let margin = 1000 * (@n.xintegrator.xmnc2.nsg13_lv_nmos[vds] - @n.xintegrator.xmnc2.nsg13_lv_nmos[vdss])
echo "rest_xmnc2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmns1.nsg13_lv_nmos[vds] - @n.xintegrator.xmns1.nsg13_lv_nmos[vdss])
echo "rest_xmns1 = $&margin"
let margin = 1000 * (@n.xintegrator.xmns2.nsg13_lv_nmos[vds] - @n.xintegrator.xmns2.nsg13_lv_nmos[vdss])
echo "rest_xmns2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmlp.nsg13_lv_pmos[vds] - @n.xintegrator.xmlp.nsg13_lv_pmos[vdss])
echo "rest_xmlp = $&margin"
let margin = 1000 * (@n.xintegrator.xmln.nsg13_lv_nmos[vds] - @n.xintegrator.xmln.nsg13_lv_nmos[vdss])
echo "rest_xmln = $&margin"

* full-scale event, 2 pC
set out_rest = "$&out_rest"
tran 0.2n 400n
meas tran out_low min v(io) from=10n to=400n
if out_low > 0
  set out_low = "$&out_low"
else
  echo "error: no full-scale output"
  quit 1
end
let swing = 1000 * ($out_rest - $out_low)
echo "swing_mv = $&swing"

* the same output level held by a dc current, scaled from the output step at 1 uA
alter isignal dc = 1u
op
let slope = ($out_rest - v(io)) / 1u
let current = ($out_rest - $out_low) / slope
alter isignal dc = $&current
op
let margin = 1000 * (@n.xintegrator.xmnc2.nsg13_lv_nmos[vds] - @n.xintegrator.xmnc2.nsg13_lv_nmos[vdss])
echo "swing_xmnc2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmns2.nsg13_lv_nmos[vds] - @n.xintegrator.xmns2.nsg13_lv_nmos[vdss])
echo "swing_xmns2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmpc2.nsg13_lv_pmos[vds] - @n.xintegrator.xmpc2.nsg13_lv_pmos[vdss])
echo "swing_xmpc2 = $&margin"
let margin = 1000 * (@n.xintegrator.xmps2.nsg13_lv_pmos[vds] - @n.xintegrator.xmps2.nsg13_lv_pmos[vdss])
echo "swing_xmps2 = $&margin"
.endc
.end
