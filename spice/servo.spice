.subckt servo sense corr quiet fast loop_out loop_in vbl ibn vdd vss
* mos junctions: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width
* rppd unit: w=0.5u l=58.2u, about 30 kohm

* bias
xmb ibn ibn vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=6p as=6p pd=40.6u ps=40.6u $ 10 ua diode, large area for low 1/f
xmr1 pref ibn vss vss sg13_lv_nmos w=3.3u l=4u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u $ 1.15 ua for the source reference, long for low 1/f
xmr2 pref2 ibn vss vss sg13_lv_nmos w=2.65u l=4u ng=1 ad=0.795p as=0.795p pd=5.9u ps=5.9u $ 1 ua for the transconductor tails

* correction source, degenerated for low noise
xrd1 vdd d1 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 1 of 9
xrd2 d1 d2 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 2 of 9
xrd3 d2 d3 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 3 of 9
xrd4 d3 d4 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 4 of 9
xrd5 d4 d5 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 5 of 9
xrd6 d5 d6 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 6 of 9
xrd7 d6 d7 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 7 of 9
xrd8 d7 d8 vss rppd w=0.5u l=58.2u $ reference degeneration, unit 8 of 9
xrd9 d8 sd vss rppd w=0.5u l=58.2u $ reference degeneration, unit 9 of 9
xpd pref pref sd vdd sg13_lv_pmos w=5u l=4u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u $ 1.15 ua reference diode
* fast mode adds a 9x copy of the reference diode. the degenerated diode alone takes several us to pull pref and the
* filter capacitor down from vdd after power-up.
xrdf vdd sdf vss rppd w=0.5u l=58.2u $ one unit, 1/9 of the reference degeneration
xpdf pdf pdf sdf vdd sg13_lv_pmos w=45u l=4u ng=9 ad=13.5p as=13.5p pd=90.6u ps=90.6u $ 9x the reference diode
xmrf pdf gmrf vss vss sg13_lv_nmos w=29.7u l=4u ng=9 ad=8.91p as=8.91p pd=60u ps=60u $ 9x xmr1
xsdf pdf fastd pref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ carries only the mismatch current
xsgf ibn fastd gmrf vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ gate switch, carries no dc
xsgo gmrf fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ holds the copy off
xrf pref preff vss rppd w=0.5u l=4656u $ 2.4 mohm gate filter
xcf preff vdd cap_cmim w=52u l=52u $ 4 pf, filter corner near 15 khz
* the filter is bypassed in fast mode, so the correction source settles inside the reset time
xsr pref fastd preff vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ filter bypass
xrp1 vdd p1 vss rppd w=0.5u l=58.2u $ source degeneration, 9:5 to the reference, unit 1 of 5
xrp2 p1 p2 vss rppd w=0.5u l=58.2u $ source degeneration, 9:5 to the reference, unit 2 of 5
xrp3 p2 p3 vss rppd w=0.5u l=58.2u $ source degeneration, 9:5 to the reference, unit 3 of 5
xrp4 p3 p4 vss rppd w=0.5u l=58.2u $ source degeneration, 9:5 to the reference, unit 4 of 5
xrp5 p4 sp vss rppd w=0.5u l=58.2u $ source degeneration, 9:5 to the reference, unit 5 of 5
xps corr preff sp vdd sg13_lv_pmos w=9u l=4u ng=1 ad=2.7p as=2.7p pd=18.6u ps=18.6u $ 2.1 ua into corr, 1.8x the diode

* correction sink driven from the integrating capacitor
xns corr loop_in sn vss sg13_lv_nmos w=16u l=2u ng=2 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ wide for a low gate voltage at full sink current
xrn1 sn n1 vss rppd w=0.5u l=58.2u $ sink degeneration, unit 1 of 5
xrn2 n1 n2 vss rppd w=0.5u l=58.2u $ sink degeneration, unit 2 of 5
xrn3 n2 n3 vss rppd w=0.5u l=58.2u $ sink degeneration, unit 3 of 5
xrn4 n3 n4 vss rppd w=0.5u l=58.2u $ sink degeneration, unit 4 of 5
xrn5 n4 vss vss rppd w=0.5u l=58.2u $ sink degeneration, unit 5 of 5

