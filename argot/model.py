import dataclasses
import os
import sys

import numpy as np

from argot import decks

BITS = 10
GROUPS = ["512", "256", "128", "64", "32", "16", "8", "4", "2", "1", "dummy"]
LSB_V = 1.6 / 1024
BOLTZMANN = 1.380649e-23
REFRESH_PERIOD = 200
# pump share of full current; 1/2, 1/3 and 1/4 in cycles 8 to 10
PUMP_SHARES = np.array([1, 1, 1, 1 / 2, 1 / 3, 1 / 4])
# bench input common mode
INPUT_COMMON_V = 0.6
CONVERSIONS = 8192
CYCLES = 251
LEVEL_DBFS = -1.0
SEED = 2026

OC_FIGURES = ["noise_mv", "gain", "trip_mv", "raw_offset_mv", "residual_mv", "frozen_sigma_mv"]
CDAC_FIGURES = (["ctop_p_ff", "ctop_n_ff", "top_p_hold", "top_n_hold", "sampled_v"]
                + ["weight_%s_%s" % (side, group) for side in "pn" for group in GROUPS])


@dataclasses.dataclass
class Converter:
    """One differential array with conventional switching, and its comparator.

    Each side's weights are the top-plate step over the bottom-plate step of groups 512 to 1 and the
    dummy, so they hold the attenuation of the top-plate parasitics. The offset is the comparator's
    trip, v(inp) - v(inn) at its inputs, where inp is the N-side top plate.
    """

    weights_p: np.ndarray
    weights_n: np.ndarray
    vrefp: float = 1.0
    vrefn: float = 0.2
    vcm: float = 0.3
    injection_p: float = 0.0
    injection_n: float = 0.0
    offset_v: float = 0.0
    noise_v: float = 0.0
    frozen_v: float = 0.0
    ktc_p_v: float = 0.0
    ktc_n_v: float = 0.0


def ideal_weights(attenuation=1.0):
    return attenuation * np.array([2.0 ** k for k in range(BITS - 1, -1, -1)] + [1.0]) / 1024


def cycle_gains(loop_gain, shares=PUMP_SHARES):
    return loop_gain * np.asarray(shares, dtype=float)


def converged(raw, gains):
    """Offset left after the cycles: each removes its gain's share of what is left."""
    return raw * np.prod(1 - np.asarray(gains))


def frozen_weights(gains):
    """Cycle k's noise reaches the bodies as g_k, then each later cycle j keeps 1 - g_j of it."""
    gains = np.asarray(gains, dtype=float)
    return np.array([gains[k] * np.prod(1 - gains[k + 1:]) for k in range(len(gains))])


def frozen_sigma(noise, gains):
    return noise * np.sqrt(np.sum(frozen_weights(gains) ** 2))


def ktc_v(capacitance, temp_c):
    return np.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def code_bits(codes):
    return (np.asarray(codes)[:, None] >> np.arange(BITS - 1, -1, -1) & 1).astype(bool)


def bottom_plates(converter, code_bits):
    """Bottom-plate voltages of both sides: a P group on VREFP for a 1, the N group on the other reference."""
    high = np.concatenate([code_bits, np.zeros(code_bits.shape[:-1] + (1,), dtype=bool)], axis=-1)
    bottom_p = np.where(high, converter.vrefp, converter.vrefn)
    bottom_n = np.where(high, converter.vrefn, converter.vrefp)
    return bottom_p, bottom_n


def top_plates(converter, code_bits, vinp, vinn, sampled_p=0.0, sampled_n=0.0):
    """Top plates after bottom-plate sampling: VCM plus each group's weight times its bottom plate's step from VIN."""
    bottom_p, bottom_n = bottom_plates(converter, code_bits)
    top_p = converter.vcm + converter.injection_p + sampled_p + (bottom_p - vinp[:, None]) @ converter.weights_p
    top_n = converter.vcm + converter.injection_n + sampled_n + (bottom_n - vinn[:, None]) @ converter.weights_n
    return top_p, top_n


def convert(converter, vinp, vinn, rng=None):
    """Codes of conventional switching, MSB first; dec = 1 keeps the bit. dout is the code, offset binary.

    With rng, each conversion draws kT/C on both top plates and comparator noise at each decision,
    and every refresh freezes a new error into the comparator's offset.
    """
    vinp, vinn = np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float)
    count = len(vinp)
    bits = np.zeros((count, BITS), dtype=bool)
    threshold = np.full(count, converter.offset_v)
    sampled_p = sampled_n = np.zeros(count)
    if rng is not None:
        sampled_p = converter.ktc_p_v * rng.standard_normal(count)
        sampled_n = converter.ktc_n_v * rng.standard_normal(count)
        refreshes = count // REFRESH_PERIOD + 1
        threshold = threshold + np.repeat(converter.frozen_v * rng.standard_normal(refreshes), REFRESH_PERIOD)[:count]
    for position in range(BITS):
        bits[:, position] = True
        top_p, top_n = top_plates(converter, bits, vinp, vinn, sampled_p, sampled_n)
        difference = top_n - top_p
        if rng is not None:
            difference = difference + converter.noise_v * rng.standard_normal(count)
        bits[:, position] = difference > threshold
    return bits @ (1 << np.arange(BITS - 1, -1, -1))


