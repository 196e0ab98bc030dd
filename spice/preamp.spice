.subckt preamp in out range loop_out loop_in ibn vdd vss
* junction rule for every mos: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width
* keep fingers at 5 um or less, the models stop scaling with width on wide single fingers

* bias reference
xmref ibn ibn sref vss sg13_lv_nmos w=31u l=10u ng=7 ad=9.3p as=9.3p pd=62.6u ps=62.6u $ 7.75 sink units, 1.3 uA a unit
xrref sref vss vss rppd w=3.88u l=170u $ 7.75 unit resistors in parallel

* input bias sink, ten units of 1.3 uA
xmsi1 in ibn ssi1 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi2 in ibn ssi2 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi3 in ibn ssi3 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi4 in ibn ssi4 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi5 in ibn ssi5 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi6 in ibn ssi6 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi7 in ibn ssi7 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi8 in ibn ssi8 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi9 in ibn ssi9 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmsi10 in ibn ssi10 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xrsi1 ssi1 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi2 ssi2 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi3 ssi3 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi4 ssi4 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi5 ssi5 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi6 ssi6 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi7 ssi7 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi8 ssi8 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi9 ssi9 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low
xrsi10 ssi10 vss vss rppd w=0.5u l=170u $ degeneration keeps sink noise low

* regulator load bias
xmnl pbias ibn snl vss sg13_lv_nmos w=8u l=10u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ two sink units
xrnl snl vss vss rppd w=1u l=170u $ two unit resistors
xmpl pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ nineteenth of the load

* the 1:19 load mirror gains the reference noise, so its gate is filtered
xrpf pbias pgate vss rppd w=0.5u l=200u $ 100 kohm, pole near 250 khz
xcpf pgate vdd cap_cmim w=63u l=63u $ 6 pf, pole near 250 khz

* regulator
xmreg loop_out in vss vss sg13_lv_nmos w=48u l=1u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ sets the input level near 0.3 v
xmload loop_out pgate vdd vdd sg13_lv_pmos w=152u l=2u ng=38 ad=45.6p as=45.6p pd=304.6u ps=304.6u $ about 50 uA for regulator gm
xrz loop_out zero vss rppd w=1u l=130u $ lead zero
xcz zero vss cap_cmim w=36u l=36u $ lead zero
cw_loop_out loop_out vss 5f $ regulator output wire

* common gate
xmcg cgd loop_in in vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=24p as=24p pd=160.6u ps=160.6u $ 515 uA within the regulator headroom, small miller overlap
cw_in in vss 10f $ input pad and sink wiring
cw_cgd cgd vss 10f $ mirror gate line

* range logic
xmrin rangeb range vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ range inverter
xmrip rangeb range vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ range inverter
xmron rangep rangeb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ range buffer
xmrop rangep rangeb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ range buffer

* mirror, one diode unit in the 2 pc range and ten in the 20 pc range
xmpd1 cgd cgd spd1 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit, low vsg at 65 uA
xmpd2 cgd gwide spd2 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd3 cgd gwide spd3 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd4 cgd gwide spd4 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd5 cgd gwide spd5 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd6 cgd gwide spd6 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd7 cgd gwide spd7 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd8 cgd gwide spd8 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd9 cgd gwide spd9 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpd10 cgd gwide spd10 vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ 160 um2 unit for ratio matching
xmpo out cgd spo vdd sg13_lv_pmos w=160u l=1u ng=32 ad=48p as=48p pd=320.6u ps=320.6u $ output unit shared by both ranges
xrpd1 vdd spd1 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd2 vdd spd2 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd3 vdd spd3 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd4 vdd spd4 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd5 vdd spd5 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd6 vdd spd6 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd7 vdd spd7 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd8 vdd spd8 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd9 vdd spd9 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpd10 vdd spd10 vss rppd w=2u l=13u $ degeneration, headroom-limited
xrpo vdd spo vss rppd w=2u l=13u $ degeneration, headroom-limited
xmgwn cgd rangep gwide vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ low resistance so the nine gates track cgd
xmgwp cgd rangeb gwide vdd sg13_lv_pmos w=100u l=0.13u ng=20 ad=30p as=30p pd=200.6u ps=200.6u $ low resistance so the nine gates track cgd
xmgwu gwide rangep vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ parks unused units off
cw_gwide gwide vss 5f $ switched gate line

* output sink, ten units in the 2 pc range and one in the 20 pc range
xmso1 out ibn sso1 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso2 out gsink sso2 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso3 out gsink sso3 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso4 out gsink sso4 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso5 out gsink sso5 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso6 out gsink sso6 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso7 out gsink sso7 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso8 out gsink sso8 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso9 out gsink sso9 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xmso10 out gsink sso10 vss sg13_lv_nmos w=4u l=10u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 40 um2 unit for ratio matching
xrso1 sso1 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso2 sso2 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso3 sso3 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso4 sso4 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso5 sso5 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso6 sso6 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso7 sso7 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso8 sso8 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso9 sso9 vss vss rppd w=0.5u l=170u $ matches the input sink
xrso10 sso10 vss vss rppd w=0.5u l=170u $ matches the input sink
xmgsn ibn rangeb gsink vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ wide for low switch noise
xmgsp ibn rangep gsink vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ wide for low switch noise
xmgsd gsink rangep vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ parks unused units off
cw_gsink gsink vss 5f $ switched gate line
cw_out out vss 10f $ route to the integrator
.ends
