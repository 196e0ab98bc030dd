preamp sink margins and levels at the corner of the model lines below
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
.param vdd=1.2
.param range_select=0

.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/decoupling.spice
.include ../spice/integrator.spice

* supply through the bonds
vsupply vdd_pin 0 {vdd}
lvdd vdd_pin vdd_bond 100n
rvdd vdd_bond vdd 1
lvss vss_bond 0 100n
rvss vss vss_bond 1

* reference current and unused bias outputs
iiref vdd iref 10u
rref vdd iref 10meg
xbias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd vss bias
rshaper ib_shaper vss 10k
rservo ib_servo vss 10k
rcomparator ib_comparator vss 10k
rhold ib_hold vss 10k

* detector at rest
cdetector det 0 10p
rdetector det in 20

* preamplifier into the integrator
vrange range 0 {range_select*vdd}
xpreamp in vg range loop loop ib_preamp vdd vss preamp
xintegrator vg io io vri ib_integrator vdd vss integrator
cw_vg vg vss 30f
cload io vss 1p

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* margins in mv, vds - vdss of each conducting sink unit; output units 2 to 10 are off in the 20 pc range
foreach range 2pc 20pc
  if $range eq 20pc
    alterparam range_select=1
    reset
  end
  op
  echo input_v_$range = $&v(in)
  echo cg_drain_v_$range = $&v(xpreamp.cgd)
  foreach unit 1 2 3 4 5 6 7 8 9 10
    let margin = 1000*(@n.xpreamp.xmsi{$unit}.nsg13_lv_nmos[vds] - @n.xpreamp.xmsi{$unit}.nsg13_lv_nmos[vdss])
    echo sink_in{$unit}_mv_$range = $&margin
  end
  if $range eq 2pc
    set units = ( 1 2 3 4 5 6 7 8 9 10 )
  else
    set units = ( 1 )
  end
  foreach unit $units
    let margin = 1000*(@n.xpreamp.xmso{$unit}.nsg13_lv_nmos[vds] - @n.xpreamp.xmso{$unit}.nsg13_lv_nmos[vdss])
    echo sink_out{$unit}_mv_$range = $&margin
  end
end
.endc
.end
