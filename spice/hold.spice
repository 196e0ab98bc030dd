.subckt hold in out loop_in vbl trk_out trk_in ta_v ta_i ra tb_v tb_i rb park ibn vdd vss
* junction rule: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on finger-summed width

* bias
xmb0 ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 10 ua input diode, long for matching
xmb1 vbp ibn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ 10 ua into the pmos diode
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ low density keeps the tails out of triode at 1.08 v

* output buffer, first stage
xmt1 tail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ 60 ua tail, slews the park step within a clock
xmi1 dn fb tail vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ weak inversion for headroom at 1.08 v
xmi2 x vbl tail vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=6p as=6p pd=40.6u ps=40.6u $ matches xmi1
xml1 dn dn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ mirror diode, 20 ua
xml2 x dn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ matches xml1

* output buffer, second stage
xmo1 out x vss vss sg13_lv_nmos w=24u l=1u ng=4 ad=7.2p as=7.2p pd=48.6u ps=48.6u $ 6x the load unit for zero systematic offset
xmo2 out vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20 ad=36p as=36p pd=240.6u ps=240.6u $ 180 ua source, low vsd for the top of the range
xrz x zc vss rppd w=1u l=6u $ about 1.6 kohm, puts the miller zero near the output pole
xcc zc out cap_cmim w=25.8u l=25.8u $ 1 pf miller capacitor

* vtrk buffer
xmt2 ttail vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 ad=12p as=12p pd=80.6u ps=80.6u $ 50 ua tail, sets the recovery slew
xmj1 tdn vbl ttail vdd sg13_lv_pmos w=40u l=1u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ wide for gm, sets the output resistance
xmj2 trk_out trk_in ttail vdd sg13_lv_pmos w=40u l=1u ng=8 ad=12p as=12p pd=80.6u ps=80.6u $ matches xmj1
xmk1 tdn tdn vss vss sg13_lv_nmos w=16u l=2u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ wide so its vgs sits near vbl
xmk2 trk_out tdn vss vss sg13_lv_nmos w=16u l=2u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ long for gain, matches xmk1
* keep the decoupling small. vtrk lags the tracking current by its time constant, and that lag
* at the peak is a gain error of the held level.
xcd trk_out vss cap_cmim w=36.5u l=36.5u $ 2 pf, dominant pole

* hold capacitors
xca ai av cap_cmim w=36.5u l=36.5u $ 2 pf hold a
xcb bi bv cap_cmim w=36.5u l=36.5u $ 2 pf hold b

* switch drivers
xdrv1 ta_v ta_v_n ta_v_p vdd vss hold_drive
xdrv2 ta_i ta_i_n ta_i_p vdd vss hold_drive
xdrv3 ra ra_n ra_p vdd vss hold_drive
xdrv4 tb_v tb_v_n tb_v_p vdd vss hold_drive
xdrv5 tb_i tb_i_n tb_i_p vdd vss hold_drive
xdrv6 rb rb_n rb_p vdd vss hold_drive
xdrv7 park park_n park_p vdd vss hold_drive

* tracking
xsav av trk_out ta_v_n ta_v_p vdd vss hold_gate_long
xsai in ai ta_i_n ta_i_p vdd vss hold_gate
xsbv bv trk_out tb_v_n tb_v_p vdd vss hold_gate_long
xsbi in bi tb_i_n tb_i_p vdd vss hold_gate

* reading and park
xsra1 av fb ra_n ra_p vdd vss hold_gate_long
xsra2 ai loop_in ra_n ra_p vdd vss hold_gate_read
xsrb1 bv fb rb_n rb_p vdd vss hold_gate_long
xsrb2 bi loop_in rb_n rb_p vdd vss hold_gate_read
xspk fb loop_in park_n park_p vdd vss hold_gate_long

* fb holds its level through the open-loop clocks. Its charge at the read make adds to the held
* charge, so a larger value makes the result depend on how well the park settled.
xcf fb vss cap_cmim w=11.5u l=11.5u $ 200 ff against switch injection

* wiring estimates
cw_out out vss 10f $ output to pad side
cw_fb fb vss 5f $ five switch terminals
cw_x x vss 3f $ first stage output
cw_trk trk_out vss 8f $ tracking plates
cw_av av vss 3f $ plate a, vtrk side
cw_bv bv vss 3f $ plate b, vtrk side
cw_ai ai vss 3f $ plate a, input side
cw_bi bi vss 3f $ plate b, input side
.ends

.subckt hold_drive ctl ctl_n ctl_p vdd vss
xn1 ctl_p ctl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
xp1 ctl_p ctl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
xn2 ctl_n ctl_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ minimum inverter
xp2 ctl_n ctl_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ minimum inverter
.ends

.subckt hold_gate a b gn gp vdd vss
xn a gn b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ about 1 kohm at mid range
xp a gp b vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ carries the top of the range
.ends

.subckt hold_gate_read a b gn gp vdd vss
* output side of a read. Its resistance with the hold capacitor and fb is a pole in the buffer loop,
* and at mid range at 1.08 V both devices are nearly off, so it is wide. Its charge goes to the
* driven output, not into the held charge.
xn a gn b vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u $ 8 times hold_gate
xp a gp b vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u $ 8 times hold_gate
.ends

.subckt hold_gate_long a b gn gp vdd vss
* switches on the floating plate and fb. Reading a large level pulls fb below vss for a few ns,
* and a short nmos would then leak from vtrk into the held charge, so these are long.
xn a gn b vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ long against subthreshold leakage
xp a gp b vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ its overlap cancels part of the nmos injection near vbl
.ends
