.subckt preamp in out range loop_out loop_in ibn vdd vss
* junction rule for every mos: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width
* keep fingers at 5 um or less, the models stop scaling with width on wide single fingers

* bias reference
xmref ibn ibn sref vss sg13_lv_nmos w=155u l=2u ng=31 ad=46.5p as=46.5p pd=310.6u ps=310.6u $ 7.75 sink units, 1.3 uA a unit
xrref sref vss vss rppd w=3.88u l=52u $ 7.75 unit resistors in parallel

* input bias sink, ten units of 1.3 uA
xmsi1 in ibn ssi1 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi2 in ibn ssi2 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi3 in ibn ssi3 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi4 in ibn ssi4 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi5 in ibn ssi5 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi6 in ibn ssi6 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi7 in ibn ssi7 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi8 in ibn ssi8 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi9 in ibn ssi9 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xmsi10 in ibn ssi10 vss sg13_lv_nmos w=20u l=2u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ 40 um2 unit, wide so vdsat stays near 0.13 v
xrsi1 ssi1 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi2 ssi2 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi3 ssi3 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi4 ssi4 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi5 ssi5 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi6 ssi6 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi7 ssi7 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi8 ssi8 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi9 ssi9 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows
xrsi10 ssi10 vss vss rppd w=0.5u l=52u $ 27 kohm, as much degeneration as 50 mv of margin at 0.23 v input allows

* regulator load bias
xmnl pbias ibn snl vss sg13_lv_nmos w=40u l=2u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ two sink units
xrnl snl vss vss rppd w=1u l=52u $ two unit resistors
xmpl pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ thirty-eighth of the load

* the 1:38 load mirror gains the reference noise, so its gate is filtered
xrpf pbias pgate vss rppd w=0.5u l=200u $ 100 kohm, pole near 250 khz
xcpf pgate vdd cap_cmim w=63u l=63u $ 6 pf, pole near 250 khz

* regulator
xmreg loop_out in vss vss sg13_lv_nmos w=96u l=1u ng=24 ad=28.8p as=28.8p pd=192.6u ps=192.6u $ sets the input level near 0.3 v, scaled with the load current so the level holds
xmload loop_out pgate vdd vdd sg13_lv_pmos w=304u l=2u ng=76 ad=91.2p as=91.2p pd=608.6u ps=608.6u $ about 100 ua, twice the gm for a third of the resistance below
xrz loop_out zero vss rppd w=1u l=46u $ lead zero, low so the regulator's output pole sits above the crossing at signal current
xcz zero vss cap_cmim w=36u l=36u $ lead zero

* common gate
xmcg cgd loop_in in vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=24p as=24p pd=160.6u ps=160.6u $ 515 uA within the regulator headroom, small miller overlap

* range logic
xmrin rangeb range vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ range inverter
xmrip rangeb range vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ range inverter
xmron rangep rangeb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ range buffer
xmrop rangep rangeb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ range buffer

* mirror, one diode unit in the 2 pc range and ten in the 20 pc range
* every diode gate stays on cgd, and the nine extra units are switched in their source line instead
xmpd1 cgd cgd spd1 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit, low vsg at 65 uA
xmpd2 cgd cgd spd2 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd3 cgd cgd spd3 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd4 cgd cgd spd4 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd5 cgd cgd spd5 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd6 cgd cgd spd6 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd7 cgd cgd spd7 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd8 cgd cgd spd8 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd9 cgd cgd spd9 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd10 cgd cgd spd10 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpo out cgd spo vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ output unit shared by both ranges
xrpd1 tpd1 spd1 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd2 tpd2 spd2 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd3 tpd3 spd3 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd4 tpd4 spd4 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd5 tpd5 spd5 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd6 tpd6 spd6 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd7 tpd7 spd7 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd8 tpd8 spd8 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd9 tpd9 spd9 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd10 tpd10 spd10 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpo tpo spo vss rppd w=2u l=13u $ degeneration, headroom-limited

* source switches, the two fixed units carry an always-on copy so all eleven see the same series resistance
xmsw1 tpd1 vss vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ always on, matches the switched units
xmsw2 tpd2 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw3 tpd3 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw4 tpd4 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw5 tpd5 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw6 tpd6 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw7 tpd7 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw8 tpd8 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw9 tpd9 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmsw10 tpd10 rangeb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ joins the unit in the 20 pc range
xmswo tpo vss vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ always on, matches the switched units

* output sink, ten units in the 2 pc range and one in the 20 pc range
xmso1 out ibn sso1 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso2 out gsink sso2 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso3 out gsink sso3 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso4 out gsink sso4 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso5 out gsink sso5 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso6 out gsink sso6 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso7 out gsink sso7 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso8 out gsink sso8 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso9 out gsink sso9 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xmso10 out gsink sso10 vss sg13_lv_nmos w=17u l=2u ng=4 ad=5.1p as=5.1p pd=34.6u ps=34.6u $ narrower than an input unit, whose drain sits 0.45 v lower, so the dc residue stays under 1 ua
xrso1 sso1 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso2 sso2 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso3 sso3 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso4 sso4 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso5 sso5 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso6 sso6 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso7 sso7 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso8 sso8 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso9 sso9 vss vss rppd w=0.5u l=52u $ matches the input sink
xrso10 sso10 vss vss rppd w=0.5u l=52u $ matches the input sink
xmgsn ibn rangeb gsink vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ wide for low switch noise
xmgsp ibn rangep gsink vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ wide for low switch noise
xmgsd gsink rangep vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ parks unused units off

* supply decoupling, drawn beside the input devices
xdecoupling vdd vss decoupling
.ends
