* ==================================================================================================
* cells/if_net.spice -- IF coupling and gate-bias network of one channel
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 4.

.subckt if_net vcc vss inp inn gp gn ap an
* input DC reference for the pads (a real pad must not float): rhigh 40 kOhm per side
xrip inp vss vss rhigh w=0.5u l=14.7u
xrin inn vss vss rhigh w=0.5u l=14.7u

* ---- NMOS gate bias ---------------------------------------------------------------------------
* Replica: one 2 um finger against the transconductor's 28 at L = 0.13 um: 2.9 mA / 28 = 104 uA.
* rbn: (1.8 V - 0.69 V) / 104 uA = 10.7 kOhm rppd.
xrbn vcc vbn vss rppd w=1u l=41u
xmrn vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
xcbn vbn vss cap_cmim w=20u l=20u
* coupling 2.5 pF (40.8 um square) and 30 kOhm rhigh bias resistors (35.6 kOhm in the
* kit's model of a 0.5 um wide rhigh): 89 ns with the gate at tt
xccgp inp gp cap_cmim w=40.8u l=40.8u
xccgn inn gn cap_cmim w=40.8u l=40.8u
xrgp  gp vbn vss rhigh w=0.5u l=11u
xrgn  gn vbn vss rhigh w=0.5u l=11u

* ---- PMOS gate bias ---------------------------------------------------------------------------
* Replica: 64 fingers of 2 um. rbp (154 kOhm rhigh) draws (vcc - Vsg) / rbp = 9 uA; the aux
* devices (56 fingers, Vsd 1.3 V against the replica's 0.4 V) run at 2.3x its current density
* (drain-induced barrier lowering): about 20 uA each at tt, deep in weak inversion.
* Density from a two-tone sweep of the aux bench (-30 dBm per tone, tt, aux at 112 um; OIP3 with
* aux, no-aux core 12.4 dBm): aux current 8x 19.8 dBm (and +2 dB of gain: the aux's gm then rivals
* the NMOS's), 4x 18.2, 2x 16.6, 1x (16 fingers, the first cut) 15.9, 0.5x 17.0, 0.35x 18.4,
* 0.25x 18.9, 0.17x 17.5. Near 0.25x the aux's gm3 cancels the transconductor's (its gm is then
* 0.5 mS); at 1x it over-cancels.
xmrp vbp vbp vcc vcc sg13_lv_pmos w=128u l=0.13u ng=64 as={128u*0.34u} ad={128u*0.34u} ps={2*(128u+64*0.34u)} pd={2*(128u+64*0.34u)}
xrbp vbp vss vss rhigh w=0.5u l=52u
xcbp vbp vcc cap_cmim w=20u l=20u
* coupling 5 pF (57.7 um square) against the aux gate's 0.12 pF. Bias resistors 17.7 kOhm (rhigh,
* half the gm branch's for twice its capacitance): both branches have one time constant, 89 ns at
* tt (high-pass 1.8 MHz), so the IF reaches both gates of a side with one phase, and at a power-up
* (the coupling caps start empty, the pads held at 0 V) the aux gates settle as fast as the gm
* gates, within bias_ok's delay (startup_core bench).
xccap inp ap cap_cmim w=57.7u l=57.7u
xccan inn an cap_cmim w=57.7u l=57.7u
xrap  ap vbp vss rhigh w=0.5u l=5.5u
xran  an vbp vss rhigh w=0.5u l=5.5u

* wire loads (estimates): gate routes to the core
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwap ap vss cparasitic c=5f
xwan an vss cparasitic c=5f
.ends if_net
