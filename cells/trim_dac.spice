* ==================================================================================================
* cells/trim_dac.spice -- 7-bit signed current-steering trim DAC
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 6.

.subckt trim_dac vcc vdd vss b0 b1 b2 b3 b4 b5 b6 outp outn ib
* bias: md1 = 35 units in parallel; rc (2 kOhm rppd) sets the cascode gate (the ib pin) 0.2 V below
* md1's gate. md2 = 35 cascode units on the ib pin, in series with md1 and diode-connected through
* it (a wide-swing cascode mirror): md1 then sits at the sources' Vsd (vdd - ib - Vsg of a cascode,
* 0.2-0.3 V) instead of its own Vsg: the unit within 0.3% of 1/35 of ib. md1 as a plain diode gave
* a unit 3.4-6.0% under 1/35 of ib, lower at ss MOS (the sources' Vsd shrinks as the cascodes' Vsg
* grows): a process spread of the LSB that the replica reference cannot see
xmd1 sr  vb1 vdd vdd sg13_lv_pmos w=70u l=1u   ng=35 as={70u*0.34u} ad={70u*0.34u} ps={2*(70u+35*0.34u)} pd={2*(70u+35*0.34u)}
xmd2 vb1 ib  sr  vdd sg13_lv_pmos w=70u l=0.3u ng=35 as={70u*0.34u} ad={70u*0.34u} ps={2*(70u+35*0.34u)} pd={2*(70u+35*0.34u)}
xrc  vb1 ib vss rppd w=1u l=7.7u
* gate nodes held to vdd, so the sources' Vsg rides with vdd's ripple
xcb1 vb1 vdd cap_cmim w=20u l=20u
xcb2 ib  vdd cap_cmim w=20u l=20u

