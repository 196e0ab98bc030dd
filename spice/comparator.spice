.subckt comparator in thr hit ibn vdd vss
* junction rule: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on finger-summed width

* bias
xmb0 ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 10 ua input diode
xmb1 vbp ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ 5 ua into the pmos diode
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ low density for tail headroom at 1.08 v
xmt tail vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u $ 30 ua tail, sets the delay at slow_hot

* input pair
xm1 a in tail vdd sg13_lv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 20 um2 for about 1 mv offset
xm2 b thr tail vdd sg13_lv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ matches xm1

* load with positive feedback
* the cross-coupled pair is only a few percent stronger than the diodes. That margin sets the
* hysteresis, because the input pair sits near weak inversion.
xm3 a a vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ long, its mismatch refers to the input
xm4 b b vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches xm3
xm5 a b vss vss sg13_lv_nmos w=2.2u l=2u ng=1 ad=0.66p as=0.66p pd=5u ps=5u $ 10% over the diode sets the hysteresis
xm6 b a vss vss sg13_lv_nmos w=2.2u l=2u ng=1 ad=0.66p as=0.66p pd=5u ps=5u $ matches xm5

* gain stage
xm7 c a vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ half the load current
xm8 o b vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ matches xm7
xm9 c c vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ mirror diode
xm10 o c vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches xm9

* logic level
xn1 hit o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives one inverter and a bridge
xp1 hit o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ balanced edges

* wiring estimates
cw_a a vss 3f $ load node
cw_b b vss 3f $ load node
cw_o o vss 3f $ gain stage output
cw_hit hit vss 5f $ route to the logic
.ends