def sine(conversions=CONVERSIONS, cycles=CYCLES, level_dbfs=LEVEL_DBFS):
    """Coherent differential sine, full scale 1.6 Vpp, on the conversion count; the refresh frames are not in the record."""
    amplitude = 0.8 * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(conversions) / conversions)


def spectrum(codes):
    """Power of each bin from DC to Nyquist in dB relative to a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    magnitude = np.abs(np.fft.rfft(codes - np.mean(codes))) / len(codes)
    power = 2 * magnitude ** 2
    power[0] = 0
    full_scale = (2 ** BITS / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale), power


def sndr_db(codes, cycles):
    """Signal bin over every other bin but DC, for a coherent record with no window."""
    _, power = spectrum(codes)
    if not 0 < cycles < len(power) - 1:
        raise ValueError("the signal bin %d lies outside the spectrum" % cycles)
    signal = power[cycles]
    rest = np.sum(power) - signal
    return 10 * np.log10(signal / rest)


def from_decks(oc_text, cdac_text, vrefp, vrefn, vcm, temp_c):
    """The converter of one corner and sample, and its parameters, from the logs of the oc and cdac decks."""
    oc = decks.figures(oc_text, OC_FIGURES, "oc deck")
    cdac = decks.figures(cdac_text, CDAC_FIGURES, "cdac deck")
    weights_p = np.array([cdac["weight_p_%s" % group] for group in GROUPS])
    weights_n = np.array([cdac["weight_n_%s" % group] for group in GROUPS])
    if not (np.all(weights_p > 0) and np.all(weights_n > 0)):
        raise ValueError("cdac deck: a weight is not positive")
    converter = Converter(weights_p, weights_n, vrefp, vrefn, vcm)
    # held top plates against charge conservation give each side's sampling error; the deck's
    # code 511 on both sides' bits is code 511 of the P side and 512 of the N side
    sampled = np.array([cdac["sampled_v"]])
    top_p, _ = top_plates(converter, code_bits([511]), sampled, sampled)
    _, top_n = top_plates(converter, code_bits([512]), sampled, sampled)
    converter.injection_p = cdac["top_p_hold"] - top_p[0]
    converter.injection_n = cdac["top_n_hold"] - top_n[0]
    gains = cycle_gains(oc["gain"])
    converter.offset_v = 1e-3 * oc["trip_mv"]
    converter.noise_v = 1e-3 * oc["noise_mv"]
    converter.frozen_v = frozen_sigma(converter.noise_v, gains)
    converter.ktc_p_v = ktc_v(1e-15 * cdac["ctop_p_ff"], temp_c)
    converter.ktc_n_v = ktc_v(1e-15 * cdac["ctop_n_ff"], temp_c)
    attenuation = (np.sum(weights_p) + np.sum(weights_n)) / 2
    msb = (weights_p[0] + weights_n[0]) / (2 * attenuation) - 0.5
    parameters = {
        "noise_mv": oc["noise_mv"],
        "loop_gain": oc["gain"],
        "residual_mv": oc["residual_mv"],
        "converged_mv": abs(converged(oc["raw_offset_mv"], gains)),
        "frozen_sigma_mv": 1e3 * converter.frozen_v,
        "attenuation": attenuation,
        "msb_error_lsb": msb * 1024,
        "injection_mv": 1e3 * (converter.injection_n - converter.injection_p),
        "ktc_uv": 1e6 * np.hypot(converter.ktc_p_v, converter.ktc_n_v) / attenuation,
    }
    return converter, parameters


def blocks(folder):
    """Run the model's block decks at this corner and sample, and read the converter from them."""
    oc_text = decks.run("benches/oc_model.sp", folder, "model_oc", reuse=True)
    cdac_text = decks.run("benches/cdac_weights.sp", folder, "model_cdac", reuse=True)
    corner = {name: float(os.environ["SIGNOFF_" + name.upper()]) for name in ("vrefp", "vrefn", "vcm", "temp")}
    return from_decks(oc_text, cdac_text, corner["vrefp"], corner["vrefn"], corner["vcm"], corner["temp"])


def main(folder):
    converter, parameters = blocks(folder)
    seed = SEED + int(os.environ.get("SIGNOFF_SEED") or 0)
    vin = sine()
    codes = convert(converter, INPUT_COMMON_V + vin / 2, INPUT_COMMON_V - vin / 2, np.random.default_rng(seed))
    power_dbfs, _ = spectrum(codes)
    with open(os.path.join(folder, "model_spectrum.txt"), "w") as handle:
        handle.write("bin frequency_khz power_dbfs\n")
        for index, level in enumerate(power_dbfs):
            handle.write("%d %.4f %.2f\n" % (index, 1e3 * index / CONVERSIONS, level))
    for name, value in parameters.items():
        print("%s = %.6g" % (name, value))
    print("conversions = %d" % CONVERSIONS)
    print("sndr_db = %.3f" % sndr_db(codes, CYCLES))
    return 0


if __name__ == "__main__":
    sys.exit(decks.command("model", main))
