* junction areas: ad = as = w * 0.3u, pd = ps = 2 * (w + 0.3u)

.subckt replica run done vdd vss

* timing rc, the shaper's rppd and mim. While run is low rc is held at vdd and no current flows.
* When run rises rc falls through the resistor and crosses vdd/3 after rc*ln(3), 1.40 us at typical.
xnd drive run vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ about 0.3 kohm, under 0.1% of the resistor
xpd drive run vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ matches xnd
xrt drive rc vss rppd w=1u l=1204u $ 313 kohm, about 21 of the shaper's units in one strip
xct rc vss cap_cmim w=51.6u l=51.6u $ 4 pf
xpre rc run vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ precharge, back to vdd within 50 ns

* reference at vdd/3 from three equal units
xru1 vdd ref1 vss rppd w=1u l=400u $ 104 kohm
xru2 ref1 ref vss rppd w=1u l=400u $ matches xru1
xru3 ref vss vss rppd w=1u l=400u $ matches xru1
xcr ref vss cap_cmim w=25.8u l=25.8u $ 1 pf against supply noise

* bias, off while run is low
xmb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ diode
xrb pb nb vss rppd w=1u l=577u $ 150 kohm, 3 to 5 ua
xsb nb run vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ bias switch

* comparator, pmos pair for the low reference
xmt tail pb vdd vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ tail, copy of the diode
xm1 a rc tail vdd sg13_lv_pmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ sees the falling rc
xm2 b ref tail vdd sg13_lv_pmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ matches xm1
xm3 a a vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ mirror diode
xm4 b a vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches xm3
xpb b run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ holds b high while the bias is off

* done rises once rc is below the reference
xn1 done b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the logic
xp1 done b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ balanced edges

* wiring estimates
cw_rc rc vss 10f $ long resistor strip
cw_b b vss 3f $ comparator output
cw_done done vss 5f $ route to the logic
.ends
