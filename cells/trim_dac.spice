* trim_dac -- 7-bit two's-complement current-steering trim DAC of the iris_upmix core (IHP SG13G2).
*
* vdd rail (MOS). b6..b0: vdd-level logic, two's complement, b6 the sign bit, b0 the LSB.
* outp/outn: into the core's emitter nodes (e+ and e- of one Gilbert cell, 0.5 V).
* ib: gate bias. The bias block sinks its DAC reference out of this pin through the diode-connected
* PMOS md1 (35 units) and rc; every unit source mirrors md1. That reference is not a bias current
* but 3/8 of the current difference of a replica of the core's NMOS transconductor driven by a
* fixed step Vs (a resistor ratio of a junction voltage, see bias): ~86 uA at tt, so one unit is
* ~2.6 uA (dac bench, outputs at 0.5 V) and tracks gm x Vs (design review T3).
*
* Transfer: I(outn) - I(outp) = 2 x code x Iu, code = -64 b6 + 32 b5 + ... + b0.
*   Bits 0..5 (2^k units) steer to outn when high, to outp when low; bit 6 (64 units, weight -64)
*   steers to outp when high. One fixed unit always flows into outp. Code 0 then gives zero
*   differential current; every code keeps 128 units (~0.3 mA) of common-mode current.
* LSB: 2 Iu over the core's differential transconductance from the IF pads (17.3 mS at tt with the
* aux devices, if_net's coupling and the quads, dac bench): 0.265 / 0.269 / 0.257 mV at
* slow_cold / tt / fast_hot; range -64..+63 LSB: 16.7 / 16.9 / 16.2 mV IF-referred (dac bench).
* With outn on e- (and outp on e+), a positive code acts like a positive IF offset on (gp - gn):
* it takes current from the e- side of the quad, as a lower gate voltage on gn would.
*
* Unit: current source L = 1 um, W = 2 um (gm/ID 9.7, WL 2 um^2 for matching; Vdsat 0.2 V),
* cascode L = 0.3 um W = 2 um at gm/ID 15, switches L = 0.13 um sized for a Vds under 30 mV.
* Headroom: rc drops 0.2 V so the current sources keep Vsd 0.3 V; the outputs work down to
* vdd - 0.45 V (cascode Vsd 0.1 V at the edge).
* Wells: current sources, cascodes and the bias devices in the vdd well; the output switches in a
* well on vcc, so with vcc up and vdd at 0 V no junction on outp/outn (0.5 V) forward-biases.
* Logic inputs through the kit's buffer and inverter cells (complementary switch gates).
* Supply: ~0.3 mA units + ~0.09 mA bias from vdd (tt).

.subckt trim_dac vcc vdd vss b0 b1 b2 b3 b4 b5 b6 outp outn ib
* bias: md1 = 35 units in parallel; rc (2 kOhm rppd) sets the cascode gate (the ib pin) 0.2 V below
* md1's gate
xmd1 vb1 vb1 vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as={70u*0.34u} ad={70u*0.34u} ps={2*(70u+35*0.34u)} pd={2*(70u+35*0.34u)}
xrc vb1 ib vss rppd w=1u l=7.7u
* gate nodes held to vdd, so the sources' Vsg rides with vdd's ripple
xcb1 vb1 vdd cap_cmim w=20u l=20u
xcb2 ib vdd cap_cmim w=20u l=20u

