#------------------------------------------------------------------------------
# noise.py  output noise estimate from kT/C and OTA .noise
#------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import phalf_model as pm
from model.runner import (ROOT, SimulationError, corner_model, printed, read_columns, run_ngspice,
                          signoff_environment)


#------------------------------------------------------------------------------
# Noise spectrum and its folding
#------------------------------------------------------------------------------
NOISE_CONTROL = """
.control
noise v({output}) {source} dec 40 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}_spectrum.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
"""


def noise_spectrum(body, output, source, folder, name):
    """Output noise density (V/sqrt(Hz)) against frequency, and ngspice's own total (V rms)."""
    deck = body + NOISE_CONTROL.format(output=output, source=source, name=name)
    log = run_ngspice(deck, folder, name)
    frequency, density = read_columns(Path(folder) / f"{name}_spectrum.txt", 2)
    if np.any(density <= 0):
        raise SimulationError(f"{name}: zero or negative noise density")
    return frequency, density, printed(log, ["onoise_total"])["onoise_total"]


def folded_variance(frequency, density, reference):
    """Wideband density at REFERENCE times (pi/2) times the -3 dB frequency above it.

    Flicker noise is taken off first as K/f, with K the smallest S^2 f a decade
    and more below REFERENCE, so that its slope is not read as the roll-off.
    Returns the variance (V^2), the wideband density and the bandwidth.
    """
    if not frequency[0] * 10 <= reference < frequency[-1]:
        raise SimulationError(f"reference {reference:g} Hz outside the spectrum or without a decade below it")
    power = density ** 2
    flicker = np.min((power * frequency)[frequency <= reference / 10])
    wideband = power - flicker / frequency

    level = np.interp(math.log(reference), np.log(frequency), wideband)
    if not level > 0:
        raise SimulationError(f"no wideband noise at {reference:g} Hz")
    above = np.nonzero((frequency > reference) & (wideband < level / 2))[0]
    if len(above) == 0:
        raise SimulationError(f"the noise never falls 3 dB below its level at {reference:g} Hz")
    upper = above[0]
    lower = upper - 1
    fraction = (wideband[lower] - level / 2) / (wideband[lower] - wideband[upper])
    logf = np.log(frequency)
    bandwidth = math.exp(logf[lower] + fraction * (logf[upper] - logf[lower]))
    return level * math.pi / 2 * bandwidth, math.sqrt(level), bandwidth


#------------------------------------------------------------------------------
# Flicker noise in the band
#------------------------------------------------------------------------------
# The estimate covers 10 Hz to 4 MHz (fs/2). The kit's MOS flicker noise goes
# as exactly 1/f (efo = 1), so K is fitted where the loop is closed and carried
# down to 10 Hz as K/f.
BAND        = (10.0, 4e6)
FLICKER_FIT = (10e3, 500e3)


