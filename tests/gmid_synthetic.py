# ----------------------------------------------------------------------------
# gmid_synthetic.py : small gm/ID tables from a closed-form model
# ----------------------------------------------------------------------------

import math

import numpy as np

from gribo.gmid import VGS, Table

BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19

LENGTHS = np.array([0.5, 1.0, 2.0])
BODY    = np.array([-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.3])
VDS     = np.array([0.1, 0.5, 0.85, 0.9, 0.95, 1.8])


def threshold(forward, vt0=0.5, gamma=0.4, phi_f=0.35):
    return vt0 + gamma * (np.sqrt(2 * phi_f - forward) - math.sqrt(2 * phi_f))


def current(vgs, vds, forward, length, temperature=27.0, factor=1.4):
    """EKV-like drain current of a 2 um wide device, smooth in every terminal."""
    thermal = BOLTZMANN_Q * (temperature + 273.15)
    pinch = (vgs - threshold(forward)) / factor
    forward_part = np.log1p(np.exp(pinch / (2 * thermal))) ** 2
    reverse_part = np.log1p(np.exp((pinch - vds) / (2 * thermal))) ** 2
    specific = 2 * factor * 2e-4 * thermal ** 2 * (2.0 / length)
    return specific * (forward_part - reverse_part) * (1 + 0.05 * vds / length)


def table(device="nfet_01v8", corner="tt", temperature=27, gmbs_sign=1.0, gm_scale=1.0,
          simulated_at=None):
    """A table whose conductances are the model's own derivatives, or planted off them.

    simulated_at plants a sweep whose temperature never reached the model.
    """
    model_temperature = temperature if simulated_at is None else simulated_at
    shape = (len(LENGTHS), len(BODY), len(VDS), len(VGS))
    data = {name: np.empty(shape) for name in ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")}
    vgs = np.array(VGS)
    step = 1e-6
    for i, length in enumerate(LENGTHS):
        for b, body in enumerate(BODY):
            for d, vds in enumerate(VDS):
                def at(g=vgs, v=vds, f=body):
                    return current(g, v, f, length, model_temperature)
                data["id"][i, b, d] = at()
                data["gm"][i, b, d] = gm_scale * (at(g=vgs + step) - at(g=vgs - step)) / (2 * step)
                data["gds"][i, b, d] = (at(v=vds + step) - at(v=vds - step)) / (2 * step)
                data["gmbs"][i, b, d] = gmbs_sign * (at(f=body + step) - at(f=body - step)) / (2 * step)
                data["cgg"][i, b, d] = 8e-3 * 2e-6 * length * 1e-6 * 0.7
                data["vth"][i, b, d] = threshold(body)
                data["vdsat"][i, b, d] = 0.1
    meta = {"generator": "tests/gmid_synthetic.py", "device": device, "corner": corner,
            "temperature": temperature}
    return Table(device, corner, temperature, LENGTHS.copy(), BODY.copy(), VDS.copy(),
                 vgs, data, meta)
