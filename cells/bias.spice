* bias -- reference currents and bias_ok for iris_upmix, IHP SG13G2.
*
* Core (vcc): self-biased bipolar constant-gm reference, no amplifier: a PMOS 1:1 mirror forces
* equal currents into npn13G2 Nx=1 (diode) and Nx=8 with R0 in its emitter, so
* I0 = Vt*ln(8)/R0 = 25 uA (tt): an npn's gm at a fixed multiple of I0 is 1/R0-referred.
* Start-up: a divider holds an NMOS on that pulls the mirror gate down while the core is off;
* once the core's Vbe is up, a second NMOS shorts the divider and the first is off.
* Outputs: PMOS mirrors from vcc source 100 uA into ib_lo*, ib_rep*, ib_det (consumer npn diode,
* ~0.95-1.1 V) and ib_cmp* (consumer NMOS diode, ~0.5 V); NMOS mirrors sink 100 uA from ib_dac*
* (consumer PMOS diode to vdd).
* bias_ok (vdd logic): high once (a) the reference is >= ~70% of nominal, (b) vcc is above
* ~1.58-1.60 V, and (c) an RC delay of ~150-550 ns (corners) has run since both held. (a) and (b) reach the vdd domain
* only as NMOS gate voltages below 0.7 V, so neither rail at 0 V forward-biases a junction to the
* other. Loss of either condition discharges the RC at once.
*
* Ports: vcc vdd vss, ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq, bias_ok
* Supply (tt): vcc 0.86 mA (0.73 mA of it sourced into the consumers), vdd ~3 uA (bias_ok high).
* The reference is PTAT/rppd: every output is ~0.70x at slow_cold and ~1.41x at fast_hot.
.subckt bias vcc vdd vss ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok

* ---- constant-gm core (vcc) ---------------------------------------------------------------
* PMOS unit: L = 1 um (CLM: the two sides sit at Vsd 0.6 and 0.9 V), gm/ID ~ 8 at 25 uA -> W 12.5 um
xmp1 pg pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u   ; mirror diode, 25 uA into xq8
xmp2 vb pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u   ; mirror output, 25 uA into xq1
xq1 vb vb vss vss npn13G2 Nx=1            ; reference diode at 25 uA/emitter
xq8 pg vb e8 vss npn13G2 Nx=8             ; 8 emitters: dVbe = Vt*ln(8) = 54 mV at 27 C
xr0 e8 vss vss rppd w=1u l=8.3u           ; R0 ~ 2.2k: I0 = 54 mV/R0 ~ 25 uA (rppd: TC +170 ppm/K)
xcpg pg vcc cap_cmim w=10u l=10u          ; 150 fF: mirror gate filter (pole << loop, decouples outputs)

* ---- start-up (vcc) ------------------------------------------------------------------------
xrs1 vcc st vss rhigh w=0.5u l=30u        ; ~90k: divider top, st = 0.75 vcc while the core is off
xrs2 st vss vss rhigh w=0.5u l=90u        ; ~270k: divider bottom (5 uA static); st <= 1.42 V at 1.89 V
xms1 pg st vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; injects ~100 uA: charges the ~3 pF of mirror gates in < 100 ns
xms2 st vb vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; core up (vb ~ 0.8 V): st -> 0, xms1 off

* ---- sourced outputs (vcc), 100 uA each: 4 x the unit, L = 1 um ----------------------------
* Vsd 0.6..1.4 V (npn diode at ~1 V, NMOS diode at 0.5 V): saturated, and <= 1.5 V at fast_hot.
xmo1 ib_loi  pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; lo_buf I
xmo2 ib_loq  pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; lo_buf Q
xmo3 ib_repi pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; lo_rep I
xmo4 ib_repq pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; lo_rep Q
xmo5 ib_det  pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; detector
xmo6 ib_cmpi pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; comparator I
xmo7 ib_cmpq pg vcc vcc sg13_lv_pmos w=50u l=1u ng=4 as=10.6p ad=8.5p ps=57u pd=54u  ; comparator Q

