* junction rule as in the other blocks: ad=as=w*0.3u, pd=ps=2*(w+0.3u)

.subckt decoupling vdd vss
xmcap vdd damp vdd vdd sg13_lv_pmos w=4560u l=2u ng=912 ad=1368p as=1368p pd=9120.6u ps=9120.6u $ 110 pf of gate in the well, leaks under 4 ua at ff and 85 c where an nmos leaks about 9 times more
xrdamp damp vss vss rppd w=20u l=1.3u $ 20 ohm, about half of sqrt(200 nh / 110 pf) for the two bonds, so the supply loop rings with a q near 2
.ends