* bit 0: 1 unit, 2.7 uA (high steers to outn)
xmc0  s0   vb1 vdd vdd sg13_lv_pmos w=2u   l=1u    ng=1 as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+1*0.34u)}   pd={2*(2u+1*0.34u)}
xmk0  d0   ib  s0  vdd sg13_lv_pmos w=2u   l=0.3u  ng=1 as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+1*0.34u)}   pd={2*(2u+1*0.34u)}
xmsp0 outp gp0 d0  vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xmsn0 outn gn0 d0  vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xbp0  gp0 b0 vdd vss sg13g2_buf_1
xbn0  gn0 b0 vdd vss sg13g2_inv_1
* bit 1: 2 units, 5.5 uA (high steers to outn)
xmc1  s1   vb1 vdd vdd sg13_lv_pmos w=4u   l=1u    ng=2 as={4u*0.34u}   ad={4u*0.34u}   ps={2*(4u+2*0.34u)}   pd={2*(4u+2*0.34u)}
xmk1  d1   ib  s1  vdd sg13_lv_pmos w=4u   l=0.3u  ng=2 as={4u*0.34u}   ad={4u*0.34u}   ps={2*(4u+2*0.34u)}   pd={2*(4u+2*0.34u)}
xmsp1 outp gp1 d1  vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xmsn1 outn gn1 d1  vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xbp1  gp1 b1 vdd vss sg13g2_buf_1
xbn1  gn1 b1 vdd vss sg13g2_inv_1
* bit 2: 4 units, 10.9 uA (high steers to outn)
xmc2  s2   vb1 vdd vdd sg13_lv_pmos w=8u l=1u    ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}
xmk2  d2   ib  s2  vdd sg13_lv_pmos w=8u l=0.3u  ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}
xmsp2 outp gp2 d2  vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+1*0.34u)} pd={2*(1u+1*0.34u)}
xmsn2 outn gn2 d2  vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+1*0.34u)} pd={2*(1u+1*0.34u)}
xbp2  gp2 b2 vdd vss sg13g2_buf_1
xbn2  gn2 b2 vdd vss sg13g2_inv_1
* bit 3: 8 units, 21.8 uA (high steers to outn)
xmc3  s3   vb1 vdd vdd sg13_lv_pmos w=16u l=1u    ng=8 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}
xmk3  d3   ib  s3  vdd sg13_lv_pmos w=16u l=0.3u  ng=8 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}
xmsp3 outp gp3 d3  vcc sg13_lv_pmos w=2u  l=0.13u ng=1 as={2u*0.34u}  ad={2u*0.34u}  ps={2*(2u+1*0.34u)}  pd={2*(2u+1*0.34u)}
xmsn3 outn gn3 d3  vcc sg13_lv_pmos w=2u  l=0.13u ng=1 as={2u*0.34u}  ad={2u*0.34u}  ps={2*(2u+1*0.34u)}  pd={2*(2u+1*0.34u)}
xbp3  gp3 b3 vdd vss sg13g2_buf_1
xbn3  gn3 b3 vdd vss sg13g2_inv_1
* bit 4: 16 units, 43.7 uA (high steers to outn)
xmc4  s4   vb1 vdd vdd sg13_lv_pmos w=32u l=1u    ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}
xmk4  d4   ib  s4  vdd sg13_lv_pmos w=32u l=0.3u  ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}
xmsp4 outp gp4 d4  vcc sg13_lv_pmos w=4u  l=0.13u ng=2  as={4u*0.34u}  ad={4u*0.34u}  ps={2*(4u+2*0.34u)}   pd={2*(4u+2*0.34u)}
xmsn4 outn gn4 d4  vcc sg13_lv_pmos w=4u  l=0.13u ng=2  as={4u*0.34u}  ad={4u*0.34u}  ps={2*(4u+2*0.34u)}   pd={2*(4u+2*0.34u)}
xbp4  gp4 b4 vdd vss sg13g2_buf_1
xbn4  gn4 b4 vdd vss sg13g2_inv_1
* bit 5: 32 units, 87.4 uA (high steers to outn)
xmc5  s5   vb1 vdd vdd sg13_lv_pmos w=64u l=1u    ng=32 as={64u*0.34u} ad={64u*0.34u} ps={2*(64u+32*0.34u)} pd={2*(64u+32*0.34u)}
xmk5  d5   ib  s5  vdd sg13_lv_pmos w=64u l=0.3u  ng=32 as={64u*0.34u} ad={64u*0.34u} ps={2*(64u+32*0.34u)} pd={2*(64u+32*0.34u)}
xmsp5 outp gp5 d5  vcc sg13_lv_pmos w=8u  l=0.13u ng=4  as={8u*0.34u}  ad={8u*0.34u}  ps={2*(8u+4*0.34u)}   pd={2*(8u+4*0.34u)}
xmsn5 outn gn5 d5  vcc sg13_lv_pmos w=8u  l=0.13u ng=4  as={8u*0.34u}  ad={8u*0.34u}  ps={2*(8u+4*0.34u)}   pd={2*(8u+4*0.34u)}
xbp5  gp5 b5 vdd vss sg13g2_buf_1
xbn5  gn5 b5 vdd vss sg13g2_inv_1
* bit 6: 64 units, 174.7 uA (sign bit, weight -64: high steers to outp)
xmc6  s6   vb1 vdd vdd sg13_lv_pmos w=128u l=1u    ng=64 as={128u*0.34u} ad={128u*0.34u} ps={2*(128u+64*0.34u)} pd={2*(128u+64*0.34u)}
xmk6  d6   ib  s6  vdd sg13_lv_pmos w=128u l=0.3u  ng=64 as={128u*0.34u} ad={128u*0.34u} ps={2*(128u+64*0.34u)} pd={2*(128u+64*0.34u)}
xmsp6 outp gp6 d6  vcc sg13_lv_pmos w=16u  l=0.13u ng=8  as={16u*0.34u}  ad={16u*0.34u}  ps={2*(16u+8*0.34u)}   pd={2*(16u+8*0.34u)}
xmsn6 outn gn6 d6  vcc sg13_lv_pmos w=16u  l=0.13u ng=8  as={16u*0.34u}  ad={16u*0.34u}  ps={2*(16u+8*0.34u)}   pd={2*(16u+8*0.34u)}
xbp6  gp6 b6 vdd vss sg13g2_inv_1
xbn6  gn6 b6 vdd vss sg13g2_buf_1

* fixed unit: always into outp (with it, code 0 gives zero differential current)
xmcf sf   vb1 vdd vdd sg13_lv_pmos w=2u   l=1u    ng=1 as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+1*0.34u)}   pd={2*(2u+1*0.34u)}
xmkf df   ib  sf  vdd sg13_lv_pmos w=2u   l=0.3u  ng=1 as={2u*0.34u}   ad={2u*0.34u}   ps={2*(2u+1*0.34u)}   pd={2*(2u+1*0.34u)}
xmsf outp vss df  vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}

* wire loads (estimates): outputs to the core's emitter nodes
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
.ends trim_dac
