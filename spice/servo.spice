.subckt servo sense corr quiet fast loop_out loop_in vbl ibn vdd vss
* mos junctions: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width
* rppd unit: w=0.5u l=58.2u, about 30 kohm

* bias
xmb ibn ibn vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=6p as=6p pd=40.6u ps=40.6u $ 10 ua diode, large area for low 1/f
xmr1 pref ibn vss vss sg13_lv_nmos w=3.3u l=4u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u $ 1.15 ua for the source reference, long for low 1/f
xmr2 pref2 ibn vss vss sg13_lv_nmos w=2.65u l=4u ng=1 ad=0.795p as=0.795p pd=5.9u ps=5.9u $ 1 ua for the sense tail reference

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
* the nmos and pmos mirrors are self-cascoded because a single device at a few na has little
* output resistance in this process and the servo offset would reach several mv.
xpd2 pref2 pref2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 1 ua tail reference
xtn tail pref2 vdd vdd sg13_lv_pmos w=0.3u l=16u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ about 8 na in both modes, sets the slow time constant
xp1 a1 sensed tail vdd sg13_lv_pmos w=20u l=5u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 100 um2 for offset, w/l of 4 keeps weak inversion
xp2 a2 vbl tail vdd sg13_lv_pmos w=20u l=5u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 100 um2 for offset, w/l of 4 keeps weak inversion
xn3 a1 a1 s3 vss sg13_lv_nmos w=32u l=4u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ sense side diode, self-cascode top
xn3b s3 a1 vss vss sg13_lv_nmos w=10u l=40u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ self-cascode bottom, 400 um2 for offset
xn4 a2 a2 s4 vss sg13_lv_nmos w=32u l=4u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ reference side diode, self-cascode top
xn4b s4 a2 vss vss sg13_lv_nmos w=10u l=40u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ self-cascode bottom, 400 um2 for offset
xn5 m7 a2 s5 vss sg13_lv_nmos w=32u l=4u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ matches xn4
xn5b s5 a2 vss vss sg13_lv_nmos w=10u l=40u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ matches xn4b
* the pmos mirror gates are driven by a follower from the diode side's drain. Its 1.8 pf would
* otherwise be charged by the few na of xn5 alone, and every coulomb that moves it after power-up
* is missing from xp8 and lands on the integrating capacitor long after fast mode has ended.
xp7 m7 a3 s7 vdd sg13_lv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ output mirror input, self-cascode top
xp7b s7 a3 vdd vdd sg13_lv_pmos w=20u l=10u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ self-cascode bottom, 200 um2 for offset
xpf vss m7 a3 a3 sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ small, its gate is the only load on m7
xpfb a3 pref2 vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1 ad=0.36p as=0.36p pd=3u ps=3u $ 0.3 ua, slews the mirror gates at about 0.17 v/us
xp8 loop_out a3 s8 vdd sg13_lv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ matches xp7
xp8b s8 a3 vdd vdd sg13_lv_pmos w=20u l=10u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ matches xp7b
xn6 loop_out a1 s6 vss sg13_lv_nmos w=32u l=4u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ matches xn3
xn6b s6 a1 vss vss sg13_lv_nmos w=10u l=40u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ matches xn3b
* in fast mode the nmos mirror gates are held on a replica diode at about 100 times their current.
* Its shorter channel leaves them 0 to 30 mv above their level, from where they relax together.
* Left alone they start far below it, where the mirrors carry almost nothing and the loop gain is
* missing for about 100 us.
xrs ar pref2 vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 ad=0.48p as=0.48p pd=3.8u ps=3.8u $ 0.4 ua, 0.4x xpd2
xrd ar ar vss vss sg13_lv_nmos w=155u l=4u ng=16 ad=46.5p as=46.5p pd=310.6u ps=310.6u $ short, charges both gates within about 1.5 us
xas1 a1 fastd ar vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ replica switch
xas2 a2 fastd ar vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ matches xas1

* sense input, tied to vbl whenever quiet is low
* the pair then stays balanced at its own bias through fast mode, holds and events, so no mirror
* node has to recover afterwards and the output can stay on the capacitor.
xsin sense quiet sensed vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ shaper output while quiet
xsip sense quietb sensed vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ shaper output while quiet
xsbn vbl quietb sensed vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ vbl otherwise
xsbp vbl quiet sensed vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ vbl otherwise

