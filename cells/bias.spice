* ==================================================================================================
* cells/bias.spice -- Reference currents, the DAC reference and bias_ok
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 1.

.subckt bias vcc vdd vss ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok

* ---- constant-gm core (vcc) ---------------------------------------------------------------
* PMOS unit: L = 1 um (CLM: the two sides sit at Vsd 0.6 and 0.9 V), gm/ID ~ 8 at 25 uA -> W 12.5 um
xmp1 pg pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u  ; mirror diode, 25 uA into xq8
xmp2 vb pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u  ; mirror output, 25 uA into xq1
xq1  vb vb vss vss npn13G2 Nx=1                                                        ; reference diode at 25 uA/emitter
xq8  pg vb e8  vss npn13G2 Nx=8                                                        ; 8 emitters: dVbe = Vt*ln(8) = 54 mV at 27 C
xr0  e8 vss vss rppd w=1u l=8.3u                                                       ; R0 ~ 2.2k: I0 = 54 mV/R0 ~ 25 uA (rppd: TC +170 ppm/K)
xcpg pg vcc cap_cmim w=10u l=10u                                                       ; 150 fF: mirror gate filter (pole << loop, decouples outputs)

* ---- start-up (vcc) ------------------------------------------------------------------------
xrs1 vcc st  vss rhigh w=0.5u l=30u                                               ; ~90k: divider top, st = 0.75 vcc while the core is off
xrs2 st  vss vss rhigh w=0.5u l=90u                                               ; ~270k: divider bottom (5 uA static); st <= 1.42 V at 1.89 V
xms1 pg st vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; injects ~100 uA: charges the ~3 pF of mirror gates in < 100 ns
xms2 st sv vss vss sg13_lv_nmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; core up (sv ~ 1 V): st -> 0, xms1 off
* core-current sense for xms2: I0/2.5 into 100k rhigh (~1 V when up, ~0 V when off). xms2's gate
* on vb (the first cut) let the core rest in a DC state with vb ~ 0.58 V and ~nA at slow_cold:
* there xms2 already held st low, so the injector never turned on.
xmst sv pg vcc vcc sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; 10 uA (tt) when the core is up
xrst sv vss vss rhigh w=0.5u l=36u                                                ; ~100k (rhigh's -2300 ppm/K offsets the PTAT current)

* ---- bandgap share: CTAT unit Vbe/R1 (vcc) ------------------------------------------------------
* xqa runs at I0 from a pg unit; the follower xmf holds xqa's base at Vbe across R1 and carries
* Vbe/R1 (+ xqa's base current) into the PMOS diode xmpc. Local loop: xqa (gain gm*R at na) and the
* follower; na is the dominant pole (1 pF), nbg sits at ~2 kOhm. Loop broken at xmf's gate (AC,
* voltage injection): DC gain 50 / 55 / 59 dB, unity gain at 98 / 119 / 145 MHz, phase margin
* 91 degrees at slow_cold / tt / fast_hot. Starts with the PTAT core (na is charged by xmpa as
* soon as pg is up).
xmpa na pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u  ; I0 into xqa
xqa  na nbg vss vss npn13G2 Nx=1                                                       ; Vbe at I0, as xq1
xmf  pc na nbg vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=4.25p ps=27.4u pd=23.4u   ; follower; wide: Vgs near Vt keeps na <= 1.5 V at slow_cold
xr1  nbg vss vss rppd w=0.5u l=60u                                                     ; R1 ~ 31k: Vbe/R1 = 24 uA (tt)
xcna na vss cap_cmim w=26u l=26u                                                       ; 1 pF: dominant pole of the local loop
xmpc pc pc vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u  ; CTAT diode, 24 uA (tt)
xcpc pc vcc cap_cmim w=10u l=10u                                                       ; 150 fF: gate filter, as pg

* ---- sourced outputs (vcc), 100 uA each (tt), L = 1 um ---------------------------------------
* lo_buf: 3.5 CTAT units (gate pc) + 0.5 PTAT unit (gate pg), ~96 uA at tt. The PTAT
* share (13%) is set by the LO swing at the quad bases over corners (lo_buf bench): I x R_load must
* fall slightly with temperature, as the pair's switching and the peaking load's response at 24 GHz
* improve (CTAT alone: +4.7% / -9.3% at slow_cold / fast_hot; 28% PTAT, a flat I x R_load: -7.4% /
* +8.6%). Fingers of 12.5 um as the diodes (the kit's PMOS threshold depends on finger width);
* the half units are single 6.25 um fingers.
* Vsd 0.6..1.4 V (npn diode at ~1 V, NMOS diode at 0.5 V): saturated, and <= 1.5 V at fast_hot.
xmo1c ib_loi  pc vcc vcc sg13_lv_pmos w=37.5u l=1u ng=3 as=8.5p  ad=8.5p  ps=44.4u pd=44.4u  ; lo_buf I: 3 CTAT units
xmo1h ib_loi  pc vcc vcc sg13_lv_pmos w=6.25u l=1u ng=1 as=2.13p ad=2.13p ps=13.2u pd=13.2u  ; half CTAT unit
xmo1p ib_loi  pg vcc vcc sg13_lv_pmos w=6.25u l=1u ng=1 as=2.13p ad=2.13p ps=13.2u pd=13.2u  ; half PTAT unit
xmo2c ib_loq  pc vcc vcc sg13_lv_pmos w=37.5u l=1u ng=3 as=8.5p  ad=8.5p  ps=44.4u pd=44.4u  ; lo_buf Q: 3 CTAT units
xmo2h ib_loq  pc vcc vcc sg13_lv_pmos w=6.25u l=1u ng=1 as=2.13p ad=2.13p ps=13.2u pd=13.2u  ; half CTAT unit
xmo2p ib_loq  pg vcc vcc sg13_lv_pmos w=6.25u l=1u ng=1 as=2.13p ad=2.13p ps=13.2u pd=13.2u  ; half PTAT unit
* lo_rep, detector and comparators: PTAT units, 4 x the unit. lo_rep: its swing at the detector's
* gates then grows with T as the switches' subthreshold slope n kT/q does, so the detector's
* conversion holds when hot, and its tap copy's gm follows the detector tap's. Detector and
* comparators: gain follows gm.
xmo3 ib_repi pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; lo_rep I
xmo4 ib_repq pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; lo_rep Q
xmo5 ib_det  pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; detector
xmo6 ib_cmpi pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; comparator I
xmo7 ib_cmpq pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; comparator Q

* ---- PTAT NMOS diode (for bias_ok) ----------------------------------------------------------
xmpn nbn pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u  ; 25 uA into the NMOS diode
* NMOS unit: L = 1 um, gm/ID ~ 10 at 25 uA -> W 5 um; Vgs ~ 0.45 V
xmnd nbn nbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; NMOS diode, 25 uA

* ---- DAC unit reference: replica transconductor on a bandgap-derived step (vcc) -------------
* Gate bias: a copy of if_net's NMOS replica (rppd from vcc into one 2 um / 0.13 um finger), so
* the replica runs at the core transconductors' current density at every corner.
xrbn vcc vg0 vss rppd w=1u l=41u                                                         ; 10.7k, as if_net's rbn
xmrn vg0 vg0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as if_net's xmrn
xcg0 vg0 vss cap_cmim w=20u l=20u                                                        ; 0.6 pF
* Step: I_s (2 CTAT units, ~48 uA tt) sourced into vgp, down Rs/2 + Rs/2 through vg0, sunk from
* vgm: vgp - vgm = Vs = I_s x Rs ~ 177 mV (tt) = Vbe x Rs/R1, a resistor ratio of a junction voltage,
* symmetric about vg0 (no net current into the diode). The sink is the same units mirrored by NMOS.
* Vs is CTAT on purpose: with a flat Vs (1 PTAT + 3 CTAT units, I_s x Rs within +-1.2%) the LSB
* still ran -8.8% / +5.3% at slow_cold / fast_hot (the replica's gm x Vs against the core's
* transconductance from the IF pads, with its aux devices and the quads, in the dac bench); the
* CTAT Vs takes that out (now 0.276 / 0.276 / 0.265 mV at slow_cold / tt / fast_hot).
xmsc1 vgp pc vcc vcc sg13_lv_pmos w=25u l=1u ng=2 as=6.4p ad=4.25p ps=32u pd=29u       ; 2 CTAT units
* Rs sets the LSB's level: at 6.8 um (Rs/2 1.77k) with the DAC's reference mirror cascoded the LSB
* read 0.293 mV at tt and 0.318 at ff MOS with wcs passives; 6.3 um centres the corners and the
* crossings between 0.255 mV (ss, 105 C, low supplies: range 16.09 mV) and 0.299 mV (ff MOS, wcs)
xrsa  vgp vg0 vss rppd w=1u l=6.3u                                                     ; Rs/2 ~ 1.64k
xrsb  vg0 vgm vss rppd w=1u l=6.3u                                                     ; Rs/2 ~ 1.64k
xmsc2 nsd pc vcc vcc sg13_lv_pmos w=25u l=1u ng=2 as=6.4p ad=4.25p ps=32u pd=29u       ; 2 CTAT units into the sink's diode
xmsd  nsd nsd vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.04p ad=1.7p ps=13.4u pd=11.4u  ; I_s diode (2 um fingers)
xmss  vgm nsd vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.04p ad=1.7p ps=13.4u pd=11.4u  ; sinks I_s from vgm
xcgp  vgp vss cap_cmim w=10u l=10u                                                     ; 150 fF each: keep the gates quiet
xcgm  vgm vss cap_cmim w=10u l=10u
* Replica pair: 2 fingers each (the core's finger), at vg0 +- Vs/2: I_a - I_b = gm_rep x Vs
* (the transconductor sits near its gm3 zero, so the odd error is small; the even one cancels).
* Matching: the pair's threshold mismatch enters as dVt/Vs; 2 fingers of 0.26 um^2 each side keep
* the current at 4 x 0.1 mA (not simulated with mismatch yet).
xmra ra vgp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=6.04u pd=4.68u
xmrb rb vgm vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=6.04u pd=4.68u
* npn cascodes hold both drains near the core's e* (0.45-0.5 V), as the quads hold the core's; the
* quads' Vbe at 2.6 mA leaves e* 17 mV under ra at wcs HBT and 31 mV over at bcs (dac bench's
* operating points), which moves the replica's gm x Vs against the core's gm by about +-1%
xqca y  vcas ra vss npn13G2 Nx=1
xqcb pb vcas rb vss npn13G2 Nx=1
* cascode base: the core's Vbe-replica base bias at a tenth of its current
xrr   vcc vcas vss rppd w=0.5u l=57.7u  ; 30k
xqr   vcas vcas nxr vss npn13G2 Nx=1
xrda2 vcc nxr vss rppd w=0.5u l=84.5u   ; 44k
xrdb2 nxr vss vss rppd w=0.5u l=21.7u   ; 11.3k
xcvc  vcas vss cap_cmim w=20u l=20u
* Difference: I_b mirrored 1:1 (L = 2 um for matching) into y against I_a; the rest, I_a - I_b
* (~0.24 mA tt), comes from the diode xmp5, mirrored 1:4 into the NMOS diode (2 fingers) and
* 3/2 of that sunk from each DAC's ib: ~91 uA, a DAC LSB of 0.276 mV IF-referred at tt (dac bench).
* LSB x 63 >= 16 mV is the range; the design LSB of 0.25 mV gave 15.75 mV. The sink xmk1/2 sits at
* the DAC's ib pin (0.37-0.64 V) against xmnd2's 0.37-0.48 V: its ratio runs 4% under / 9% over
* 3/8 at slow_cold / fast_hot (2% over at tt; vdd and the DAC's Vsg), which the CTAT Vs above was
* tuned against.
xmp3  pb pb vcc vcc sg13_lv_pmos w=40u l=2u ng=4 as=8.5p ad=6.8p ps=48u   pd=44u
xmp4  y  pb vcc vcc sg13_lv_pmos w=40u l=2u ng=4 as=8.5p ad=6.8p ps=48u   pd=44u
xmp5  y  y  vcc vcc sg13_lv_pmos w=40u l=2u ng=4 as=8.5p ad=6.8p ps=48u   pd=44u
xmp6  nd y  vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmnd2 nd      nd vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.55p ad=1.7p  ps=15.1u pd=10.7u
xmk1  ib_daci nd vss vss sg13_lv_nmos w=15u l=1u ng=3 as=3.4p  ad=2.55p ps=21.8u pd=16.8u  ; DAC I sink
xmk2  ib_dacq nd vss vss sg13_lv_nmos w=15u l=1u ng=3 as=3.4p  ad=2.55p ps=21.8u pd=16.8u  ; DAC Q sink

* ---- vcc level sense (vcc) ------------------------------------------------------------------
* I_v = (vcc - Vbe)/Rv - Vbe/Rb, mirrored by npn against 0.4*I0 (PTAT) from the core. They cross
* at vcc = (1 + Rv/Rb)*Vbe + 0.4*I0*Rv: Rv/Rb = 0.45 and 0.4*I0*Rv = 0.5 V cancel the Vbe's
* -1.2 mV/K, so the threshold sits near 1.6 V (1.58-1.62) at every corner (all rppd: ratios only).
* Below it the surplus 0.4*I0 - I_v flows into the NMOS diode xmnc ("vcc low" current).
xrv  vcc nv  vss rppd w=0.5u l=95u                                                  ; Rv ~ 50k
xrvb nv  vss vss rppd w=0.5u l=209u                                                 ; Rb ~ 109k: CTAT share of the threshold
xqv  nv nv vss vss npn13G2 Nx=1                                                     ; Vbe at ~10 uA
xqv2 vd nv vss vss npn13G2 Nx=1                                                     ; sinks I_v from vd
xmpd vd pg vcc vcc sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; sources 0.4*I0 = 10 uA
xmnc vd vd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the surplus; vd <= ~0.6 V

* ---- bias_ok (vdd) -------------------------------------------------------------------------
* (a) reference: xmok sinks I0/5 = 5 uA from x against Rpu = 210k (rhigh). x falls below the
* inverter's threshold (~0.6 V) once I0 > ~0.7 I0,nom (I0/5 x Rpu = 1.05 V nominal); rhigh's negative TC offsets the PTAT I0.
xrpu vdd x vss rhigh w=0.5u l=64u                                                   ; ~210k pull-up
xmok x nbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; I0/5 from the NMOS diode
* (b) vcc: xmlow mirrors 8 x the "vcc low" current against Rpu2; z high = vcc above threshold.
xrpu2 vdd z vss rhigh w=0.5u l=60u                                                  ; ~200k pull-up: z trips at 3 uA, 0.4 uA of surplus
xmlow z vd vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 8 x xmnc
xiref xr x vdd vss sg13g2_inv_1                                                     ; xr high: reference up
xiand okn xr z vdd vss sg13g2_nand2_1                                               ; okn low: both conditions hold
* (c) delay: okn high holds the cap at 0; once low, Rd charges Cd (tau ~ 720 ns) to the trigger.
* It also waits for the core's bias: if_net's gate branches (rhigh into MIM, 89 ns at tt, tracking
* Rd Cd over corners) start from 0 V at a power-up and must stand within 0.8 mV (gm gates) and
* 11 mV (aux gates) of their operating point when the search starts, 31 clock periods after
* bias_ok (startup_core bench). With Cd 2 pF the search starts 8 of their time constants after a
* 100 ns ramp (gm gates 0.25 mV off at tt); 1 pF left 4.9 (5.7 mV).
xrd   vdd c vss rhigh w=0.5u l=110u                                                     ; ~360k (tt); rhigh: x0.63 fast_hot, x1.45 slow_cold
xcd   c vss cap_cmim w=36.8u l=36.8u                                                    ; ~2 pF: tau 720 ns (tt)
xmdis c okn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; resets the delay at once
* Schmitt trigger on the slow RC (ripple on vdd would otherwise chatter through the threshold)
xsp1  sp  c   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2  okb c   sp  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp3  sp  okb vss vdd sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u  ; weak feedback: falling threshold ~0.35 vdd
xsn1  sn  c   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2  okb c   sn  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn3  sn  okb vdd vss sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u  ; weak feedback: rising threshold ~0.65 vdd
xiout bias_ok okb vdd vss sg13g2_inv_1                                                      ; kit cell drives bias_ok
.ends bias
