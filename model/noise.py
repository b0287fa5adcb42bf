#!/usr/bin/env python3
"""Random jitter budget of Paltick by source, and the deterministic tones of the loop, apart."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zdomain  # noqa: E402

BOLTZMANN = 1.380649e-23
LOW, HIGH = 1e4, 1e8
REFERENCE_FLOOR = -150.0
FRACTION_BITS = zdomain.WORD_FRACTION

# one detector sample crosses nine gate transitions: two in the pfd on ref, three in the divider's
# output flop and two in the pfd on fb, and two at the tdc's start cell and sampler
DETECTOR_TRANSITIONS = 9
GATE_LOAD = 0.5e-15

# every output edge crosses the nand and the driver of clkgate after ck
GATE_TRANSITIONS = 2

# clkbuf's two inverters, used only where no simulated record is given
CLKBUF_TRANSITIONS = 2

DCO_GROUPS = ("ring", "footer and bias", "network")
KINDS = ("simulated", "computed", "assumed")


class NoiseError(ValueError):
    pass


def offsets(points=801, low=LOW, high=HIGH):
    return np.logspace(math.log10(low), math.log10(high), points)


# oscillator

def hajimiri_thermal(offset, gamma_rms, density, q_max):
    """L(f) of white current noise (one-sided A^2/Hz) through an effective ISF of rms gamma_rms."""
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * np.pi * np.asarray(offset)) ** 2)


def hajimiri_flicker(offset, gamma_dc, coefficient, q_max):
    """L(f) of flicker current noise (coefficient/f, A^2/Hz) upconverted by the ISF's mean gamma_dc."""
    offset = np.asarray(offset)
    return gamma_dc ** 2 * (coefficient / offset) / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def hajimiri_baseband(offset, gamma_dc, density, q_max):
    """L(f) of a source filtered before the ring, so that only its density at the offset is converted."""
    return gamma_dc ** 2 * density / (2 * q_max ** 2 * (2 * np.pi * np.asarray(offset)) ** 2)


def log_interp(x, xp, fp):
    fp = np.asarray(fp, dtype=float)
    floor = max(fp.max(), 1e-300) * 1e-30
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, floor))))


def dco_phase_noise(offset, ring, group=None, kind="both"):
    """Free-running L(f) of the DCO from the ring record, for one group of sources or all."""
    check_ring(ring)
    total = np.zeros(np.shape(offset))
    for term in ring["terms"]:
        if group is not None and term["group"] != group:
            continue
        if "baseband_hz" in term:
            if kind == "both":
                gamma = np.interp(np.log(offset), np.log(term["baseband_hz"]), term["gamma_dc"])
                density = log_interp(offset, term["baseband_hz"], term["density"])
                total = total + hajimiri_baseband(offset, gamma, density, ring["q_max"])
            continue
        if kind in ("both", "thermal"):
            total = total + hajimiri_thermal(offset, term["gamma_rms"], term["density"], ring["q_max"])
        if kind in ("both", "flicker"):
            total = total + hajimiri_flicker(offset, term["gamma_dc"], term["coefficient"], ring["q_max"])
    return total


def check_ring(ring):
    for key in ("f0", "q_max", "terms"):
        if key not in ring:
            raise NoiseError(f"ring record lacks {key}")
    for key in ("f0", "q_max"):
        value = ring[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"ring record has a bad {key}: {value!r}")
    if not ring["terms"]:
        raise NoiseError("ring record holds no noise terms")
    for term in ring["terms"]:
        if term.get("group") not in DCO_GROUPS:
            raise NoiseError(f"noise term {term.get('name')!r} has no known group")
        if "baseband_hz" in term:
            arrays = [np.asarray(term.get(name, []), dtype=float) for name in ("baseband_hz", "gamma_dc", "density")]
            if len(arrays[0]) < 2 or any(a.shape != arrays[0].shape or not np.all(np.isfinite(a)) for a in arrays) \
                    or np.any(np.diff(arrays[0]) <= 0) or arrays[0][0] <= 0 or np.any(arrays[2] < 0):
                raise NoiseError(f"garbled baseband term {term.get('name')!r}")
            continue
        values = [term.get(name) for name in ("gamma_rms", "density", "gamma_dc", "coefficient")]
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values) \
                or term["density"] < 0 or term["coefficient"] < 0:
            raise NoiseError(f"garbled noise term {term.get('name')!r}")