* bit 0: 1 unit, 2.7 uA (high steers to outn)
xmc0 s0 vb1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+1*0.34u)} pd={2*(2u+1*0.34u)}
xmk0 d0 ib s0 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+1*0.34u)} pd={2*(2u+1*0.34u)}
xmsp0 outp gp0 d0 vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xmsn0 outn gn0 d0 vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xbp0 gp0 b0 vdd vss sg13g2_buf_1
xbn0 gn0 b0 vdd vss sg13g2_inv_1
* bit 1: 2 units, 5.5 uA (high steers to outn)
xmc1 s1 vb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+2*0.34u)} pd={2*(4u+2*0.34u)}
xmk1 d1 ib s1 vdd sg13_lv_pmos w=4u l=0.3u ng=2 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+2*0.34u)} pd={2*(4u+2*0.34u)}
xmsp1 outp gp1 d1 vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xmsn1 outn gn1 d1 vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}
xbp1 gp1 b1 vdd vss sg13g2_buf_1
xbn1 gn1 b1 vdd vss sg13g2_inv_1
* bit 2: 4 units, 10.9 uA (high steers to outn)
xmc2 s2 vb1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}
xmk2 d2 ib s2 vdd sg13_lv_pmos w=8u l=0.3u ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}
xmsp2 outp gp2 d2 vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+1*0.34u)} pd={2*(1u+1*0.34u)}
xmsn2 outn gn2 d2 vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+1*0.34u)} pd={2*(1u+1*0.34u)}
xbp2 gp2 b2 vdd vss sg13g2_buf_1
xbn2 gn2 b2 vdd vss sg13g2_inv_1
* bit 3: 8 units, 21.8 uA (high steers to outn)
xmc3 s3 vb1 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}
xmk3 d3 ib s3 vdd sg13_lv_pmos w=16u l=0.3u ng=8 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}
xmsp3 outp gp3 d3 vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+1*0.34u)} pd={2*(2u+1*0.34u)}
xmsn3 outn gn3 d3 vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+1*0.34u)} pd={2*(2u+1*0.34u)}
xbp3 gp3 b3 vdd vss sg13g2_buf_1
xbn3 gn3 b3 vdd vss sg13g2_inv_1
* bit 4: 16 units, 43.7 uA (high steers to outn)
xmc4 s4 vb1 vdd vdd sg13_lv_pmos w=32u l=1u ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}
xmk4 d4 ib s4 vdd sg13_lv_pmos w=32u l=0.3u ng=16 as={32u*0.34u} ad={32u*0.34u} ps={2*(32u+16*0.34u)} pd={2*(32u+16*0.34u)}
xmsp4 outp gp4 d4 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+2*0.34u)} pd={2*(4u+2*0.34u)}
xmsn4 outn gn4 d4 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+2*0.34u)} pd={2*(4u+2*0.34u)}
xbp4 gp4 b4 vdd vss sg13g2_buf_1
xbn4 gn4 b4 vdd vss sg13g2_inv_1
* bit 5: 32 units, 87.4 uA (high steers to outn)
xmc5 s5 vb1 vdd vdd sg13_lv_pmos w=64u l=1u ng=32 as={64u*0.34u} ad={64u*0.34u} ps={2*(64u+32*0.34u)} pd={2*(64u+32*0.34u)}
xmk5 d5 ib s5 vdd sg13_lv_pmos w=64u l=0.3u ng=32 as={64u*0.34u} ad={64u*0.34u} ps={2*(64u+32*0.34u)} pd={2*(64u+32*0.34u)}
xmsp5 outp gp5 d5 vcc sg13_lv_pmos w=8u l=0.13u ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}
xmsn5 outn gn5 d5 vcc sg13_lv_pmos w=8u l=0.13u ng=4 as={8u*0.34u} ad={8u*0.34u} ps={2*(8u+4*0.34u)} pd={2*(8u+4*0.34u)}
xbp5 gp5 b5 vdd vss sg13g2_buf_1
xbn5 gn5 b5 vdd vss sg13g2_inv_1
* bit 6: 64 units, 174.7 uA (sign bit, weight -64: high steers to outp)
xmc6 s6 vb1 vdd vdd sg13_lv_pmos w=128u l=1u ng=64 as={128u*0.34u} ad={128u*0.34u} ps={2*(128u+64*0.34u)} pd={2*(128u+64*0.34u)}
xmk6 d6 ib s6 vdd sg13_lv_pmos w=128u l=0.3u ng=64 as={128u*0.34u} ad={128u*0.34u} ps={2*(128u+64*0.34u)} pd={2*(128u+64*0.34u)}
xmsp6 outp gp6 d6 vcc sg13_lv_pmos w=16u l=0.13u ng=8 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}
xmsn6 outn gn6 d6 vcc sg13_lv_pmos w=16u l=0.13u ng=8 as={16u*0.34u} ad={16u*0.34u} ps={2*(16u+8*0.34u)} pd={2*(16u+8*0.34u)}
xbp6 gp6 b6 vdd vss sg13g2_inv_1
xbn6 gn6 b6 vdd vss sg13g2_buf_1

* fixed unit: always into outp (with it, code 0 gives zero differential current)
xmcf sf vb1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+1*0.34u)} pd={2*(2u+1*0.34u)}
xmkf df ib sf vdd sg13_lv_pmos w=2u l=0.3u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+1*0.34u)} pd={2*(2u+1*0.34u)}
xmsf outp vss df vcc sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+1*0.34u)} pd={2*(0.5u+1*0.34u)}

* wire loads (estimates): outputs to the core's emitter nodes
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
.ends trim_dac
