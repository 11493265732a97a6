#------------------------------------------------------------------------------
# noise.py  output noise estimate from kT/C and OTA .noise
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

from model import parameters
from model import phalf_model as pm
from model.runner import SimulationError, corner_model, printed, read_columns, run_ngspice, signoff_environment


#------------------------------------------------------------------------------
# Noise spectrum and its integral
#------------------------------------------------------------------------------
# The estimate covers 10 Hz to 4 MHz (fs/2). The kit's MOS flicker noise goes
# as exactly 1/f (efo = 1), so K is fitted where the loop is closed and carried
# down to 10 Hz as K/f.
BAND        = (10.0, 4e6)
FLICKER_FIT = (10e3, 500e3)
REFERENCE   = 2e6          # Hz, where each part's wideband density is quoted
TAIL        = 0.02         # largest S^2 f at the end of the sweep, against the variance
AGREEMENT   = 0.02         # largest relative gap to ngspice's own total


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


def wideband_power(frequency, density, window=FLICKER_FIT):
    """The density's wideband part and the part taken off, both in V^2/Hz.

    The fitted A/f^2 + K/f + W sets the low-frequency share at each frequency.
    The loop shapes the pair's flicker and white noise alike, so that share is
    taken off the whole spectrum, not the fitted terms themselves, which would
    exceed the spectrum far above the loop's crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    integrated, coefficient, white = low_frequency_fit(frequency, density, window)
    low = integrated / frequency ** 2 + coefficient / frequency
    share = low / (low + white)
    return power * (1 - share), power * share


def band_integral(frequency, power):
    """Integral of POWER over the sweep, trapezoids in log f, V^2."""
    return float(np.trapezoid(power * frequency, np.log(frequency)))


def integrated_variance(frequency, power, tail=TAIL):
    """Integral of POWER (V^2/Hz) over the whole sweep, which must have fallen by its end."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 10 \
            or np.any(np.diff(frequency) <= 0) or not frequency[0] > 0:
        raise SimulationError("the spectrum's frequencies are not positive and rising")
    if not np.all(np.isfinite(power)):
        raise SimulationError("the spectrum is not finite")
    variance = band_integral(frequency, power)
    if not variance > 0:
        raise SimulationError("no noise in the spectrum")

    # A density that falls at least as 1/f^2 above the sweep adds at most S^2 f
    if power[-1] * frequency[-1] > tail * variance:
        raise SimulationError(f"the spectrum has not fallen by {frequency[-1]:g} Hz, the end of the sweep")
    return variance


def wideband_variance(frequency, density, window=FLICKER_FIT, tail=TAIL):
    """Variance of the flicker-free density over the whole sweep, and the variance taken off.

    Sampling folds the whole spectrum into the band, so the variance is the
    integral of the density. The spectrum of an OTA in closed loop rises toward
    its loop crossing before it falls, so a level times a bandwidth misses it.
    """
    wideband, removed = wideband_power(frequency, density, window)
    return integrated_variance(frequency, wideband, tail), band_integral(np.asarray(frequency, dtype=float), removed)


def spectrum_part(frequency, density, total, reference=REFERENCE):
    """Figures of one OTA part: its variance, the terms taken off, ngspice's total, density and peak.

    The terms taken off are integrated over the same sweep, so that with the
    variance they add up to ngspice's own total.
    """
    frequency = np.asarray(frequency, dtype=float)
    variance, removed = wideband_variance(frequency, density)
    whole = math.sqrt(variance + removed)
    if not abs(whole / total - 1) < AGREEMENT:
        raise SimulationError(f"the integrated spectrum gives {whole:.4e} V and ngspice {total:.4e} V")
    if not frequency[0] <= reference <= frequency[-1]:
        raise SimulationError(f"reference {reference:g} Hz outside the spectrum")

    integrated, coefficient, _ = low_frequency_fit(frequency, density)
    wideband, removed = wideband_power(frequency, density)
    flicker = coefficient / frequency
    share = flicker / (flicker + integrated / frequency ** 2)
    above = np.nonzero(frequency >= FLICKER_FIT[1])[0]
    peak = int(above[np.argmax(wideband[above])])
    level = np.interp(math.log(reference), np.log(frequency), wideband)
    return dict(variance=variance, total=total, flicker=coefficient,
                flicker_removed=band_integral(frequency, removed * share),
                gate_removed=band_integral(frequency, removed * (1 - share)),
                density=math.sqrt(max(level, 0.0)), peak_density=math.sqrt(wideband[peak]),
                peak_frequency=float(frequency[peak]))


#------------------------------------------------------------------------------
# Flicker noise in the band
#------------------------------------------------------------------------------
def low_frequency_fit(frequency, density, window=FLICKER_FIT):
    """Terms A, K and W (V^2 Hz, V^2, V^2/Hz) of a density S(f)^2 = A/f^2 + K/f + W over WINDOW.

    The A/f^2 term is the input pair's gate current noise integrated on the
    feedback capacitor of the deck. It is fitted only to keep it out of K. In
    the filter it is charge noise of about 1 uV at the output, left out.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.shape != power.shape or frequency.ndim != 1:
        raise SimulationError("the spectrum's columns differ in length")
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
    return float(integrated), float(coefficient), float(white)


def flicker_coefficient(frequency, density, window=FLICKER_FIT):
    """K of the fitted density, in V^2."""
    return low_frequency_fit(frequency, density, window)[1]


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
# The capacitors around the OTA are those of the model's surroundings runs, so
# wiring and switches come from the simulated netlist, extracted where a block
# is drawn.
OTA_DECK = """PHALF noise, OTA{ota} in P{phase}
.include {header}
{includes}

