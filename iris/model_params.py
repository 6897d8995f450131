# ==================================================================================================
# iris/model_params.py -- the complex-envelope model's parameters, one set each run
# ==================================================================================================
"""The parameters of models/iris_upmix.va, as the block runs give them.

Envelope convention: the voltage across the 100 ohm load, v(outp) - v(outn) = Re{A(t) exp(j w_LO t)},
A in volts (peak). IF inputs x_i, x_q are differential volts (peak) at the IF pads. Complex numbers are
Python complex; the deck receives their real and imaginary parts as separate parameters.
"""
from dataclasses import dataclass, field, fields

F_LO = 24.125e9          # LO frequency, Hz
F_CLK = 250e6            # logic clock, Hz
IF_REF_V = 0.0894        # -20 dBm per channel: peak differential IF at the pads (leakage in dBc of it)
LOAD_OHMS = 100.0        # differential load


def _weights():
    return [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, -64.0]


@dataclass
class ModelParams:
    # signal path (small signal, IF 100 MHz): envelope volts per IF volt, each channel alone
    g_i: complex = 0j                 # I channel's complex gain
    g_q: complex = 0j                 # Q channel's complex gain
    k3: float = 0.0                   # odd nonlinearity of IF -> current: f(x) = x + k3 x^3 + k5 x^5, 1/V^2
    k5: float = 0.0                   # 1/V^4
    # leakage at the load (envelope volts)
    l0: complex = 0j                  # code (0, 0), unmuted
    d_i: complex = 0j                 # I DAC, per LSB
    d_q: complex = 0j                 # Q DAC, per LSB
    w_i: list = field(default_factory=_weights)   # I DAC bit weights in LSB, b0..b6 (b6 the sign)
    w_q: list = field(default_factory=_weights)   # Q DAC bit weights in LSB
    mute: complex = 0j                # muted over unmuted envelope for the same offset (second review S1)
    # detector: v_det_x = Re{conj(h_x) A} + o_x, first order with tau_det
    h_i: complex = 0j                 # V at the I detector output per envelope volt
    h_q: complex = 0j
    o_i: float = 0.0                  # detector output offsets, V
    o_q: float = 0.0
    tau_det: float = 4e-9             # s
    # comparators, referred to their inputs (the detector outputs)
    c_i: float = 0.0                  # trip point after auto-zero, V (second review S2)
    c_q: float = 0.0
    vn_rf: float = 0.0                # detector and comparator noise, rms V referred to rf+- (noise bench)
    seed: int = 1                     # the injected noise's seed

    def as_spice(self):
        """Flat {name: float} for the model deck's .param lines (complex -> name_re, name_im;
        lists -> name0..name6)."""
        out = {}
        for f in fields(self):
            v = getattr(self, f.name)
            if f.type in (complex, "complex"):
                v = complex(v)
            if isinstance(v, complex):
                out[f"{f.name}_re"], out[f"{f.name}_im"] = v.real, v.imag
            elif isinstance(v, list):
                for k, x in enumerate(v):
                    out[f"{f.name}{k}"] = float(x)
            else:
                out[f.name] = float(v)
        return out
