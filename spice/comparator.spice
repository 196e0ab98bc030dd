.subckt comparator in thr hit ibn vdd vss
* mos junctions: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width

* bias
xmb0 ibn ibn vss vss sg13_lv_nmos w=4u l=4u ng=10 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 10 ua input diode, fingers as wide as xh1
xmb1 vbp ibn vss vss sg13_lv_nmos w=2u l=4u ng=5 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ 5 ua into the pmos diode
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ low density for tail headroom at 1.08 v
xmt tail vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u $ 30 ua tail, sets the delay at slow_hot

* input pair behind matched gate resistors
xri in gi vss rppd w=1u l=12.7u $ 3.5 mv of hysteresis with 1 ua
xrt thr gt vss rppd w=1u l=12.7u $ matches xri, carries no current
xm1 a gi tail vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2, so the offset with the servo stays under 2.5 mv at 3 sigma
xm2 b gt tail vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ matches xm1

* load with positive feedback below latching
xm3 a a vss vss sg13_lv_nmos w=3u l=6u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u $ long, low gm/i so its mismatch refers weakly to the input
xm4 b b vss vss sg13_lv_nmos w=3u l=6u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u $ matches xm3
xm5 a b vss vss sg13_lv_nmos w=2.55u l=6u ng=1 ad=0.77p as=0.77p pd=5.7u ps=5.7u $ 0.85 of the diode, raises the gain without latching
xm6 b a vss vss sg13_lv_nmos w=2.55u l=6u ng=1 ad=0.77p as=0.77p pd=5.7u ps=5.7u $ matches xm5

* gain stage
xm7 c a vss vss sg13_lv_nmos w=1.5u l=6u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u $ half the load current
xm8 o b vss vss sg13_lv_nmos w=1.5u l=6u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u $ matches xm7
xm9 c c vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ mirror diode
xm10 o c vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches xm9

* logic level
xn1 hit o vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives one inverter and a bridge
xp1 hit o vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ balanced edges

* hysteresis current
* while hit is high, 1 ua is pushed into gi and returns through xri into in, so gi sits 3.5 mv above in
* and the falling trip point drops by that much. The current runs to vss while hit is low.
xh1 hr ibn vss vss sg13_lv_nmos w=0.4u l=4u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ 1 ua, one finger of xmb0
xh2 hr hr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ pmos diode
xh3 hp hr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ source, matches xh2
xs1 gi o hp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ source switch
xs2 vss hit hp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ source dummy

* wiring estimates
cw_a a vss 3f $ load node
cw_b b vss 3f $ load node
cw_o o vss 10f $ gain stage output, inverter and switch gates
cw_hit hit vss 5f $ route to the logic
cw_gi gi vss 3f $ gate resistor node
cw_gt gt vss 3f $ gate resistor node
cw_hp hp vss 20f $ hysteresis source, switch and drain junctions
.ends
