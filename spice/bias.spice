* junction areas: ad = as = w * 0.3u, pd = ps = 2 * (w + 0.3u)

.subckt bias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd vss

* reference diode and turn to pmos
xmn0 iref iref vss vss sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 8 um2, strong inversion at 10 uA for matching
xmn1 pref iref vss vss sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ copy of the diode, feeds the pmos diode
xmp0 pref pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ vsg near 0.45 v keeps 0.6 v of compliance at 1.08 v

* 10 uA to each block
xmp1 ib_preamp pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ unit copy of the pmos diode
xmp2 ib_integrator pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ unit copy of the pmos diode
xmp3 ib_shaper pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ unit copy of the pmos diode
xmp4 ib_servo pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ unit copy of the pmos diode
xmp5 ib_comparator pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ unit copy of the pmos diode
xmp6 ib_hold pref vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ unit copy of the pmos diode

* reference divider, ratios of vdd so the mirror headroom scales with the supply
xrtop vdd vri vss rppd w=2u l=190u $ 0.425 of vdd, 20 uA through 60 kohm
xrmid vri vbl vss rppd w=2u l=139u $ 0.31 of vdd
xrbot vbl vss vss rppd w=2u l=118u $ 0.265 of vdd
xcvri vri vss cap_cmim w=40u l=40u $ 2.4 pF, keeps vri quiet under the shaper divider current
xcvbl vbl vss cap_cmim w=40u l=40u $ 2.4 pF, vbl is the shaper, servo and buffer reference

* wiring
cw_pref pref vss 10f
cw_vri vri vss 20f
cw_vbl vbl vss 20f

.ends
