.subckt integrator in out loop_in vri ibn vdd vss
* junction rule for every mos: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width
* keep fingers at 5 um or less, the models stop scaling with width on wide single fingers

* bias
xmbn ibn ibn vss vss sg13_lv_nmos w=5u l=1u ad=1.5p as=1.5p pd=10.6u ps=10.6u $ reference diode
xmbp1 vbp ibn vss vss sg13_lv_nmos w=5u l=1u ad=1.5p as=1.5p pd=10.6u ps=10.6u $ about 13 uA to the pmos diode at its higher vds
xmbp2 vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ad=6p as=6p pd=40.6u ps=40.6u $ 5.6th of a fold source, sets 70 uA there
xmcn1 vcn vcn scn vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ cascode bias diode, same current density as xmnc1
xrcn scn vss vss rppd w=0.5u l=76u $ sink vds about 0.2 v, keeps xmns 50 mV above vdsat at 85 c
xmcn2 vcn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ 5 uA
xmcp1 vcp ibn vss vss sg13_lv_nmos w=2.5u l=1u ad=0.75p as=0.75p pd=5.6u ps=5.6u $ 5 uA
xmcp2 vcp vcp scp vdd sg13_lv_pmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ cascode bias diode
xrcp vdd scp vss rppd w=0.5u l=72u $ fold nodes about 0.22 v below vdd, room for xmps and xmpc2 at 1.08 v

* input pair
xmtail tail ibn vss vss sg13_lv_nmos w=40u l=1u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ 80 uA tail, sinks the full-scale cf current
xmin1 fold1 vri tail vss sg13_lv_nmos w=40u l=1u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ weak inversion for gm
xmin2 fold2 in tail vss sg13_lv_nmos w=40u l=1u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ weak inversion for gm

* folded cascode
xmps1 fold1 vbp vdd vdd sg13_lv_pmos w=112u l=1u ng=28 ad=33.6p as=33.6p pd=224.6u ps=224.6u $ 70 uA at low vsd, 25 uA left for the cascodes
xmps2 fold2 vbp vdd vdd sg13_lv_pmos w=112u l=1u ng=28 ad=33.6p as=33.6p pd=224.6u ps=224.6u $ 70 uA at low vsd, 25 uA left for the cascodes
xmpc1 mirror vcp fold1 vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ cascode, low vsd at rest
xmpc2 out vcp fold2 vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ cascode, low vsd at rest
xmnc1 mirror vcn sink1 vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ cascode, low vdsat for the output swing
xmnc2 out vcn sink2 vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ cascode, low vdsat for the output swing
xmns1 sink1 ngate vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ wide-swing mirror, vgs high enough for xmln
xmns2 sink2 ngate vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ wide-swing mirror, vgs high enough for xmln

* mirror gate level shift
* the mirror gate sits 0.2 v below the diode node, because xmns vgs alone cannot hold both
* xmns1 and xmnc1 out of triode when vth falls to 0.16 v (fast, 85 c)
xmlp mirror vbp vdd vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ one fold-source finger, returns the shift current to the diode node
xrls mirror ngate vss rppd w=0.5u l=174u $ 90 kohm, 0.2 v at 2.5 uA
xcls mirror ngate cap_cmim w=20u l=20u $ 0.6 pf bypass, keeps the mirror pole where it was
xmln ngate ibn vss vss sg13_lv_nmos w=1.6u l=1u ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 2.5 uA, matches xmlp so the diode node gets no net current

xcc out vss cap_cmim w=25.8u l=25.8u $ 1 pf compensation, the shaper's series resistor hides its capacitor

* feedback
xcf loop_in in cap_cmim w=63.25u l=63.25u $ 6 pf
xrf loop_in in vss rppd w=1u l=194u $ 50 kohm, 300 ns with cf
.ends