VSUP  vdd   0     dc {{vdd}} ac 1
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
VPD   pds   0     0
RPD   pds   pd    200
XBIAS vdd 0 ibias pb vcmo vcmi pd phalf_bias
XOTA  vdd 0 sn sp outp outn cmc pb phalf_ota

* feedback, switched plates and parasitic of the summing node, load, per side
CFP   sp    outp  {feedback}
CFN   sn    outn  {feedback}
{input_lines}
CSP   sp    0     {summing}
CSN   sn    0     {summing}
CLP   outp  0     {load}
CLN   outn  0     {load}

* Noiseless 100 MOhm DC paths: the summing nodes to VCMI, and the outputs to
* CMC, which stands in for the sampled CMFB at DC. They open the loop below
* about 1 kHz, far under the flicker fit.
RDP   sp    vcmi  100meg noisy=0
RDN   sn    vcmi  100meg noisy=0
RCP   outp  cmc   100meg noisy=0
RCN   outn  cmc   100meg noisy=0
"""


def ota_deck(ota, phase, values, header, netlist):
    """Noise deck of OTA number OTA in phase PHASE, with the capacitors VALUES (F per side)."""
    text = {key: f"{value:.6e}" for key, value in values.items()}
    inputs = "" if values["input"] <= 0 else \
        f"CIP   sp    vcmo  {text['input']}\nCIN   sn    vcmo  {text['input']}"
    return OTA_DECK.format(ota=ota, phase=phase, header=header, includes=parameters.includes(netlist),
                           input_lines=inputs, feedback=text["feedback"], summing=text["summing"], load=text["load"])


def ota_noise(configurations, header, netlist, folder):
    """Integrated output noise of each OTA in each phase, with its density, peak and flicker."""
    results = {}
    for (ota, phase), values in configurations.items():
        body = ota_deck(ota, phase, values, header, netlist)
        frequency, density, total = noise_spectrum(body, "outp,outn", "vsup", folder, f"ota{ota}_p{phase}")
        results[(ota, phase)] = spectrum_part(frequency, density, total)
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
        around = parameters.surroundings(header, netlist, capacitors, Path(folder) / "surroundings")
        configurations = parameters.configurations(capacitors, around)
        parts = ota_noise(configurations, header, netlist, Path(folder) / "noise")
        model = pm.Model(capacitors=capacitors, parasitic1=around.parasitic[1], parasitic2=around.parasitic[2],
                         plate1=around.plate[1], plate2=around.plate[2], wiring1=around.wiring[1],
                         wiring2=around.wiring[2])
        ktc = model.ktc_variance(temp)
        weighted = ota_output_variance(model, parts)
        flicker = ota_flicker_variance(model, parts)
    except (pm.ModelError, SimulationError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    # Output figures from 10 Hz to 4 MHz
    wideband = sum(weighted.values())
    low = sum(flicker.values())
    ota = wideband + low
    lines = [("noise_uvrms", math.sqrt(ktc + ota) * 1e6), ("ktc_uvrms", math.sqrt(ktc) * 1e6),
             ("ota_uvrms", math.sqrt(ota) * 1e6), ("ota_wideband_uvrms", math.sqrt(wideband) * 1e6),
             ("ota_flicker_10hz_4mhz_uvrms", math.sqrt(low) * 1e6)]

    # Each part at its OTA's output over the swept band, ngspice's total beside
    # the integral and the two terms taken off it, then its capacitors
    for (number, phase), part in parts.items():
        name = f"ota{number}_p{phase}"
        lines += [(f"{name}_weighted_uvrms", math.sqrt(weighted[(number, phase)]) * 1e6),
                  (f"{name}_flicker_uvrms", math.sqrt(flicker[(number, phase)]) * 1e6),
                  (f"{name}_integrated_uvrms", math.sqrt(part["variance"]) * 1e6),
                  (f"{name}_flicker_removed_uvrms", math.sqrt(part["flicker_removed"]) * 1e6),
                  (f"{name}_gate_removed_uvrms", math.sqrt(part["gate_removed"]) * 1e6),
                  (f"{name}_onoise_total_uvrms", part["total"] * 1e6),
                  (f"{name}_density_nv", part["density"] * 1e9),
                  (f"{name}_peak_density_nv", part["peak_density"] * 1e9),
                  (f"{name}_peak_mhz", part["peak_frequency"] * 1e-6),
                  (f"{name}_flicker_1khz_nv", math.sqrt(part["flicker"] / 1e3) * 1e9)]
        lines += [(f"{name}_{key}_ff", configurations[(number, phase)][key] * 1e15)
                  for key in ("feedback", "input", "summing", "wire", "other", "cmfb", "load")]
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