def flicker_coefficient(frequency, density, window=FLICKER_FIT):
    """K of a density S(f) = A/f^2 + K/f + W fitted over WINDOW (Hz), in V^2.

    The A/f^2 term is the input pair's gate current noise integrated on the
    feedback capacitor of the deck. It is fitted only to keep it out of K. In
    the filter it is charge noise of about 1 uV at the output, left out.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise SimulationError("the spectrum is not finite")
    inside = (frequency >= window[0]) & (frequency <= window[1])
    count = np.count_nonzero(inside)
    if count < 10 or frequency[0] > window[0] or frequency[-1] < window[1]:
        raise SimulationError(f"the spectrum does not cover the flicker fit from {window[0]:g} to {window[1]:g} Hz")

    # Each point is weighted by its own level, so the fit is relative.
    span = frequency[inside]
    basis = np.stack([span ** -2, 1 / span, np.ones(count)], axis=1) / power[inside, None]
    (integrated, coefficient, white), *_ = np.linalg.lstsq(basis, np.ones(count), rcond=None)
    low, high = np.interp(window, frequency, power)
    if not coefficient / window[0] > 0.05 * low:
        raise SimulationError("no 1/f noise found in the flicker fit window")
    if integrated / window[0] ** 2 < -0.01 * low or white < -0.01 * high:
        raise SimulationError("the flicker fit needs a negative term")
    fitted = integrated / span ** 2 + coefficient / span + white
    if np.max(np.abs(fitted / power[inside] - 1)) > 0.02:
        raise SimulationError("the spectrum is not A/f^2 + K/f + W in the flicker fit window")
    return float(coefficient)


def flicker_variance(coefficient, gain, band=BAND, points=2000):
    """Integral of K/f times GAIN(f) (the squared transfer) over BAND, in V^2."""
    if not (coefficient > 0 and math.isfinite(coefficient)):
        raise SimulationError(f"flicker coefficient {coefficient} is not a positive number")
    logf = np.linspace(math.log(band[0]), math.log(band[1]), points)
    weight = np.asarray(gain(np.exp(logf)), dtype=float)
    if weight.shape != logf.shape or not np.all(np.isfinite(weight)) or np.any(weight < 0):
        raise SimulationError("the transfer of a flicker source is not finite and positive")
    return float(coefficient * np.trapezoid(weight, logf))


#------------------------------------------------------------------------------
# OTA in each phase
#------------------------------------------------------------------------------
OTA_DECK = """PHALF noise, OTA{ota} in P{phase}
.include {header}
.include {netlist}
{bias_include}

VSUP  vdd   0     dc {{vdd}} ac 1
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
XBIAS vdd 0 ibias pb vcmo vcmi phalf_bias
XOTA  vdd 0 sn sp outp outn cmc pb phalf_ota

* feedback and summing-node capacitors of the phase, per side
CFP   sp    outp  {feedback}
CFN   sn    outn  {feedback}
CIP   sp    vcmo  {input}
CIN   sn    vcmo  {input}
* estimated wire loads of the summing node and the output
CWSP  sp    0     15f
CWSN  sn    0     15f
CLP   outp  0     {load}
CLN   outn  0     {load}

* Noiseless 100 MOhm DC paths: the summing nodes to VCMI, and the outputs to
* CMC, which stands in for the sampled CMFB at DC. They open the loop below
* about 1 kHz, far under the reference frequency of the estimate.
RDP   sp    vcmi  100meg noisy=0
RDN   sn    vcmi  100meg noisy=0
RCP   outp  cmc   100meg noisy=0
RCN   outn  cmc   100meg noisy=0
"""

CMFB_LOAD = 0.2e-12    # sensing and refresh capacitors and switch, per side


def configurations(capacitors):
    """Per-side feedback, input and load capacitance of each OTA in each phase."""
    c = {name: capacitors.mean(name) for name in ("ca", "k1", "k4", "cb", "k5", "k6", "k2")}
    return {
        ("1", "2"): dict(feedback=c["ca"], input=c["k1"] + c["k4"], load=CMFB_LOAD + 40e-15),
        ("1", "1"): dict(feedback=c["ca"], input=1e-18, load=c["k5"] + CMFB_LOAD + 40e-15),
        ("2", "1"): dict(feedback=c["cb"] + c["k6"], input=c["k5"] + c["k2"], load=1e-12 + CMFB_LOAD + 30e-15),
        ("2", "2"): dict(feedback=c["cb"], input=c["k2"], load=1e-12 + c["k4"] + CMFB_LOAD + 30e-15),
    }


def ota_noise(capacitors, header, netlist, folder, reference=2e6):
    """Sampled output variance of each OTA in each phase, with its density and bandwidth."""
    netlist_text = Path(netlist).read_text()
    bias = "" if re.search(r"^\s*\.subckt\s+phalf_bias\b", netlist_text, re.M | re.I) \
        else f".include {ROOT / 'spice' / 'phalf_bias.sp'}"
    results = {}
    for (ota, phase), values in configurations(capacitors).items():
        body = OTA_DECK.format(ota=ota, phase=phase, header=header, netlist=netlist, bias_include=bias,
                               **{key: f"{value:.6e}" for key, value in values.items()})
        frequency, density, total = noise_spectrum(body, "outp,outn", "vsup", folder, f"ota{ota}_p{phase}")
        variance, level, bandwidth = folded_variance(frequency, density, reference)
        results[(ota, phase)] = dict(variance=variance, density=level, bandwidth=bandwidth, total=total,
                                     flicker=flicker_coefficient(frequency, density))
    return results


SOURCES = {("1", "2"): "q1", ("1", "1"): "e1", ("2", "1"): "q2", ("2", "2"): "e2"}


def source_scale(model):
    """Factor from each OTA's output noise in each phase to its model source.

    In a hold phase the noise is an error on the voltage that the next branch
    samples. In a transfer phase only the residual that leaves with the switched
    plates stays, a fraction 1 - beta_transfer / beta_hold of the output noise,
    as charge on the integrating capacitor.
    """
    k = model.coefficients()
    c = model.capacitors
    kept1 = c.mean("ca") * (1 - k["beta_transfer1"] / k["beta_hold1"])
    kept2 = c.mean("cb") * (1 - k["beta_transfer2"] / k["beta_hold2"])
    return {("1", "2"): kept1 ** 2, ("1", "1"): 1.0, ("2", "1"): kept2 ** 2, ("2", "2"): 1.0}


def ota_output_variance(model, parts):
    """Each OTA's folded wideband noise weighted by its transfer to the filter output."""
    scale = source_scale(model)
    return {key: parts[key]["variance"] * scale[key] * model.noise_gain(source)
            for key, source in SOURCES.items()}