# loop

def lowpass(loop, offset):
    """|H|^2, reference and detector to output."""
    return np.abs(zdomain.transfer(loop, offset)) ** 2


def highpass(loop, offset):
    """|1 - H|^2, oscillator to output."""
    return np.abs(1 / (1 + zdomain.loop_gain(loop, offset))) ** 2


def hold(offset, f_ref):
    # a code held for one reference cycle and integrated by the dco makes the output ramp between
    # samples, so every sampled source reaches the output through a triangle of one cycle each side
    return np.sinc(np.asarray(offset) / f_ref) ** 4


def sampled_time_noise(offset, variance, f_ref):
    """One-sided density (s^2/Hz) of a white time error of given variance sampled at f_ref."""
    return np.full(np.shape(offset), 2 * variance / f_ref)


def phase_from_time(density, f_out):
    """L(f) of a clock at f_out whose time error has the one-sided density given (s^2/Hz)."""
    return (2 * np.pi * f_out) ** 2 * density / 2


def tdc_quantisation(offset, loop):
    variance = loop.t_lsb ** 2 / 12
    f_out = loop.n * loop.f_ref
    return phase_from_time(sampled_time_noise(offset, variance, loop.f_ref), f_out) * lowpass(loop, offset) \
        * hold(offset, loop.f_ref)


def modulator_quantisation(offset, loop, bits=FRACTION_BITS):
    """First-order modulator on the fine code and the word's truncation to 2^-bits of a code.

    The modulator's code error is (1 - z^-1) of a residue spread over one code. The dco integrates it
    back to that residue, a time error of k_fine T / f_out per code at each reference edge. The word
    itself is cut to 2^-bits of a code, a white frequency error that the dco integrates into a walk.
    """
    f_out = loop.n * loop.f_ref
    per_code = loop.k_fine / (loop.f_ref * f_out)
    shaped = sampled_time_noise(offset, per_code ** 2 / 12, loop.f_ref)
    z = np.exp(2j * np.pi * np.asarray(offset) / loop.f_ref)
    walk = sampled_time_noise(offset, per_code ** 2 * 4.0 ** -bits / 12, loop.f_ref) / np.abs(1 - z) ** 2
    return phase_from_time(shaped + walk, f_out) * highpass(loop, offset) * hold(offset, loop.f_ref)


def gate_jitter(delay, capacitance, vdd, temperature, gamma=1.0, overdrive=None):
    """rms thermal jitter (s) of one gate transition of the given delay into the given load.

    The channel noise of the driving device is integrated over the delay and divided by its current
    (C vdd / 2 delay), and the load's kT/C at the start is divided by the slew.
    """
    overdrive = vdd / 3 if overdrive is None else overdrive
    kt = BOLTZMANN * (temperature + 273.15)
    return math.sqrt(4 * delay ** 2 * kt / (capacitance * vdd) * (2 * gamma / overdrive + 1 / vdd))


def detector_noise(offset, loop, sigma):
    """Device noise of divider, pfd and tdc as a white time error of rms sigma at every reference edge."""
    f_out = loop.n * loop.f_ref
    return phase_from_time(sampled_time_noise(offset, sigma ** 2, loop.f_ref), f_out) * lowpass(loop, offset) \
        * hold(offset, loop.f_ref)


def output_path_noise(offset, loop, sigma):
    """White jitter of rms sigma on every output edge, added after the loop."""
    f_out = loop.n * loop.f_ref
    return phase_from_time(sampled_time_noise(offset, sigma ** 2, f_out), f_out)


