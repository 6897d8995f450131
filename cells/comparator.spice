* comparator -- auto-zeroed comparator of the iris_upmix calibration (IHP SG13G2, vdd)
*
* inp/inn (the detector's DC outputs, common mode about 0.65 V) -> resistively loaded NMOS pair
* (designed for a gain of 10; 7 measured at tt in the noise bench, short of the 10-20 target; tau about 1 ns) -> series caps (output offset storage) -> StrongARM latch (clk high
* evaluates) -> inverters -> NOR SR latch -> outp/outn at vdd logic levels.
* outp = 1 when v(inp) > v(inn) at the rising edge of clk; the SR latch holds the decision while clk
* is low.
* az high: the latch-side plates of the storage caps are held at vref while the core is muted, so the
* caps store the preamp's output offset (detector offset included). az and clk are never high together.
* Latch offset is not stored: the latch pair is 16u x 1u (sigma(dVth) = 3.9 mV um * sqrt(2/16 um2)
* = 1.4 mV), which a preamp gain of 10 would refer to 0.14 mV at the input: 0.45 LSB at a detector
* gain of 1.0 V/V (1 LSB = 0.31 mV at rf+-), one sigma. Six mismatch samples at tt measured a
* trip-point sigma of 1.8 mV differential after auto-zero: kickback onto the floating storage nodes
* leaves the latch deciding near cut-off (open; see doc/design_notes.md).
* Bias: ib (100 uA sourced by the bias block) into the diode mnd (about 0.5 V). vdd about 0.33 mA.
*
.subckt comparator vdd vss inp inn clk az outp outn ib

* ---- bias
* diode at ib: 100 uA, L=0.5u for the mirror's accuracy, Vgs about 0.5 V
xmnd ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* preamp tail: x2 = 200 uA; Vds about 0.3 V at the pair's common source
xmnt pt ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* vref for the storage caps' latch side: 0.7 V at vdd = 1.2 V, 12 uA; 1 pF holds it during az
xrr1 vdd vref vss rhigh w=0.5u l=15u
xrr2 vref vss vss rhigh w=0.5u l=21u
xcrf vref vss cap_cmim w=26u l=26u

* ---- preamp: W=100u L=0.3u at 100 uA each, gm/ID about 20 (gm 2 mS, weak-moderate inversion: the
* gain per volt of load drop is highest there); L=0.3u for gm/gds about 30 (at L=0.13u the device's own
* output resistance halved the gain); load 4.7 kohm (0.47 V drop): gain about 8-9
xm1 pon inp pt vss sg13_lv_nmos w=100u l=0.3u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xm2 pop inn pt vss sg13_lv_nmos w=100u l=0.3u ng=1 as=34p ad=34p ps=200.7u pd=200.7u
xrl1 vdd pon vss rppd w=1u l=18u
xrl2 vdd pop vss rppd w=1u l=18u
* band limit: 200 fF per side with the storage path's load gives tau about 1.2 ns (noise bandwidth)
xcl1 pon vss cap_cmim w=11.5u l=11.5u
xcl2 pop vss cap_cmim w=11.5u l=11.5u
xw1  pon vss cparasitic c=5f
xw2  pop vss cparasitic c=5f

* ---- output offset storage: 700 fF, five times the latch pair's gate capacitance (loss < 20%)
xcs1 pop lp cap_cmim w=21.6u l=21.6u
xcs2 pon ln cap_cmim w=21.6u l=21.6u
* az switches: small (0.5u/0.13u) so that their charge injection on release stays < 0.3 mV common mode
xms1 lp az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 ln az vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- StrongARM latch: clk high evaluates, clk low resets oa/ob and xa/xb to vdd
xmlt st clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair 32u x 0.5u near threshold (gates at vref 0.7 V): high gm/ID, so that the mismatch of the
* cross-coupled devices is divided by a large gain; its own mismatch is the main unstored offset
xml1 xa lp st vss sg13_lv_nmos w=32u l=0.5u ng=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
xml2 xb ln st vss sg13_lv_nmos w=32u l=0.5u ng=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u
* cross-coupled pairs 4u x 0.5u (2 um2 each): their mismatch is divided by the input pair's gain
xml3 oa ob xa vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml4 ob oa xb vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml5 oa ob vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml6 ob oa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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

* ---- NOR SR latch: ia high (oa fell: lp > ln) sets outp; minimum devices, it drives one logic input
xna1 na   ib_  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna2 outp outn na   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna3 outp ib_  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna4 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb1 nb   ia   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb2 outn outp nb   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb3 outn ia   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb4 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator
