* if_net -- IF input network of one channel of the iris_upmix core (IHP SG13G2), vcc rail.
*
* inp/inn: the IF pads' side (AC-coupled, high impedance). gp/gn: gates of the core's NMOS
* transconductors. ap/an: gates of the core's PMOS auxiliary devices. Both pairs get the IF in
* phase through their own MIM coupling capacitors, and their DC from a gate-bias replica:
*   NMOS: diode-connected sg13_lv_nmos, 1/28 of a transconductor, fed from vcc by an rppd resistor
*         (TC1 +170 ppm/K), so the transconductor runs at a fixed 28 x the replica's current.
*   PMOS: diode-connected sg13_lv_pmos, 8/7 of an aux device, drawing its current to vss through an
*         rhigh resistor; the aux devices run at the replica's current density in weak inversion.
*         rhigh's TC1 of -2300 ppm/K raises that current when hot, where the aux's gm3 per uA falls.
* Gate networks (AC run of if_net with the core's gates as load, tt / slow_cold / fast_hot):
*   gm gates:  2.5 pF against the NMOS gate's 0.09 pF: 96.4 / 96.7 / 96.0% of the IF at 100 MHz;
*              tau = 92 / 146 / 53 ns, high-pass corner 1.7 / 1.1 / 3.0 MHz.
*   aux gates: 5 pF against the PMOS gate's 0.13 pF: 97.5 / 97.7 / 97.2%;
*              tau = 360 / 570 / 206 ns, corner 0.44 / 0.27 / 0.78 MHz.
* (2 pF on the gm gates gave 95.5 / 95.9 / 95.1%, too close to the plan's 95% floor for
* if_net.) The two branches' time constants differ; the benches start both at their steady state
* (benches/lib/sources.sp, gen_if: each tone switches on at a peak, design review R7).
* Input at 100 MHz: 40 kOhm per side to vss in parallel with the two coupling branches: 6.7 / 6.9 /
* 6.0 kOhm differential.
* Supply: 0.10 mA (NMOS replica) + 0.01 mA (PMOS replica) from vcc.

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
* kit's model of a 0.5 um wide rhigh; the aux's 60 kOhm: 70.6 kOhm)
xccgp inp gp cap_cmim w=40.8u l=40.8u
xccgn inn gn cap_cmim w=40.8u l=40.8u
xrgp gp vbn vss rhigh w=0.5u l=11u
xrgn gn vbn vss rhigh w=0.5u l=11u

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
* coupling 5 pF (57.7 um square) against the aux gate's 0.12 pF, and 60 kOhm rhigh bias resistors
xccap inp ap cap_cmim w=57.7u l=57.7u
xccan inn an cap_cmim w=57.7u l=57.7u
xrap ap vbp vss rhigh w=0.5u l=22u
xran an vbp vss rhigh w=0.5u l=22u

* wire loads (estimates): gate routes to the core
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwap ap vss cparasitic c=5f
xwan an vss cparasitic c=5f
.ends if_net