def check_buffer(record):
    if not isinstance(record, dict) or any(key not in record for key in ("f0", "autocovariance", "flicker")):
        raise NoiseError("clkbuf record lacks f0, its autocovariance or its flicker")
    for key in ("f0", "flicker"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0 \
                or (key == "f0" and value == 0):
            raise NoiseError(f"clkbuf record has a bad {key}: {value!r}")
    try:
        values = np.asarray(record["autocovariance"], dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("clkbuf autocovariance is not a list of numbers") from None
    if values.ndim != 1 or len(values) < 1 or not np.all(np.isfinite(values)) or values[0] <= 0 \
            or np.any(np.abs(values[1:]) > values[0] * (1 + 1e-9)):
        raise NoiseError("garbled clkbuf autocovariance")


def edge_spectrum(record, nu):
    """Two-sided spectrum of the white part of the ck edge error sequence at normalised frequency nu (s^2 a cycle)."""
    values = np.asarray(record["autocovariance"], dtype=float)
    lags = np.arange(1, len(values))
    nu = np.asarray(nu, dtype=float)
    return values[0] + 2 * np.sum(values[1:, None] * np.cos(2 * np.pi * lags[:, None] * nu.ravel()[None, :]),
                                  axis=0).reshape(nu.shape)


def buffer_noise(offset, loop, record):
    """Edge noise of clkbuf, which sits inside the loop because the divider counts ck.

    Its content near the offset is cancelled within the loop's band, and the divider, which takes
    every N-th edge, aliases the rest of its spectrum into the detector.
    """
    check_buffer(record)
    f_out = loop.n * loop.f_ref
    if abs(record["f0"] / f_out - 1) > 0.01:
        raise NoiseError(f"clkbuf ran at {record['f0'] / 1e9:.4f} GHz, not near N f_ref = {f_out / 1e9:.4f} GHz")
    nu = np.asarray(offset, dtype=float) / f_out
    direct = 2 * edge_spectrum(record, nu) / f_out + record["flicker"] / np.asarray(offset, dtype=float)
    aliases = sum(2 * edge_spectrum(record, k / loop.n + nu) / f_out for k in range(1, loop.n))
    return phase_from_time(direct, f_out) * highpass(loop, offset) \
        + phase_from_time(aliases, f_out) * lowpass(loop, offset) * hold(offset, loop.f_ref)


def reference_noise(offset, loop, floor_dbc=REFERENCE_FLOOR):
    """Reference floor (dBc/Hz at f_ref), N^2 times larger at the output, within the loop's band."""
    return loop.n ** 2 * 10 ** (floor_dbc / 10) * lowpass(loop, offset) * hold(offset, loop.f_ref)


# integration

def integrate(offset, density):
    """Integral of a positive density over offset, exact for a power law between points."""
    f, value = np.asarray(offset, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != value.shape or len(f) < 2:
        raise NoiseError("offset and density must be matching 1-d arrays of two or more points")
    if not (np.all(np.isfinite(value)) and np.all(value >= 0) and np.all(np.diff(f) > 0) and f[0] > 0):
        raise NoiseError("density must be finite and non-negative on rising positive offsets")
    total = 0.0
    for f1, f2, v1, v2 in zip(f[:-1], f[1:], value[:-1], value[1:]):
        if v1 == 0 or v2 == 0:
            total += (v1 + v2) / 2 * (f2 - f1)
            continue
        slope = math.log(v2 / v1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += v1 * f1 * math.log(f2 / f1)
        else:
            total += v1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(offset, phase_noise, f_out):
    """rms time jitter (s) of the single-sideband L(f) integrated over the offsets given."""
    return math.sqrt(2 * integrate(offset, phase_noise)) / (2 * np.pi * f_out)


# tones

def line_spectrum(errors, f_ref):
    """Frequencies and peak amplitudes (s) of the output's time deviation from its edge errors.

    Between edges the output ramps, which scales each line by sinc^2 of its frequency.
    """
    errors = np.asarray(errors, dtype=float)
    errors = errors - errors.mean()
    freq = np.fft.rfftfreq(len(errors), 1 / f_ref)
    amplitude = 2 * np.abs(np.fft.rfft(errors)) / len(errors) * np.sinc(freq / f_ref) ** 2
    return freq, amplitude


def tone_dbc(amplitude, f_out):
    """Sideband level of a sinusoidal time deviation of the given peak amplitude."""
    return 20 * math.log10(max(math.pi * f_out * amplitude, 1e-30))


def tone_rms(level_dbc, f_out):
    """rms time deviation (s) of one tone of the given sideband level."""
    return 10 ** (level_dbc / 20) / (math.pi * f_out) / math.sqrt(2)


def tones(loop, fractions=32, cycles=5120, settle=1024):
    """Limit cycle and idle tones of the noise-free loop over lock codes between two fine codes.

    Returns the worst code's in-band deterministic jitter, the largest line of any code, and the
    largest lines near f_ref/6 (the centre bin's limit cycle) and at f_ref/16 (the modulator's idle tone).
    """
    f_out = loop.n * loop.f_ref
    worst = {"deterministic_s": -1.0, "tone_dbc": -300.0, "limit_cycle_dbc": -300.0, "idle_dbc": -300.0}
    for k in range(fractions):
        lock = 32 + k / fractions
        errors = zdomain.simulate(loop, cycles, 0.3 * loop.t_lsb, preset=lock, lock_code=lock)[settle:]
        freq, amplitude = line_spectrum(errors, loop.f_ref)
        band = (freq >= LOW) & (freq <= HIGH)
        rms = math.sqrt(np.sum(amplitude[band] ** 2) / 2)
        if rms > worst["deterministic_s"]:
            worst.update(deterministic_s=rms, lock_code=lock)
        peak = int(np.argmax(np.where(band, amplitude, 0)))
        if tone_dbc(amplitude[peak], f_out) > worst["tone_dbc"]:
            worst.update(tone_dbc=tone_dbc(amplitude[peak], f_out), tone_hz=float(freq[peak]), tone_code=lock)
        near = np.abs(freq / (loop.f_ref / 6) - 1) < 0.1
        cycle = int(np.argmax(np.where(near, amplitude, 0)))
        if tone_dbc(amplitude[cycle], f_out) > worst["limit_cycle_dbc"]:
            worst.update(limit_cycle_dbc=tone_dbc(amplitude[cycle], f_out), limit_cycle_hz=float(freq[cycle]),
                         limit_cycle_code=lock)
        idle = int(np.argmin(np.abs(freq - loop.f_ref / 2 ** FRACTION_BITS)))
        if tone_dbc(amplitude[idle], f_out) > worst["idle_dbc"]:
            worst.update(idle_dbc=tone_dbc(amplitude[idle], f_out), idle_code=lock)
    return worst


# budget

def budget(ring, loop, buffer=None, detector_sigma=None, temperature=None, floor_dbc=REFERENCE_FLOOR, points=801):
    """Phase noise at the output by source, each integrated from 10 kHz to 100 MHz, and the tones apart.

    buffer is clkbuf's simulated record; without it clkbuf takes the gate formula. The gates' thermal
    jitter takes the ring record's temperature unless one is given.
    """
    check_ring(ring)
    temperature = ring.get("temperature") if temperature is None else temperature
    if not isinstance(temperature, (int, float)) or not -60 <= temperature <= 200:
        raise NoiseError(f"no plausible temperature for the gate jitter: {temperature!r}")
    f_out = loop.n * loop.f_ref
    if abs(ring["f0"] / f_out - 1) > 0.01:
        raise NoiseError(f"ring ran at {ring['f0'] / 1e9:.4f} GHz, not near N f_ref = {f_out / 1e9:.4f} GHz")
    vdd = ring.get("vdd")
    if not isinstance(vdd, (int, float)) or not 0.3 < vdd < 1.5:
        raise NoiseError("ring record lacks a plausible vdd for the gate jitter")

    # one tdc lsb is one kit gate delay at the corner
    gate = gate_jitter(loop.t_lsb, GATE_LOAD, vdd, temperature)
    if detector_sigma is None:
        detector_sigma = math.sqrt(DETECTOR_TRANSITIONS) * gate
    offset = offsets(points)
    shaped = highpass(loop, offset)
    spectra = {
        "ring thermal": dco_phase_noise(offset, ring, "ring", "thermal") * shaped,
        "ring flicker": dco_phase_noise(offset, ring, "ring", "flicker") * shaped,
        "footer and bias": dco_phase_noise(offset, ring, "footer and bias") * shaped,
        "network": dco_phase_noise(offset, ring, "network") * shaped,
        "tdc quantisation": tdc_quantisation(offset, loop),
        "modulator quantisation": modulator_quantisation(offset, loop),
        "divider, pfd and tdc devices": detector_noise(offset, loop, detector_sigma),
    }
    kinds = dict.fromkeys(("ring thermal", "ring flicker", "footer and bias", "network"), "simulated")
    kinds.update({"tdc quantisation": "computed", "modulator quantisation": "computed",
                  "divider, pfd and tdc devices": "assumed"})
    if buffer is None:
        spectra["clkbuf"] = output_path_noise(offset, loop, math.sqrt(CLKBUF_TRANSITIONS) * gate)
        kinds["clkbuf"] = "assumed"
    else:
        spectra["clkbuf"] = buffer_noise(offset, loop, buffer)
        kinds["clkbuf"] = "simulated"
    spectra["clkgate"] = output_path_noise(offset, loop, math.sqrt(GATE_TRANSITIONS) * gate)
    spectra["reference"] = reference_noise(offset, loop, floor_dbc)
    kinds.update({"clkgate": "assumed", "reference": "assumed"})

    sources = {name: rms_jitter(offset, value, f_out) for name, value in spectra.items()}
    dco = sum(spectra[name] for name in ("ring thermal", "ring flicker", "footer and bias", "network"))
    total = sum(spectra.values())
    random = rms_jitter(offset, total, f_out)
    assumed = math.sqrt(sum(sources[name] ** 2 for name in sources if kinds[name] == "assumed"))

    # the worst code's deterministic jitter holds both tones and their harmonics, but the two tones
    # peak at different codes, so the larger of the two readings is taken
    lines = tones(loop)
    limit_cycle = tone_rms(lines["limit_cycle_dbc"], f_out)
    tone = tone_rms(lines["idle_dbc"], f_out)
    deterministic = max(lines["deterministic_s"], math.hypot(limit_cycle, tone))
    return {"offset": offset, "spectra": spectra, "kinds": kinds, "sources_s": sources,
            "sources": {name: value * 1e12 for name, value in sources.items()},
            "dco_ps": rms_jitter(offset, dco, f_out) * 1e12,
            "random_ps": random * 1e12, "assumed_ps": assumed * 1e12,
            "limit_cycle_ps": limit_cycle * 1e12, "tone_ps": tone * 1e12,
            "deterministic_ps": deterministic * 1e12, "total_ps": math.hypot(random, deterministic) * 1e12,
            "gate_ps": gate * 1e12, "detector_sigma_ps": detector_sigma * 1e12, "tones": lines}


def calibrated(k_fine, t_lsb, n=12, f_ref=250e6):
    """Nominal gains scaled so that the loop gain equals the typical corner's, as the calibration does."""
    kp, ki = zdomain.from_fixed(zdomain.KP_NOMINAL, zdomain.KI_NOMINAL)
    nominal = zdomain.Loop(kp, ki, n, f_ref, zdomain.K_FINE_TYPICAL, zdomain.T_LSB_TYPICAL)
    probe = zdomain.Loop(1.0, 0.0, n, f_ref, k_fine, t_lsb)
    scale = nominal.gain / probe.gain
    return zdomain.Loop(nominal.kp * scale, nominal.ki * scale, n, f_ref, k_fine, t_lsb)


def summary_record(result, loop, cpu_s=None):
    """The budget without its spectra, with the loop it was taken on."""
    keys = ("sources", "kinds", "dco_ps", "random_ps", "assumed_ps", "limit_cycle_ps", "tone_ps",
            "deterministic_ps", "total_ps", "gate_ps", "detector_sigma_ps")
    record = {key: result[key] for key in keys}
    record["tones"] = {key: float(value) for key, value in result["tones"].items()}
    record["loop"] = {"kp": loop.kp, "ki": loop.ki, "n": loop.n, "f_ref": loop.f_ref, "k_fine": loop.k_fine,
                      "t_lsb": loop.t_lsb}
    if cpu_s is not None:
        record["cpu_s"] = cpu_s
    return record


def loop_of(record):
    try:
        values = record["loop"]
        return zdomain.Loop(values["kp"], values["ki"], int(values["n"]), values["f_ref"], values["k_fine"],
                            values["t_lsb"])
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"budget record has no usable loop ({error})") from None


def load_ring(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no ring record {path}")
    try:
        ring = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: unreadable ({error})") from None
    check_ring(ring)
    return ring


def load_buffer(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no clkbuf record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: unreadable ({error})") from None
    check_buffer(record)
    return record


def table(result):
    lines = ["| Source | Kind | ps rms |", "|---|---|---|"]
    for name, value in result["sources"].items():
        kind = result["kinds"][name]
        if kind == "assumed":
            kind += ", reference floor" if name == "reference" else ", gate formula"
        elif kind == "computed":
            kind += " from the measured step"
        lines.append(f"| {name} | {kind} | {value:.3f} |")
    lines += [f"| dco after the loop's high-pass | simulated | {result['dco_ps']:.3f} |",
              f"| assumed terms together | assumed | {result['assumed_ps']:.3f} |",
              f"| random, sum of squares | | {result['random_ps']:.3f} |",
              f"| limit cycle near f_ref/6, worst code | deterministic | {result['limit_cycle_ps']:.3f} |",
              f"| modulator tone at f_ref/16, worst code | deterministic | {result['tone_ps']:.3f} |",
              f"| deterministic, worst code | deterministic | {result['deterministic_ps']:.3f} |",
              f"| total, random and deterministic | | {result['total_ps']:.3f} |"]
    tone = result["tones"]
    lines += ["", "| Deterministic, noise-free z-domain loop | Value | Lock code |", "|---|---|---|",
              f"| deterministic jitter, worst code (ps rms) | {tone['deterministic_s'] * 1e12:.3f} | "
              f"{tone['lock_code']:.4f} |",
              f"| largest tone | {tone['tone_dbc']:.1f} dBc at {tone['tone_hz'] / 1e6:.2f} MHz | {tone['tone_code']:.4f} |",
              f"| limit cycle near f_ref/6 | {tone['limit_cycle_dbc']:.1f} dBc at {tone['limit_cycle_hz'] / 1e6:.2f} MHz | "
              f"{tone['limit_cycle_code']:.4f} |",
              f"| idle tone at f_ref/16 | {tone['idle_dbc']:.1f} dBc | {tone['idle_code']:.4f} |"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ring", type=Path, help="ring_noise.json from model/ring_noise.py")
    parser.add_argument("--buffer", type=Path, help="clkbuf_noise.json from model/clkbuf_noise.py "
                        "(default: clkbuf from the gate formula)")
    parser.add_argument("--k-fine", type=float, default=1.05, help="MHz per fine code at the corner")
    parser.add_argument("--t-lsb", type=float, default=10.4, help="TDC LSB at the corner, ps")
    parser.add_argument("--kp", type=float, help="proportional gain in use (default: the calibrated gain)")
    parser.add_argument("--ki", type=float, help="integral gain in use (default: the calibrated gain)")
    parser.add_argument("--n", type=int, default=12)
    parser.add_argument("--temperature", type=float, help="C, for the gates' thermal jitter (default: the ring record's)")
    args = parser.parse_args(argv)
    try:
        ring = load_ring(args.ring)
        loop = calibrated(args.k_fine * 1e6, args.t_lsb * 1e-12, args.n)
        if args.kp is not None or args.ki is not None:
            if args.kp is None or args.ki is None:
                raise NoiseError("give both --kp and --ki")
            loop = zdomain.Loop(args.kp, args.ki, args.n, loop.f_ref, loop.k_fine, loop.t_lsb)
        buffer = load_buffer(args.buffer) if args.buffer else None
        result = budget(ring, loop, buffer, temperature=args.temperature)
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"loop: Kp {loop.kp:.4f}, Ki {loop.ki:.5f}, K_fine {loop.k_fine / 1e6:.3f} MHz, "
          f"t_lsb {loop.t_lsb * 1e12:.2f} ps, N {loop.n}, bandwidth {zdomain.response(loop)[0] / 1e6:.2f} MHz")
    print(table(result))
    print(f"jitter_ps = {result['random_ps']:.3f}")
    print(f"jitter_total_ps = {result['total_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