* ---- sunk outputs (DAC), 100 uA each ---------------------------------------------------------
xmpn nbn pg vcc vcc sg13_lv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.7u pd=25.7u  ; 25 uA into the NMOS diode
* NMOS unit: L = 1 um, gm/ID ~ 10 at 25 uA -> W 5 um; Vgs ~ 0.45 V, sinks need Vds >= 0.15 V
xmnd nbn nbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u   ; NMOS diode, 25 uA
xmk1 ib_daci nbn vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.25p ad=3.4p ps=27u pd=24u  ; DAC I sink, 100 uA (pin ~0.6 V)
xmk2 ib_dacq nbn vss vss sg13_lv_nmos w=20u l=1u ng=4 as=4.25p ad=3.4p ps=27u pd=24u  ; DAC Q sink, 100 uA

* ---- vcc level sense (vcc) ------------------------------------------------------------------
* I_v = (vcc - Vbe)/Rv - Vbe/Rb, mirrored by npn against 0.4*I0 (PTAT) from the core. They cross
* at vcc = (1 + Rv/Rb)*Vbe + 0.4*I0*Rv: Rv/Rb = 0.45 and 0.4*I0*Rv = 0.5 V cancel the Vbe's
* -1.2 mV/K, so the threshold sits near 1.6 V (1.58-1.62) at every corner (all rppd: ratios only).
* Below it the surplus 0.4*I0 - I_v flows into the NMOS diode xmnc ("vcc low" current).
xrv vcc nv vss rppd w=0.5u l=95u          ; Rv ~ 50k
xrvb nv vss vss rppd w=0.5u l=209u        ; Rb ~ 109k: CTAT share of the threshold
xqv nv nv vss vss npn13G2 Nx=1            ; Vbe at ~10 uA
xqv2 vd nv vss vss npn13G2 Nx=1           ; sinks I_v from vd
xmpd vd pg vcc vcc sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u     ; sources 0.4*I0 = 10 uA
xmnc vd vd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; takes the surplus; vd <= ~0.6 V

* ---- bias_ok (vdd) -------------------------------------------------------------------------
* (a) reference: xmok sinks I0/5 = 5 uA from x against Rpu = 210k (rhigh). x falls below the
* inverter's threshold (~0.6 V) once I0 > ~0.7 I0,nom (I0/5 x Rpu = 1.05 V nominal); rhigh's negative TC offsets the PTAT I0.
xrpu vdd x vss rhigh w=0.5u l=64u         ; ~210k pull-up
xmok x nbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; I0/5 from the NMOS diode
* (b) vcc: xmlow mirrors 8 x the "vcc low" current against Rpu2; z high = vcc above threshold.
xrpu2 vdd z vss rhigh w=0.5u l=60u        ; ~200k pull-up: z trips at 3 uA, 0.4 uA of surplus
xmlow z vd vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; 8 x xmnc
xiref xr x vdd vss sg13g2_inv_1           ; xr high: reference up
xiand okn xr z vdd vss sg13g2_nand2_1     ; okn low: both conditions hold
* (c) delay: okn high holds the cap at 0; once low, Rd charges Cd (tau ~ 360 ns) to the trigger.
xrd vdd c vss rhigh w=0.5u l=110u         ; ~360k: tau 360 ns (tt); rhigh: x0.63 fast_hot, x1.45 slow_cold
xcd c vss cap_cmim w=26u l=26u            ; ~1 pF
xmdis c okn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; resets the delay at once
* Schmitt trigger on the slow RC (ripple on vdd would otherwise chatter through the threshold)
xsp1 sp c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 okb c sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp3 sp okb vss vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; weak feedback: falling threshold ~0.35 vdd
xsn1 sn c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 okb c sn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn3 sn okb vdd vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; weak feedback: rising threshold ~0.65 vdd
xiout bias_ok okb vdd vss sg13g2_inv_1    ; kit cell drives bias_ok
.ends bias
