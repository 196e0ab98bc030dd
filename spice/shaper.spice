.subckt shaper in out loop_in vri vbl ibn vdd vss
* mos junctions: ad=as=w*0.3u, pd=ps=2*(w+0.3u) on the finger-summed width
* rppd unit: w=1u l=57.9u, about 15 kohm

* pole-zero high-pass
xc1 in x cap_cmim w=115.6u l=115.6u $ 20 pf, c1*rpz matches rf*cf of 300 ns
xrpz in x vss rppd w=1u l=57.9u $ one unit
xrin1 x rin1 vss rppd w=1u l=57.9u $ rin, unit 1 of 3
xrin2 rin1 rin2 vss rppd w=1u l=57.9u $ rin, unit 2 of 3
xrin3 rin2 sum vss rppd w=1u l=57.9u $ rin, unit 3 of 3

* feedback network
xr2_1 loop_in fb1 vss rppd w=1u l=57.9u $ r2, unit 1 of 12
xr2_2 fb1 fb2 vss rppd w=1u l=57.9u $ r2, unit 2 of 12
xr2_3 fb2 fb3 vss rppd w=1u l=57.9u $ r2, unit 3 of 12
xr2_4 fb3 fb4 vss rppd w=1u l=57.9u $ r2, unit 4 of 12
xr2_5 fb4 fb5 vss rppd w=1u l=57.9u $ r2, unit 5 of 12
xr2_6 fb5 fb6 vss rppd w=1u l=57.9u $ r2, unit 6 of 12
xr2_7 fb6 fb7 vss rppd w=1u l=57.9u $ r2, unit 7 of 12
xr2_8 fb7 fb8 vss rppd w=1u l=57.9u $ r2, unit 8 of 12
xr2_9 fb8 fb9 vss rppd w=1u l=57.9u $ r2, unit 9 of 12
xr2_10 fb9 fb10 vss rppd w=1u l=57.9u $ r2, unit 10 of 12
xr2_11 fb10 fb11 vss rppd w=1u l=57.9u $ r2, unit 11 of 12
xr2_12 fb11 sum vss rppd w=1u l=57.9u $ r2, unit 12 of 12
* r2*c2 is shorter than the high-pass time constant so that the peaking time sits in the middle of its
* window. The rc corners alone spread it by about 100 ns of the 120 ns allowed, so c2 trims the centre.
xc2 loop_in sum cap_cmim w=23.84u l=23.84u $ 0.85 pf, r2*c2 of 153 ns

* reference divider in the ratio r2 to rin+rpz, 12 to 4
* the summing node rests between vri and vbl, so the positive input is set there to hold the
* output at vbl when in sits at vri.
xrdt1 vri dt1 vss rppd w=1u l=57.9u $ upper leg, unit 1 of 4
xrdt2 dt1 dt2 vss rppd w=1u l=57.9u $ upper leg, unit 2 of 4
xrdt3 dt2 dt3 vss rppd w=1u l=57.9u $ upper leg, unit 3 of 4
xrdt4 dt3 vp vss rppd w=1u l=57.9u $ upper leg, unit 4 of 4
xrdb1 vp db1 vss rppd w=1u l=57.9u $ lower leg, unit 1 of 12
xrdb2 db1 db2 vss rppd w=1u l=57.9u $ lower leg, unit 2 of 12
xrdb3 db2 db3 vss rppd w=1u l=57.9u $ lower leg, unit 3 of 12
xrdb4 db3 db4 vss rppd w=1u l=57.9u $ lower leg, unit 4 of 12
xrdb5 db4 db5 vss rppd w=1u l=57.9u $ lower leg, unit 5 of 12
xrdb6 db5 db6 vss rppd w=1u l=57.9u $ lower leg, unit 6 of 12
xrdb7 db6 db7 vss rppd w=1u l=57.9u $ lower leg, unit 7 of 12
xrdb8 db7 db8 vss rppd w=1u l=57.9u $ lower leg, unit 8 of 12
xrdb9 db8 db9 vss rppd w=1u l=57.9u $ lower leg, unit 9 of 12
xrdb10 db9 db10 vss rppd w=1u l=57.9u $ lower leg, unit 10 of 12
xrdb11 db10 db11 vss rppd w=1u l=57.9u $ lower leg, unit 11 of 12
xrdb12 db11 vbl vss rppd w=1u l=57.9u $ lower leg, unit 12 of 12
* vp reaches the output four times over, so its filter must settle well inside the fast mode after
* power-up. At 5 pf the divider noise it passes adds about 0.02 fc to the enc.
xcd vp vss cap_cmim w=58.05u l=58.05u $ 5.1 pf, 0.23 us with the divider's 45 kohm

* bias
* the amplifier runs at 250 ua because its closed-loop delay adds to the peaking time, and at a
* third of this current the delay is 20 ns at fast_cold and 40 ns at slow_hot, too much of the window.
xmb ibn ibn vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3p as=3p pd=20.6u ps=20.6u $ 10 ua diode, weak inversion for headroom
xmt tail ibn vss vss sg13_lv_nmos w=60u l=1u ng=12 ad=18p as=18p pd=120.6u ps=120.6u $ 60 ua tail, 6x diode

* input stage
xm1 d1 sum tail vss sg13_lv_nmos w=60u l=1u ng=12 ad=18p as=18p pd=120.6u ps=120.6u $ weak inversion pair for gm and low 1/f
xm2 n1 vp tail vss sg13_lv_nmos w=60u l=1u ng=12 ad=18p as=18p pd=120.6u ps=120.6u $ matches xm1
xm3 d1 d1 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ load diode
xm4 n1 d1 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 ad=14.4p as=14.4p pd=96.6u ps=96.6u $ matches xm3

* output stage
xm5 out n1 vdd vdd sg13_lv_pmos w=288u l=1u ng=36 ad=86.4p as=86.4p pd=576.6u ps=576.6u $ 180 ua, 6x load density for zero offset
xm6 out nbo vss vss sg13_lv_nmos w=180u l=1u ng=36 ad=54p as=54p pd=360.6u ps=360.6u $ 180 ua sink, 18x diode
xrbo ibn nbo vss rppd w=1u l=57.9u $ sink gate filter, one unit
xcbo nbo vss cap_cmim w=40u l=40u $ 2.4 pf, filter corner near 4 mhz
xco out vss cap_cmim w=36.5u l=36.5u $ output shunt, sets the wideband noise floor
xcc n1 nz cap_cmim w=32u l=32u $ miller
xrz nz out vss rppd w=1u l=10u $ nulling resistor, above 1/gm of xm5 for a lhp zero near the crossover

* wiring
cw_sum sum vss 5f $ summing node
cw_x x vss 5f $ high-pass node
cw_n1 n1 vss 5f $ first stage
cw_out out vss 10f $ output to comparator, servo and hold
.ends
