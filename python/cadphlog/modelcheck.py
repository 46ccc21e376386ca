"""The model beside the transfer bench: model codes at the seven pH points against the transistor codes.

While the channel runs go, one thread runs (one ngspice at a time) the readout's operating point at
each pH with the corner's bias (cph_bias, cph_readout, the ISFET and REFET models, I_OUT into a
storage diode), the model's block runs at the same corner and bias (modelparams), and the model on
the seven I_OUT. Printed after the channel's figures: model_diff_lsb, the worst |model code -
transistor code|, and the model codes as comments. A failed block run or model prints no figure
(the row model_agreement then has none) and says why.
"""

import concurrent.futures
import sys

from . import model, modelparams


def _run(folder, header, netlist, vdd, phs):
    params, readout = modelparams.run(folder, header, netlist, vdd, jobs=1, phs=phs)
    codes = model.codes([readout[ph] for ph in phs], folder / "params.txt", folder)
    return dict(zip(phs, codes)), readout, params


def start(folder, header, netlist, vdd, phs):
    """Starts the model's runs in a thread of their own; returns the future."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    future = pool.submit(_run, folder, header, netlist, vdd, list(phs))
    pool.shutdown(wait=False)
    return future


def diff(model_codes, transistor_codes):
    """Worst |model - transistor| over the pH points both have; (value, pH)."""
    common = sorted(set(model_codes) & set(transistor_codes))
    if not common or len(common) != len(transistor_codes):
        raise ValueError("the model has no code for some pH point")
    ph = max(common, key=lambda p: abs(model_codes[p] - transistor_codes[p]))
    return abs(model_codes[ph] - transistor_codes[ph]), ph


def report(future, transistor_codes):
    """Prints model_diff_lsb and the model codes; returns False when the model gave nothing."""
    try:
        codes, readout, params = future.result()
        worst, ph = diff(codes, transistor_codes)
    except (modelparams.ParamError, model.ModelError, ValueError) as error:
        print(f"# model: {error}", file=sys.stderr, flush=True)
        return False
    print(f"model_diff_lsb = {worst}")
    print(f"# model against transistors: worst at pH {ph}; I_B {params['ib'] * 1e9:.1f} nA")
    for p in sorted(codes):
        print(f"# pH {p}: I_OUT {readout[p] * 1e9:.2f} nA, model code {codes[p]}, transistor code {transistor_codes[p]}")
    for line in modelparams.comments(params):
        print(line)
    return True