* fast transconductor
xmr3 fref0 ibn vss vss sg13_lv_nmos w=6.6u l=4u ng=1 ad=1.98p as=1.98p pd=13.8u ps=13.8u $ 2.5 ua fast reference, 2.5x xmr2
xsr3 fref fastd fref0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fast reference switch
xfd fref fref vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u $ fast reference diode
xfo fref fastd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ holds the fast tail off in normal mode
xft ftail fref vdd vdd sg13_lv_pmos w=150u l=1u ng=15 ad=45p as=45p pd=300.6u ps=300.6u $ 37.5 ua, 15x the diode, slews the integrating capacitor
xfp1 fc1 fse fs1 ftail sg13_lv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=80.6u ps=80.6u $ 40 um2 for about 1 mv of offset, weak inversion
xfp2 fc2 fvb fs2 ftail sg13_lv_pmos w=40u l=1u ng=4 ad=12p as=12p pd=80.6u ps=80.6u $ matches xfp1
* the pair gates are switched, because the tail node falls by about 0.4 v when fast mode ends and
* its coupling through xfp2 alone would pull vbl down by 8 mv.
xfin sense fastd fse vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ pair input switch
xfbn vbl fastd fvb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ matches xfin
xfio fse fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ takes the tail's kick to vss
xfbo fvb fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ matches xfio
xfr1 ftail fs1 vss rppd w=0.5u l=3u $ 1.5 kohm, sets the fast loop gain together with xrz
xfr2 ftail fs2 vss rppd w=0.5u l=3u $ matches xfr1
* folded output: fout must span the sink gate range of about 0.36 to 0.8 v, which a pmos pair
* with a mirror under it cannot reach with gain.
xfk1 fc1 gmrf vss vss sg13_lv_nmos w=57.5u l=4u ng=6 ad=17.25p as=17.25p pd=115.6u ps=115.6u $ 28.75 ua folding sink, off with the 9x reference copy
xfk2 fc2 gmrf vss vss sg13_lv_nmos w=57.5u l=4u ng=6 ad=17.25p as=17.25p pd=115.6u ps=115.6u $ matches xfk1
xfq1 fq1 fcn fc1 vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ 10 ua folded cascode
xfq2 fout fcn fc2 vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ matches xfq1
xfm1 fq1 fq1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ load mirror diode, long for output resistance
xfm2 fout fq1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ matches xfm1
xfcb fcn fref vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3p as=3p pd=20.6u ps=20.6u $ 2.5 ua cascode bias, off with the fast tail
xfcn fcn fcn vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ strong inversion, 0.48 to 0.55 v
xfoo fout fastb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ parks fout in normal mode, weak so it cannot pull loop_out while the tee opens
* the fast branches are parked in normal mode, because with their tail, sinks and cascodes off these
* nodes float, and the operating point of the static benches then fails at slow_cold
xfpt ftail fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ parks the fast tail
xfp1o fc1 fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ parks the folding node
xfp2o fc2 fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ matches xfp1o
* the output switch is a tee with its middle held on vbl in normal mode. A plain switch with a
* grounded gate and a node near vss on one side leaks a few na at ff and 85 c, which moves the
* normal-mode baseline by over 10 mv.
xfsn fout fastd fmid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fast output switch
xfsp fout fastb fmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ fast output switch
xfsn2 fmid fastd loop_out vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ fast output switch, small for low injection
xfsp2 fmid fastb loop_out vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ fast output switch, small for low injection
xfh vbl fastb fmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ holds the tee on vbl

* integrating capacitor
* the sense transconductor output is never switched. A switched output floats to a rail during
* holds, and its self-cascode nodes then pour charge onto the capacitor for tens of us.
xci cint vss cap_cmim w=141u l=141u $ integrating capacitor
* in fast mode xrz puts a zero near 400 khz in the loop, which holds the fast loop margin above
* 50 degrees against the shaper poles with its crossover near 600 khz.
xrz loop_out cint vss rppd w=0.5u l=26u $ 13.4 kohm lead resistor
xbzn loop_out fastb cint vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ shorts xrz in normal mode
xbzp loop_out fastd cint vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ shorts xrz in normal mode

* switch drivers
xl1 quietb quiet vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl2 quietb quiet vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter
xl3 fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl4 fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter
xl5 fastd fastb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ inverter
xl6 fastd fastb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ inverter

* wiring
cw_loop_out loop_out vss 3f $ transconductor output
cw_loop_in loop_in vss 3f $ sink gate
cw_corr corr vss 5f $ line to the integrator
cw_tail tail vss 3f $ pair sources
cw_m7 m7 vss 2f $ mirror input to the follower
cw_ar ar vss 3f $ replica to its switches
cw_sensed sensed vss 3f $ steering switches to xp1
cw_fout fout vss 5f $ fast output to its switches
cw_fmid fmid vss 2f $ between the output switches
cw_ftail ftail vss 5f $ fast pair sources
cw_fse fse vss 2f $ pair gate
cw_fvb fvb vss 2f $ pair gate
cw_fq1 fq1 vss 3f $ folded side to the load diode
.ends
