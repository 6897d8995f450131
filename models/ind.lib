* Inductor model for iris_upmix -- an ESTIMATE, not a kit model.
* The kit (IHP SG13G2) ships no simulation model for its inductors, so the project gives this one.
* Lumped: series L with the series R that sets Q = 10 at 24.125 GHz, and a substrate
* capacitance split between the two ends (estimate: 25 fF per nH, at least 3 fF per end,
* for a top-metal spiral of a few hundred pH over a ground shield).
*   r = 2*pi*24.125e9*l/10
* Ports: a b -- the two ends; sub -- the substrate/shield (tie to vss).
* Example: xl1 a b vss ind_q10 l=300p
.subckt ind_q10 a b sub l=300p q=10 f0=24.125e9 csub_per_h=25e-6
.param rser={2*3.14159265*f0*l/q}
.param cend={max(3e-15, 0.5*csub_per_h*l)}
L1 a m {l}
R1 m b {rser}
C1 a sub {cend}
C2 b sub {cend}
.ends ind_q10
