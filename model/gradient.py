#------------------------------------------------------------------------------
# gradient.py  model supply rejection under a linear capacitor gradient
#------------------------------------------------------------------------------
import argparse
import dataclasses
import functools
import math
import sys
from pathlib import Path

from layout import capacitor_array
from model import model_bench
from model import parameters
from model import phalf_model as pm
from model.runner import SimulationError, corner_units

GRADIENT = 0.001 / 100.0    # relative capacitance change per um, 0.1 % per 100 um
ARRAYS   = {"phalf_integrator1": ("ca", "k1", "k4"), "phalf_integrator2": ("cb", "k5", "k6", "k2")}
GROUPS   = ARRAYS["phalf_integrator1"] + ARRAYS["phalf_integrator2"]


def graded(capacitors, direction, gradient=GRADIENT):
    """CAPACITORS with every piece scaled by 1 + GRADIENT times its distance from its array's centre.

    Pieces of one coefficient are equal, so each side scales with its centroid.
    """
    axis = {"x": 0, "y": 1}[direction]
    values = {}
    for cell, groups in ARRAYS.items():
        centre = capacitor_array.centre(cell)[axis]
        centroids = capacitor_array.centroids(cell)
        for group in groups:
            if (group, "P") not in centroids or (group, "N") not in centroids:
                raise pm.ModelError(f"{cell}: no {group} pieces on both sides of the array")
            values[group] = tuple(value * (1 + gradient * (centroids[(group, side)][axis] - centre))
                                  for value, side in zip(getattr(capacitors, group), "PN"))
    return dataclasses.replace(capacitors, **values)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.gradient",
                                     description="Model supply rejection with a linear gradient across each array.")
    parser.add_argument("run", help="a model bench run folder at tt, holding header.spice and cells.spice")
    parser.add_argument("--out", default="build/gradient", help="work folder")
    options = parser.parse_args(arguments)

    run = Path(options.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    try:
        units, _ = corner_units(header, netlist)
        capacitors = pm.summed(units)
        model, _, coupling = model_bench.block_model(header, netlist, capacitors,
                                                     Path(options.out).resolve() / "model")
        sigma = pm.mismatch_sigma()
        lines = [(f"none_{name}", value)
                 for name, value in model_bench.mismatch_figures(model, units, sigma, coupling).items()
                 if name.startswith("psrr")]
        for direction in ("x", "y"):
            nominal = model_bench.drawn(model, graded(capacitors, direction), coupling)
            imbalances = [nominal.capacitors.imbalance(group) for group in GROUPS]
            lines += [(f"{direction}_{group}_imbalance_af", value * 1e18) for group, value in zip(GROUPS, imbalances)]
            lines.append((f"{direction}_gain_200k_db", nominal.gain_db(200e3)))

            # A gradient that leaves no imbalance opens no supply path of its own
            if any(imbalances):
                lines.append((f"{direction}_alone_psrr_db", nominal.supply_rejection_db(parameters.SUPPLY_TONE)))
            spread = model_bench.mismatch_figures(model, units, sigma, coupling,
                                                  shaped=functools.partial(graded, direction=direction))
            lines += [(f"{direction}_{name}", value) for name, value in spread.items() if name.startswith("psrr")]
    except (pm.ModelError, SimulationError, ValueError, OSError) as error:
        print(f"gradient: error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        if not math.isfinite(value):
            print(f"gradient: error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