* sense transconductor
* the nmos mirrors are self-cascoded because a single device at a few na has little
* output resistance in this process and the servo offset would reach several mv.
xpd2 pref2 pref2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 1 ua tail reference
xtn tail pref2 vdd vdd sg13_lv_pmos w=0.3u l=16u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ about 8 na normal tail, sets the slow time constant
xtf ftail pref2 vdd vdd sg13_lv_pmos w=36u l=1u ng=9 ad=10.8p as=10.8p pd=72.6u ps=72.6u $ 9 ua fast tail, 9x the reference, sets the start-up slew
xsf tail fastb ftail vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fast tail switch
xp1 a1 sense tail vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ input pair, weak inversion in normal mode
xp2 a2 vbl tail vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ matches xp1
xn3 a1 a1 s3 vss sg13_lv_nmos w=16u l=1u ng=2 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ sense side diode, self-cascode top
xn3b s3 a1 vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ self-cascode bottom
xn4 a2 a2 s4 vss sg13_lv_nmos w=16u l=1u ng=2 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ reference side diode, self-cascode top
xn4b s4 a2 vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ self-cascode bottom
xn5 a3 a2 s5 vss sg13_lv_nmos w=16u l=1u ng=2 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ matches xn4
xn5b s5 a2 vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches xn4b
xp7 a3 a3 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ output mirror diode
xp8 out a3 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ matches xp7
xn6 out a1 s6 vss sg13_lv_nmos w=16u l=1u ng=2 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ matches xn3
xn6b s6 a1 vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches xn3b

* integration switch, closed when quiet or fast is high
xtgn out en loop_out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum size for low injection
xtgp out enb loop_out vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum size for low injection
xci loop_out vss cap_cmim w=141u l=141u $ integrating capacitor

* power-up precharge
* a fast supply ramp lifts porx through xcpor. for about 2 us after the ramp loop_out is tied to vrep, a scaled copy
* of the sink near its settled gate voltage, and the integration switch is held open while the channel recovers.
* slow ramps never trip it and rely on fast-mode slewing alone.
xcpor vdd porx cap_cmim w=36.8u l=36.8u $ 2 pf, 4 us with xrpor
xrpor porx vss vss rppd w=0.5u l=3880u $ 2 mohm
xl11 porb porx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl12 porb porx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter
xl13 pord porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl14 pord porb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter
xpr rps pref2 vdd vdd sg13_lv_pmos w=68u l=1u ng=17 ad=20.4p as=20.4p pd=136.6u ps=136.6u $ puts vrep near the settled loop_out, trimmed at typical
xprs rps porb vrep vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ replica enable
xnr vrep vrep srn vss sg13_lv_nmos w=160u l=2u ng=20 ad=48p as=48p pd=320.6u ps=320.6u $ 10x xns, low impedance for 30 pf
xrr1 srn vss vss rppd w=0.5u l=58.2u $ replica degeneration, 1 of 2 in parallel
xrr2 srn vss vss rppd w=0.5u l=58.2u $ replica degeneration, 2 of 2 in parallel
xpcn vrep pord loop_out vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ precharge switch
xpcp vrep porb loop_out vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ precharge switch

* shaper reference feed-forward
* the shaper's vp filter settles with about 1 us after power-up and pulls sense down by four times its error, too
* fast for this loop. xrff and xcff copy that filter, and its charging current goes into corr in fast mode.
* ff floats in normal mode, so a supply change between resets comes back as a short charge step at the next reset.
xrff vdd fr vss rppd w=0.5u l=99u $ 51 kohm
xcff fr ff cap_cmim w=119u l=119u $ 21 pf, with xrff matches the shaper vp filter
xffn ff fastd corr vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ on-resistance well below xrff at 1.08 v
xffp ff fastb corr vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ on-resistance well below xrff at 1.08 v

* switch drivers
xl1 nq quiet vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ nor pull-up
xl2 enb fast nq vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ nor pull-up
xl3 enb quiet nl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ nor pull-down
xl4 enb fast nl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ nor pull-down
* the integration switch stays open during the precharge, while the rest of the channel recovers
xl15 nl porb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ precharge gating
xl16 enb porb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ precharge gating
xl5 en enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl6 en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter
xl7 fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl8 fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter
xl9 fastd fastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl10 fastd fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter

* wiring
cw_out out vss 3f $ transconductor output
cw_loop_in loop_in vss 3f $ sink gate
cw_corr corr vss 5f $ line to the integrator
cw_tail tail vss 3f $ pair sources
.ends
