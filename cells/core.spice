* ==================================================================================================
* cells/core.spice -- I and Q Gilbert cells with derivative superposition
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 5.

.subckt core vcc vss gip gin aip ain gqp gqn aqp aqn loip loin loqp loqn eip ein eqp eqn rfp rfn

* ---- I cell -------------------------------------------------------------------------------------
* Quad: Nx=1 (AE 0.07 x 0.9 um^2). Each device carries 0..2.4 mA as the LO swings (1.2 mA average:
* the transconductor's 2.65 mA less the aux's 0.08 mA and the DAC's 0.175 mA), near the fT peak of
* 2-3 mA per emitter and under Icmax 3.5 mA.
xqi1 rfp loip eip vss npn13G2 Nx=1
xqi2 rfn loin eip vss npn13G2 Nx=1
xqi3 rfn loip ein vss npn13G2 Nx=1
xqi4 rfp loin ein vss npn13G2 Nx=1
* Transconductors: 2.65 mA at gm/ID 7.5 (L = 0.13 um, 47 A/m): gm 19.9 mS, past the gm3 zero at
* gm/ID 8.2, so gm3 < 0 for the aux to cancel. 28 fingers of 2 um match the if_net replica's finger
* (the replica's Vds of 0.7 V against 0.5 V here costs 8% of the 28:1 ratio).
* Vds = e* = 0.5 V against Vdsat 0.25 V. gm per side with the aux: 20.4 mS at tt (the aux at 20 uA;
* 21.8 mS with the first cut's 78 uA, the basis the DAC's LSB was set on).
* gm/ID at this current, swept in the aux bench with the aux at 20 uA (fingers with the replica's
* current following them): 20 fingers OIP3 18.7 dBm with aux (11.8 without), CG -1.1 dB; 28
* fingers 18.9 (12.4); 40 fingers 17.0 (12.9), CG +1.1 dB. No clear gain: 28 kept.
xmgip eip gip vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
xmgin ein gin vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
* Aux: deep weak inversion (0.18 A/m: about 20 uA, gm 0.5 mS), where gm3 > 0 per uA is largest:
* there its gm3 cancels the transconductor's (gm3 < 0, past the zero). Bias from a two-tone sweep
* of the aux bench at this width (if_net's PMOS replica density, 0.125x to 8x of the first cut's
* 78 uA; -30 dBm per tone, tt, schematic; the core without aux at 12.4 dBm): OIP3 0.125x 16.2,
* 0.17x 17.5, 0.25x 18.9 (kept), 0.35x 18.4, 0.5x 17.0, 1x 15.9 (over-cancelled), 2x 16.6, 4x 18.2,
* 8x 19.8 dBm (there the aux's gm rivals the NMOS's: +2 dB of gain, the DAC's LSB basis +30%).
* W = 112 um from the first cut's sweep at 78 uA (56-240 um), on its unsettled bench.
* Its current is not extra: it comes out of the quad's share of the transconductor's.
* 56 fingers of 2 um, as the if_net replica (the kit's PMOS threshold depends strongly on finger
* width). Vsd = vcc - e* = 1.3 V (1.27 V at fast_hot), under 1.5 V.
xmaip eip aip vcc vcc sg13_lv_pmos w=112u l=0.13u ng=56 as={112u*0.34u} ad={112u*0.34u} ps={2*(112u+56*0.34u)} pd={2*(112u+56*0.34u)}
xmain ein ain vcc vcc sg13_lv_pmos w=112u l=0.13u ng=56 as={112u*0.34u} ad={112u*0.34u} ps={2*(112u+56*0.34u)} pd={2*(112u+56*0.34u)}
* Base bias: 2 kOhm rppd from the replica node, against the lo_buf's 100-200 ohm source at 24 GHz;
* 3 uA of base current drops 6 mV.
xrbip loip bb vss rppd w=1u l=7u
xrbin loin bb vss rppd w=1u l=7u

* ---- Q cell (copy of the I cell) ----------------------------------------------------------------
xqq1  rfp loqp eqp vss npn13G2 Nx=1
xqq2  rfn loqn eqp vss npn13G2 Nx=1
xqq3  rfn loqp eqn vss npn13G2 Nx=1
xqq4  rfp loqn eqn vss npn13G2 Nx=1
xmgqp eqp gqp vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
xmgqn eqn gqn vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as={56u*0.34u} ad={56u*0.34u} ps={2*(56u+28*0.34u)} pd={2*(56u+28*0.34u)}
xmaqp eqp aqp vcc vcc sg13_lv_pmos w=112u l=0.13u ng=56 as={112u*0.34u} ad={112u*0.34u} ps={2*(112u+56*0.34u)} pd={2*(112u+56*0.34u)}
xmaqn eqn aqn vcc vcc sg13_lv_pmos w=112u l=0.13u ng=56 as={112u*0.34u} ad={112u*0.34u} ps={2*(112u+56*0.34u)} pd={2*(112u+56*0.34u)}
xrbqp loqp bb vss rppd w=1u l=7u
xrbqn loqn bb vss rppd w=1u l=7u

* ---- Vbe-replica base bias ----------------------------------------------------------------------
* nx = vcc * rdb/(rda+rdb) plus the replica current through the divider's Thevenin resistance
* R_th; bb = nx + Vbe(qrep). The replica runs at 160 uA, so with the quads switching (the higher
* base leads) e* = nx + Vbe(160 uA) - Vbe(quad, on) + (LO's rectified share) = 0.5 V with
* lo_buf's 0.84 Vpp at the bases (held over corners by the bias's bandgap share).
* nx moves with vcc by (a + r)/(1 + r) and with Vbe(qrep) by -r/(1 + r), a = rdb/(rda+rdb),
* r = R_th/rrep. From slow_cold to fast_hot vcc rises 0.18 V and Vbe falls ~0.13 V, while the
* rest of e* (the PTAT Vbe(160 uA) - Vbe(quad) and the LO share) falls ~40 mV; with R_th 0.9k
* (r = 0.30) nx rose 99 mV and e* 59 mV (0.489 / 0.548 V, short core_cg runs). R_th 0.45k (r =
* 0.15) cuts nx's rise to 77 mV: e* 0.488 / 0.529 V, for 0.38 mA more in the divider.
* Replica current: rrep from vcc, (vcc - bb)/rrep = 0.49 V / 3 kOhm.
xrrep vcc bb vss rppd w=2u l=23u
xqrep bb bb nx vss npn13G2 Nx=1
* Divider, 0.71 mA: rda 1.92 kOhm, rdb 0.59 kOhm (rppd, w = 4 um for the current, ratio set by
* length); R_th 0.45 kOhm; nx 0.5 V at tt with the replica current.
xrda vcc nx  vss rppd w=4u l=29.5u
xrdb nx  vss vss rppd w=4u l=9.05u
* decoupling: nx and bb quiet at IF and LO (the bases' common mode returns here)
xcnx nx vss cap_cmim w=25u l=25u
xcbb bb vss cap_cmim w=25u l=25u
.ends core
