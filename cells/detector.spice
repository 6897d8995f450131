* ==================================================================================================
* cells/detector.spice -- Tap amplifier and passive I/Q leakage detector
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 7.

.include ../models/ind.lib
.subckt detector vcc vdd vss rfp rfn loip loin loqp loqn outip outin outqp outqn ib en

* ---- bias
* diode at ib: Nx=1 at 0.1 mA, Vbe about 0.80 V at 27 C
xqd ib ib vss vss npn13G2 Nx=1
* copy of ib into the vcc PMOS mirror
xqm npm ib vss vss npn13G2 Nx=1
* PMOS mirror on vcc, L=0.5u for matching, |Vgs| about 0.7 V at 0.1 mA (gm/ID 6); |Vds| < 1.0 V
xmp1 npm npm vcc vcc sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmp2 nbb npm vcc vcc sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmp3 ng  npm vcc vcc sg13_lv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* tap base-bias replica: Vbe(0.1 mA) + 0.1 mA * 3.0 kohm = about 1.10 V at the tap bases
xqr   nbb nbb nre vss npn13G2 Nx=1
xrrep nre vss vss rppd w=1u l=11.2u
xcbb  nbb vss cap_cmim w=15u l=15u
* mixer bias: diode-connected copy of one switch at 20 uA (4 A/m: Vgs about 0.57 V, just above threshold
* with the body effect); r_m sets nvm = 20 uA * 33 kohm, about 0.65 V
xmnr ng ng nvm vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrm  nvm vss vss rhigh w=0.5u l=9.5u
xcvm nvm vss cap_cmim w=20u l=20u
xcg  ng  vss cap_cmim w=20u l=20u

* ---- tap amplifier (vcc)
* input coupling: 30 fF in series with the base (about 15 fF): about 10 fF seen at rf+-
xcip rfp tbp cap_cmim w=4.5u l=4.5u
xcin rfn tbn cap_cmim w=4.5u l=4.5u
* base bias feeds: 5 kohm, far above the base node's 24 GHz impedance (about 150 ohm)
xrbp nbb tbp vss rppd w=0.5u l=9.2u
xrbn nbb tbn vss rppd w=0.5u l=9.2u
* pair: Nx=1 at 0.8 mA each (gm 31 mS, fT about 280 GHz): small input capacitance on rf+-
xq1 tcp tbp te vss npn13G2 Nx=1
xq2 tcn tbn te vss npn13G2 Nx=1
* tail: 1.6 mA at about 0.21 V (r_rep/r_tail sized with the 54 mV Vbe step from 0.1 to 0.8 mA);
* r_tail with the switch's Ron below it holds the switchless tail's current within 1% at the corners
xrte te ts vss rppd w=4u l=1.88u
* en (vdd logic, high = on): the tap is biased only while the calibration runs. en low opens the
* tail: the pair's emitters float to about 0.5-0.7 V at nA, so the tap pair carries no diffusion
* charge and no base current, and stops being a nonlinear load on rf+- (its biased junctions put
* third-order products on rf+- about 20 dB over the aux-cancelled core's, aux bench). The bases
* stay at nbb and the switch sees at most 0.7 V. 80 um: Ron about 6 ohm, under 5% of r_tail.
xmte ts en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as={80u*0.34u} ad={80u*0.34u} ps={2*(80u+8*0.34u)} pd={2*(80u+8*0.34u)}
* cascodes, bases at vcc: no Miller on the pair, and the reverse isolation from the mixers to rf+-
xq3 tap vcc tcp vss npn13G2 Nx=1
xq4 tan vcc tcn vss npn13G2 Nx=1
* loads: resonant. 1.1 nH (Q 10: 1.7 kohm parallel) tunes out the tap node's capacitance (cascode,
* wiring, inductor, the mixers' coupling caps) at f_LO; 2 kohm in parallel holds the loaded Q near 2
* with the mixers' input resistance (about 0.3 kohm loaded: tap gain about 5, phase slope about
* 4 degrees per % of capacitance). A 300 ohm resistive load gave 1.2x at the tap (its pole, and the
* mixers' load) and 0.7 V/V at the detector output. The inductor carries the 0.8 mA of DC.
xltp vcc tap vss ind_q10 l=1.1n
xltn vcc tan vss ind_q10 l=1.1n
xrlp vcc tap vss rppd w=0.5u l=3.85u
xrln vcc tan vss rppd w=0.5u l=3.85u
xw1  tap vss cparasitic c=5f
xw2  tan vss cparasitic c=5f

* ---- coupling into the mixers: one 80 fF cap per mixer and side (I and Q kept apart)
xccip tap xip cap_cmim w=7.3u l=7.3u
xccin tan xin cap_cmim w=7.3u l=7.3u
xccqp tap xqp cap_cmim w=7.3u l=7.3u
xccqn tan xqn cap_cmim w=7.3u l=7.3u
* mixer node bias from nvm: 50 kohm, no DC current
xrxip nvm xip vss rhigh w=0.5u l=18u
xrxin nvm xin vss rhigh w=0.5u l=18u
xrxqp nvm xqp vss rhigh w=0.5u l=18u
xrxqn nvm xqn vss rhigh w=0.5u l=18u

* ---- LO gates: AC-coupled from lo_rep (100 fF against about 10 fF of gates), biased at ng
xcgip loip gip cap_cmim w=8u l=8u
xcgin loin gin cap_cmim w=8u l=8u
xcgqp loqp gqp cap_cmim w=8u l=8u
xcgqn loqn gqn cap_cmim w=8u l=8u
xrgip ng gip vss rhigh w=0.5u l=7u
xrgin ng gin vss rhigh w=0.5u l=7u
xrgqp ng gqp vss rhigh w=0.5u l=7u
xrgqn ng gqn vss rhigh w=0.5u l=7u
xw3   gip vss cparasitic c=5f
xw4   gin vss cparasitic c=5f
xw5   gqp vss cparasitic c=5f
xw6   gqn vss cparasitic c=5f

* ---- I mixer: W=5u L=0.13u switches, Ron about 0.5 kohm at the LO peak (gates 0.57 V + 0.1 V over nvm)
xm1 xip gip mip vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2 xin gip min vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3 xip gin min vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4 xin gin mip vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* ---- Q mixer
xm5 xqp gqp mqp vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm6 xqn gqp mqn vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm7 xqp gqn mqn vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm8 xqn gqn mqp vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- output RC: R_f 100 ohm per side, C_d 0.5 pF across: tau = 2 (R_f + R_sw + R_tap) C_d, about 3.3 ns
* at tt (the mean switch resistance over an LO period dominates, about 1.3 kohm with lo_rep's 0.43 Vpp
* at the gates; R_f 400 ohm only added loss and time).
* C_d sets the kT/C noise: sqrt(kT/C_d) = 91 uV at the output, about 31 uV at rf+- through 2.9 V/V.
xrfip mip outip vss rppd w=2u l=0.77u
xrfin min outin vss rppd w=2u l=0.77u
xrfqp mqp outqp vss rppd w=2u l=0.77u
xrfqn mqn outqn vss rppd w=2u l=0.77u
xcdi  outip outin cap_cmim w=18.3u l=18.3u
xcdq  outqp outqn cap_cmim w=18.3u l=18.3u
* common-mode caps: hold the outputs' common mode against the LO's charge injection
xcoip outip vss cap_cmim w=8u l=8u
xcoin outin vss cap_cmim w=8u l=8u
xcoqp outqp vss cap_cmim w=8u l=8u
xcoqn outqn vss cap_cmim w=8u l=8u
.ends detector
