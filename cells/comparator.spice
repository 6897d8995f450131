* ==================================================================================================
* cells/comparator.spice -- Auto-zeroed preamplifier and StrongARM comparator
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 8.

.subckt comparator vdd vss inp inn clk az outp outn ib

* ---- bias
* diode at ib: 100 uA, L=0.5u for the mirror's accuracy, Vgs about 0.5 V
xmnd ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* stage 1 tail: x2 = 200 uA; Vds 0.28-0.47 V at the pair's common source (input cm 0.65 V)
xmnt pt ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* stage 2 tail: x2 = 200 uA; Vds 0.28-0.58 V (stage 2 gates at 0.73-0.90 V)
xmnt2 pt2 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* stage 3 tail: x2 = 200 uA, as stage 2
xmnt3 pt3 ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- stage 1: W=100u L=0.3u at 100 uA each, gm/ID about 22 (gm 2.2-2.8 mS, weak-moderate inversion:
* the gain per volt of load drop is highest there); L=0.3u for gm/gds about 25 (at L=0.13u the device's
* own output resistance halved the gain); load 4.7 kohm: gain gm x 4.7k, 5.2-7.6 from the detector's
* outputs to pon/pop (noise bench, the locked corners and the six crossings; 6.9 at tt)
xm1  pon inp pt vss sg13_lv_nmos w=100u l=0.3u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xm2  pop inn pt vss sg13_lv_nmos w=100u l=0.3u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xrl1 vdd pon vss rppd w=1u l=18u
xrl2 vdd pop vss rppd w=1u l=18u
* bleed: 0.45 ib into each load node from PMOS sources, so the loads carry about 0.6 of the pair's
* current and drop 0.25-0.45 V for the same gm x R. The inputs sit at the detector's output common
* mode, 0.54-0.80 V (rhigh x PTAT/rppd), and with the whole current in the loads (0.47-0.66 V) the
* pair's Vds fell to 0.04-0.08 V at ff MOS / wcs passives and at ss, 105 C, low supplies: gain 4.2
* and 0.8. W=4u L=1u: strong inversion (gm 0.13 mS against the pair's 2.6 mS: +5% of the stage's
* noise power); they leave saturation gracefully where the drop is least (slow_cold, 0.3 V)
xmnb pbb ib  vss vss sg13_lv_nmos w=2.25u l=0.5u ng=1 as=0.77p ad=0.77p ps=5.18u pd=5.18u  ; 0.45 x xmnd
xmpb pbb pbb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; bleed diode
xmb1 pon pbb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 pop pbb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* band limit: 200 fF per side with the storage path's load: tau 1.2-1.5 ns, the chain's dominant pole
* (noise bandwidth); stages 2 and 3 add about 0.5 ns
xcl1 pon vss cap_cmim w=11.5u l=11.5u
xcl2 pop vss cap_cmim w=11.5u l=11.5u
xw1  pon vss cparasitic c=5f
xw2  pop vss cparasitic c=5f

* ---- storage caps: 700 fF, about seven times stage 2's gate and Miller load (about 10% signal loss);
* 0.5 pC of charge: the switches' leakage moves both nodes alike by < 1 mV over a 300 ns search
xcs1 pon g2a cap_cmim w=21.6u l=21.6u
xcs2 pop g2b cap_cmim w=21.6u l=21.6u

* ---- stage 2: W=24u L=0.3u at 100 uA each (4 A/m, gm/ID about 16); 7.2 um2 per device
* (sigma(dVth) 2 mV for the pair, stored but for 1/(1 + A2)); the narrower pair than 40u took 0.4 ns
* off the chain's step response; load 3.4 kohm (0.34 V drop): outputs at 0.75-0.90 V (the az
* switches need Vsg >= 0.7 V at slow_cold), gain 2.9-4.6
xm3  q2p g2a pt2 vss sg13_lv_nmos w=24u l=0.3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm4  q2n g2b pt2 vss sg13_lv_nmos w=24u l=0.3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xrl3 vdd q2p vss rppd w=1u l=13u
xrl4 vdd q2n vss rppd w=1u l=13u
xw3  q2p vss cparasitic c=5f
xw4  q2n vss cparasitic c=5f

* ---- storage caps into stage 3: 700 fF, as cs1/cs2
xcs3 q2n g3a cap_cmim w=21.6u l=21.6u
xcs4 q2p g3b cap_cmim w=21.6u l=21.6u

* ---- stage 3: a copy of stage 2 (its own az switches); outputs q3p/q3n drive the latch. Two stages
* left the latch's offset (about 5 mV at fast_hot) divided by only 18: 0.65 mV at the input
xm5  q3p g3a pt3 vss sg13_lv_nmos w=24u l=0.3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm6  q3n g3b pt3 vss sg13_lv_nmos w=24u l=0.3u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xrl5 vdd q3p vss rppd w=1u l=13u
xrl6 vdd q3n vss rppd w=1u l=13u
xw5  q3p vss cparasitic c=5f
xw6  q3n vss cparasitic c=5f

* ---- auto-zero switches: PMOS, because the stage-2/3 nodes sit near 0.8 V, where an NMOS with its
* gate at vdd (1.14 V at slow_cold) would not conduct. W=1u L=0.2u: Ron a few kohm (differential
* settling tau about 1 ns, common mode about 8 ns against az's 32 ns); L=0.2u for less off-state
* leakage off the floating node during the 300 ns of a search. Charge injection about 0.3 mV, common
* mode; its mismatch is divided by A1 at the input. All four switches open together: what stage 2's
* switches inject is common mode to first order.
xsa g2a azb q2p vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb g2b azb q2n vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc g3a azb q3p vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd g3b azb q3n vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* az inverter: minimum devices, it drives four switch gates
xiz1 azb az vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiz2 azb az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- StrongARM latch: clk high evaluates, clk low resets oa/ob and xa/xb to vdd
* tail 2u x 1u: a weak, current-limited tail keeps the input pair near moderate inversion while it
* integrates, so its gain over the cross-coupled pairs' mismatch is larger (with an 8u x 0.13u tail
* the two-stage version read two to three times the spread at fast_hot); it costs 0.3 ns of decision time
xmlt st clk vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair 16u x 0.5u (8 um2: sigma(dVth) 1.95 mV for the pair, divided by the preamp's 47-192),
* gates on stage 3's outputs at 0.75-0.90 V: on at every corner, so the pair's gain divides the
* cross-coupled devices' mismatch; 16u rather than 32u halves its load on stage 3
xml1 xa q3p st vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xml2 xb q3n st vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* cross-coupled pairs 12u/6u x 0.5u: at 4u x 0.5u they set most of the latch's offset (4 mV);
* 8u/4u x 1u did as well but took 2.8 ns to decide at 30 uV (now 1.15-1.4 ns)
xml3 oa ob xa vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xml4 ob oa xb vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xml5 oa ob vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xml6 ob oa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* reset devices
xml7 oa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml8 ob clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml9 xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml0 xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- buffers: equal, state-independent loads on oa and ob (both sit at vdd when clk rises), so the
* SR latch's state cannot unbalance the StrongARM (a NAND latch on oa/ob gave 10 mV of hysteresis)
xia1 ia oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xia2 ia oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib1 ib_ ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib2 ib_ ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- NOR SR latch: ia high (oa fell: q3p > q3n) sets outp; minimum devices, it drives one logic input
xna1 na   ib_  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna2 outp outn na  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna3 outp ib_  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna4 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb1 nb   ia   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb2 outn outp nb  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb3 outn ia   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb4 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator
