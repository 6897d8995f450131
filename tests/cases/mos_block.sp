* Test input for iris.devices: a block of two MOS devices and a deck that instantiates it.
.subckt blk vcc vss in out
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 out in mid vcc sg13_lv_pmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1 mid vcc vss rppd w=1u l=2u
.ends blk
.subckt bad vcc vss in out
xm1 out in vss sg13_lv_nmos w=1u l=0.13u
.ends bad
xdut vcc 0 a y blk
xother vcc 0 a y bad