def ota_flicker_variance(model, parts, band=BAND):
    """Each OTA's flicker noise shaped by its transfer to the filter output, over BAND.

    The phases of one OTA are added as powers, although at low frequency they
    carry the same input-referred noise.
    """
    missing = [key for key in SOURCES if key not in parts or "flicker" not in parts[key]]
    if missing:
        raise SimulationError(f"no flicker noise of OTA{missing[0][0]} in P{missing[0][1]}")
    scale = source_scale(model)
    result = {}
    for key, source in SOURCES.items():
        def gain(frequency, source=source, factor=scale[key]):
            return factor * np.abs(model.transfer(frequency, **{source: 1.0})) ** 2
        result[key] = flicker_variance(parts[key]["flicker"], gain, band)
    return result


#------------------------------------------------------------------------------
# Noise bench
#------------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder = signoff_environment()
    except SimulationError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    try:
        capacitors, temp = corner_model(header, netlist)
        parts = ota_noise(capacitors, header, netlist, Path(folder) / "noise")
        model = pm.Model(capacitors=capacitors)
        ktc = model.ktc_variance(temp)
        weighted = ota_output_variance(model, parts)
        flicker = ota_flicker_variance(model, parts)
    except (pm.ModelError, SimulationError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    # Every figure is integrated from 10 Hz to 4 MHz.
    wideband = sum(weighted.values())
    low = sum(flicker.values())
    ota = wideband + low
    lines = [("noise_uvrms", math.sqrt(ktc + ota) * 1e6), ("ktc_uvrms", math.sqrt(ktc) * 1e6),
             ("ota_uvrms", math.sqrt(ota) * 1e6), ("ota_wideband_uvrms", math.sqrt(wideband) * 1e6),
             ("ota_flicker_10hz_4mhz_uvrms", math.sqrt(low) * 1e6)]
    for (number, phase), part in parts.items():
        name = f"ota{number}_p{phase}"
        lines += [(f"{name}_density_nv", part["density"] * 1e9),
                  (f"{name}_bandwidth_mhz", part["bandwidth"] * 1e-6),
                  (f"{name}_weighted_uvrms", math.sqrt(weighted[(number, phase)]) * 1e6),
                  (f"{name}_flicker_1khz_nv", math.sqrt(part["flicker"] / 1e3) * 1e9),
                  (f"{name}_flicker_uvrms", math.sqrt(flicker[(number, phase)]) * 1e6)]
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
