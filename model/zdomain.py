import argparse
import math
from dataclasses import dataclass

import numpy as np

# fixed point of rtl/dlf.sv
KP_FRACTION = 12
KP_WIDTH = 14
KI_FRACTION = 16
KI_WIDTH = 16
ACC_FRACTION = 18
WORD_FRACTION = 4
ACC_MAX = 63 << ACC_FRACTION
SUM_MAX = (64 << ACC_FRACTION) - 1
SCALE_FRACTION = 8
FINE_MAX = 63
TDC_LINES = 16

# typical corner: loop bench oscillator runs at band 12 near 3.0 GHz, and the TDC bench
K_FINE_TYPICAL = 1.90e6
T_LSB_TYPICAL = 7.56e-12

# nominal gains of the loop filter (rtl/dlf.sv), Q2.12 and Q0.16
KP_NOMINAL, KI_NOMINAL = 1586, 537

# typical corner as the loop bench ran it (runs/model-loop/final_loop_tt): measured tdc steps and lead
# flip, fine step at the lock point, the word and the gain scale of the behavioural cold start
HOLD = {"first_step": 6.94e-12, "first_step_early": 7.89e-12, "flip": 1.43e-12, "t_lsb": 7.46e-12,
        "k_fine": 1.867e6, "preset": 49.25, "gain": 243}


@dataclass(frozen=True)
class Loop:
    kp: float
    ki: float
    n: int = 12
    f_ref: float = 250e6
    k_fine: float = 2.2e6
    t_lsb: float = 8e-12

    def __post_init__(self):
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n <= 0:
            raise ValueError(f"division ratio must be a positive integer, got {self.n!r}")
        for name in ("kp", "ki", "f_ref", "k_fine", "t_lsb"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if self.f_ref <= 0 or self.t_lsb <= 0:
            raise ValueError("f_ref and t_lsb must be positive")
        if self.k_fine == 0:
            raise ValueError("k_fine must not be zero")

    @property
    def gain(self):
        """Phase moved by one fine code held one cycle, in TDC LSB."""
        return self.k_fine / (self.n * self.f_ref ** 2 * self.t_lsb)

    def scaled(self, k_fine=1.0, t_lsb=1.0):
        return Loop(self.kp, self.ki, self.n, self.f_ref, self.k_fine * k_fine, self.t_lsb * t_lsb)


def proportional(loop):
    """Real part of the filter on the unit circle, Kp less the -Ki/2 of Ki/(z-1)."""
    return loop.kp - loop.ki / 2


def crossover(loop):
    return proportional(loop) * loop.gain * loop.f_ref / (2 * math.pi)


def design(f_c, zero_ratio=6.0, n=12, f_ref=250e6, k_fine=2.2e6, t_lsb=8e-12):
    """Gains for a proportional crossover f_c with the integral zero at f_c / zero_ratio."""
    if not (math.isfinite(f_c) and f_c > 0 and math.isfinite(zero_ratio) and zero_ratio > 0):
        raise ValueError("crossover and zero ratio must be positive")
    probe = Loop(1.0, 0.0, n, f_ref, k_fine, t_lsb)
    real = 2 * math.pi * f_c / (probe.gain * f_ref)
    ki = real * 2 * math.pi * (f_c / zero_ratio) / f_ref
    return Loop(real + ki / 2, ki, n, f_ref, k_fine, t_lsb)


def characteristic(loop):
    # L(z) = G (Kp + Ki/(z-1)) / (z (z-1)), one cycle from sample to code, the word taken from
    # the registered integral
    g = loop.gain
    return np.array([1.0, -2.0, 1.0 + g * loop.kp, -g * (loop.kp - loop.ki)])


def stable(loop):
    return bool(np.all(np.abs(np.roots(characteristic(loop))) < 1.0))


def loop_gain(loop, freq):
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / loop.f_ref)
    filter_gain = loop.kp + loop.ki / (z - 1)
    return loop.gain * filter_gain / (z * (z - 1))


def transfer(loop, freq):
    """Closed-loop phase transfer, reference to divided DCO."""
    gain = loop_gain(loop, freq)
    return gain / (1 + gain)


def response(loop, points=20000, iterations=60):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB)."""
    if not stable(loop):
        raise ValueError("loop is unstable")
    freq = np.logspace(3, math.log10(loop.f_ref / 2), points)
    magnitude = np.abs(transfer(loop, freq))
    below = np.nonzero(magnitude ** 2 < 0.5)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point between 1 kHz and half the reference")

    low, high = freq[below[0] - 1], freq[below[0]]
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if abs(transfer(loop, middle)) ** 2 < 0.5:
            high = middle
        else:
            low = middle
    peaking = 20 * math.log10(max(1.0, magnitude.max()))
    return math.sqrt(low * high), peaking


def choose(target=7.5e6, zero_ratio=6.0, n=12, f_ref=250e6, k_fine=2.2e6, t_lsb=8e-12, iterations=50):
    """Crossover that puts the closed-loop bandwidth at target, found by bisection."""
    low, high = target / 20, target
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        loop = design(middle, zero_ratio, n, f_ref, k_fine, t_lsb)
        if stable(loop) and response(loop)[0] < target:
            low = middle
        else:
            high = middle
    loop = design(math.sqrt(low * high), zero_ratio, n, f_ref, k_fine, t_lsb)
    if not (stable(loop) and abs(response(loop)[0] / target - 1) < 0.01):
        raise ValueError(f"no stable loop reaches {target / 1e6:.3g} MHz with the zero at f_c/{zero_ratio:g}")
    return loop


def to_fixed(kp, ki):
    kp_code = round(kp * (1 << KP_FRACTION))
    ki_code = round(ki * (1 << KI_FRACTION))
    if not (0 < kp_code < (1 << KP_WIDTH) and 0 <= ki_code < (1 << KI_WIDTH)):
        raise ValueError(f"gains out of the filter's range: kp={kp}, ki={ki}")
    return kp_code, ki_code


def from_fixed(kp_code, ki_code):
    return kp_code / (1 << KP_FRACTION), ki_code / (1 << KI_FRACTION)


class Logic:
    """Integer arithmetic of dlf and dsm, one call per rising reference edge.

    scale is the loop-gain scale register (Q4.8). The filter registers its scaled gains,
    so a new scale acts from the second edge after it is set, as in the logic. The integral
    takes a sample's step in the cycle after it, with the integral gain of that cycle.
    """

    def __init__(self, kp_code, ki_code, preset, scale=1 << SCALE_FRACTION):
        if not 0 <= preset < (64 << WORD_FRACTION):
            raise ValueError(f"preset word out of range: {preset}")
        if not 0 <= scale < (1 << 12):
            raise ValueError(f"gain scale out of range: {scale}")
        self.kp_code = kp_code
        self.ki_code = ki_code
        self.preset = preset
        self.scale = scale
        self.kp_gain, self.ki_gain = self.scaled_gains()
        self.stored = preset << (ACC_FRACTION - WORD_FRACTION)
        self.last = 0
        self.sigma = 0

    def scaled_gains(self):
        half = 1 << (SCALE_FRACTION - 1)
        return ((self.kp_code * self.scale + half) >> SCALE_FRACTION,
                (self.ki_code * self.scale + half) >> SCALE_FRACTION)

    @property
    def integral(self):
        """Integral up to the last sample, the word's base at the next edge."""
        step = self.ki_gain * abs(self.last) << (ACC_FRACTION - KI_FRACTION - 1)
        return min(max(self.stored + (step if self.last > 0 else -step), 0), ACC_MAX)

    def step(self, count, lead, reset=False, track=True):
        """Word and dithered fine code loaded at this edge from the sample of the last falling edge."""
        if reset or not track:
            word = self.preset
            self.stored = self.preset << (ACC_FRACTION - WORD_FRACTION)
            self.last = 0
        else:
            magnitude = 2 * min(count, TDC_LINES) + 1
            sign = 1 if lead else -1
            proportional = self.kp_gain * magnitude << (ACC_FRACTION - KP_FRACTION - 1)
            self.stored = self.integral
            word = min(max(self.stored + sign * proportional, 0), SUM_MAX) >> (ACC_FRACTION - WORD_FRACTION)
            self.last = sign * magnitude
        self.kp_gain, self.ki_gain = self.scaled_gains()

        fraction = word & ((1 << WORD_FRACTION) - 1)
        carry = 0 if reset else (self.sigma + fraction) >> WORD_FRACTION
        self.sigma = 0 if reset else (self.sigma + fraction) & ((1 << WORD_FRACTION) - 1)
        return word, min((word >> WORD_FRACTION) + carry, FINE_MAX)


def tdc(theta, t_lsb):
    """Thermometer count and lead flag for a time error theta (fb edge minus ref edge)."""
    count = min(int(abs(theta) / t_lsb), TDC_LINES)
    return count, theta >= 0


@dataclass(frozen=True)
class Quantiser:
    """TDC with measured step positions.

    late[k] and early[k] are the time errors (s, both positive) from which code k + 1 is read when fb
    comes late and early, and lead rises once theta exceeds flip. As in the tdc stand-in, the code
    follows the sign of theta and lead follows the flip, so under mismatch a flip beyond the other
    side's first step gives a code with the lead of the other side near zero.
    """
    late: tuple
    early: tuple
    flip: float = 0.0

    def __post_init__(self):
        for name in ("late", "early"):
            steps = np.asarray(getattr(self, name), dtype=float)
            if steps.shape != (TDC_LINES,) or not np.all(np.isfinite(steps)) or steps[0] <= 0 \
                    or np.any(np.diff(steps) <= 0):
                raise ValueError(f"{name} must hold {TDC_LINES} rising positive step positions")
        if not (math.isfinite(self.flip) and abs(self.flip) < max(self.late[0], self.early[0])):
            raise ValueError(f"lead flip {self.flip!r} must lie inside the larger first step")

    @classmethod
    def uniform(cls, first, t_lsb, flip=0.0):
        steps = tuple(first + k * t_lsb for k in range(TDC_LINES))
        return cls(steps, steps, flip)

    @property
    def lsb(self):
        """Mean step over both signs, first step left out."""
        return float(np.mean([(steps[-1] - steps[0]) / (TDC_LINES - 1) for steps in (self.late, self.early)]))

    def __call__(self, theta):
        steps, distance = (self.late, theta) if theta > 0 else (self.early, -theta)
        return int(np.searchsorted(steps, distance, side="right")), theta > self.flip


def simulate(loop, cycles, phase_step, preset=32.0, lock_code=None, dither=True, quantiser=None):
    """Time error at each reference edge after a phase step, with the preset word loaded."""
    if cycles <= 0 or not math.isfinite(phase_step):
        raise ValueError("need a positive cycle count and a finite phase step")
    lock_code = preset if lock_code is None else lock_code
    if not (math.isfinite(preset) and math.isfinite(lock_code)):
        raise ValueError("preset and lock code must be finite")
    preset_word = round(preset * (1 << WORD_FRACTION))
    logic = Logic(*to_fixed(loop.kp, loop.ki), preset_word)
    _, fine = logic.step(0, True, reset=True)
    code = fine if dither else preset_word / (1 << WORD_FRACTION)

    period = 1 / loop.f_ref
    theta = phase_step
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = theta
        count, lead = quantiser(theta) if quantiser else tdc(theta, loop.t_lsb)

        # the code loaded at this edge sets the dco over the next cycle
        frequency = loop.n * loop.f_ref + loop.k_fine * (code - lock_code)
        if frequency <= 0:
            raise ValueError("dco frequency fell to zero")
        theta += loop.n / frequency - period

        word, fine = logic.step(count, lead)
        code = fine if dither else word / (1 << WORD_FRACTION)
    return errors


def tone_response(loop, freq, amplitude, cycles, quantiser=None, lock_code=31.5, settle=512):
    """Gain from a reference phase tone (amplitude in s) to the divided clock's phase, quantised loop."""
    if not (0 < freq < loop.f_ref / 2 and amplitude > 0 and cycles > 0):
        raise ValueError("need a tone inside the first Nyquist zone, a positive amplitude and cycles")
    period = 1 / loop.f_ref
    logic = Logic(*to_fixed(loop.kp, loop.ki), round(lock_code * (1 << WORD_FRACTION)))
    _, code = logic.step(0, True, reset=True)
    fb = 0.0
    total = settle + cycles
    phase = np.empty(total)
    for k in range(total):
        ref = k * period + amplitude * math.sin(2 * math.pi * freq * k * period)
        phase[k] = fb - k * period
        count, lead = quantiser(fb - ref) if quantiser else tdc(fb - ref, loop.t_lsb)
        fb += loop.n / (loop.n * loop.f_ref + loop.k_fine * (code - lock_code))
        _, code = logic.step(count, lead)
    k = np.arange(settle, total)
    rotation = np.exp(-2j * np.pi * freq * k * period)
    output = np.sum((phase[settle:] - np.mean(phase[settle:])) * rotation)
    reference = np.sum(amplitude * np.sin(2 * np.pi * freq * k * period) * rotation)
    return float(abs(output / reference))


def linear_step(loop, cycles):
    """Time error after a unit phase step with no quantiser or modulator, as a share of the step."""
    errors, codes = np.empty(cycles), np.zeros(cycles)
    theta, integral = 1.0, 0.0
    for k in range(cycles):
        errors[k] = theta
        codes[k] = integral + loop.kp * theta
        integral += loop.ki * theta

        # a code from edge k moves the error at edge k + 2
        if k >= 1:
            theta -= loop.gain * codes[k - 1]
    return errors


def agreement(model, transistors, cycles):
    """rms difference of two unit-step responses over their first cycles, as a share of the step."""
    difference = linear_step(model, cycles) - linear_step(transistors, cycles)
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference)))


def settling(errors, limit=30e-12):
    """Index of the first edge after which every error stays within limit, or None."""
    outside = np.nonzero(np.abs(errors) >= limit)[0]
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return first if first < len(errors) else None


def report(args):
    loop = choose(args.target * 1e6, args.zero_ratio, args.n, args.f_ref * 1e6, args.k_fine * 1e6,
                  args.t_lsb * 1e-12)
    kp_code, ki_code = to_fixed(loop.kp, loop.ki)
    kp_fixed, ki_fixed = from_fixed(kp_code, ki_code)
    fixed = Loop(kp_fixed, ki_fixed, loop.n, loop.f_ref, loop.k_fine, loop.t_lsb)

    print(f"crossover {crossover(loop) / 1e6:.3f} MHz, zero {crossover(loop) / args.zero_ratio / 1e6:.3f} MHz")
    print("| Gain | Real | Fixed point | Code | Error |")
    print("|---|---|---|---|---|")
    print(f"| Kp | {loop.kp:.6f} | Q2.{KP_FRACTION} | {kp_code} | {100 * (kp_fixed / loop.kp - 1):+.3f} % |")
    print(f"| Ki | {loop.ki:.7f} | Q0.{KI_FRACTION} | {ki_code} | {100 * (ki_fixed / loop.ki - 1):+.3f} % |")
    print()

    print(f"| Case | Loop gain | Bandwidth (MHz) | Peaking (dB) | Settling of {args.step:g} ps (cycles) |")
    print("|---|---|---|---|---|")
    cases = [("nominal", fixed),
             ("K_fine +30 %", fixed.scaled(k_fine=1.3)), ("K_fine -30 %", fixed.scaled(k_fine=0.7)),
             ("t_lsb +30 %", fixed.scaled(t_lsb=1.3)), ("t_lsb -30 %", fixed.scaled(t_lsb=0.7))]
    if fixed.n != 8:
        cases.append(("N = 8", Loop(fixed.kp, fixed.ki, 8, fixed.f_ref, fixed.k_fine, fixed.t_lsb)))
    for name, case in cases:
        bandwidth, peaking = response(case)
        settled = settling(simulate(case, args.cycles, args.step * 1e-12))
        print(f"| {name} | {case.gain / fixed.gain:.3f} | {bandwidth / 1e6:.2f} | {peaking:.2f} | "
              f"{'none' if settled is None else settled} |")
    print()

    print("| Agreement window (cycles) | rms difference, loop gain doubled | Largest difference |")
    print("|---|---|---|")
    planned = design(5e6, args.zero_ratio, args.n, args.f_ref * 1e6, args.k_fine * 1e6, args.t_lsb * 1e-12)
    for window in (30, 12):
        rms, largest = agreement(planned, planned.scaled(k_fine=2.0), window)
        print(f"| {window} | {100 * rms:.1f} % | {100 * largest:.1f} % |")
    print()

    print("| Preset error (fine codes) | Settling (cycles) | Largest error, cycles 30 to 39 (ps) |")
    print("|---|---|---|")
    for offset in (-0.5, -0.25, 0.25, 0.5):
        errors = simulate(fixed, args.cycles, args.step * 1e-12, lock_code=32.0 + offset)
        settled = settling(errors)
        print(f"| {offset:+.2f} | {'none' if settled is None else settled} | "
              f"{1e12 * np.max(np.abs(errors[30:40])):.1f} |")


def hold(args):
    """Error held at the end of a tracking run that starts with the preset word on the lock code."""
    kp_code = (KP_NOMINAL * args.gain + 128) >> 8
    ki_code = (KI_NOMINAL * args.gain + 128) >> 8
    kp, ki = from_fixed(kp_code, ki_code)
    lsb = (args.t_lsb or HOLD["t_lsb"] * 1e12) * 1e-12
    loop = Loop(kp, ki, args.n, args.f_ref * 1e6, (args.k_fine or HOLD["k_fine"] / 1e6) * 1e6, lsb)
    late = Quantiser.uniform(args.first_step * 1e-12, lsb).late
    early = Quantiser.uniform(args.first_step_early * 1e-12, lsb).late
    quantiser = Quantiser(late, early, args.flip * 1e-12)
    errors = simulate(loop, args.cycles, args.step * 1e-12, preset=args.preset, quantiser=quantiser)
    tail = errors[-args.tail:]
    print(f"hold_ps = {1e12 * np.mean(tail):.2f}")
    print(f"hold_spread_ps = {1e12 * np.ptp(tail):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="z-domain model of the Paltick loop and its gains")
    parser.add_argument("--hold", action="store_true",
                        help="print the error held over the last cycles of a tracking run instead of the gain tables")
    parser.add_argument("--n", type=int, default=12)
    parser.add_argument("--f-ref", type=float, default=250.0, help="MHz")
    parser.add_argument("--k-fine", type=float, default=None, help="MHz per fine code (1.90, or 1.867 for --hold)")
    parser.add_argument("--t-lsb", type=float, default=None, help="ps (7.56, or 7.46 for --hold)")
    parser.add_argument("--target", type=float, default=7.5, help="closed-loop bandwidth, MHz")
    parser.add_argument("--zero-ratio", type=float, default=6.0)
    parser.add_argument("--step", type=float, default=110.0, help="phase step, ps")
    parser.add_argument("--cycles", type=int, default=None, help="cycles simulated, 200 (tables) or 40 (--hold)")
    parser.add_argument("--gain", type=int, default=HOLD["gain"], help="gain scale (Q4.8), for --hold")
    parser.add_argument("--first-step", type=float, default=HOLD["first_step"] * 1e12,
                        help="time error of the TDC's first step with fb late, ps, for --hold")
    parser.add_argument("--first-step-early", type=float, default=HOLD["first_step_early"] * 1e12,
                        help="the same with fb early, ps, for --hold")
    parser.add_argument("--flip", type=float, default=HOLD["flip"] * 1e12,
                        help="time error at which lead flips, ps, for --hold")
    parser.add_argument("--preset", type=float, default=HOLD["preset"],
                        help="preset word, also the lock code, for --hold")
    parser.add_argument("--tail", type=int, default=16, help="last cycles averaged, for --hold")
    args = parser.parse_args(argv)
    if args.hold:
        args.cycles = args.cycles or 40
        hold(args)
    else:
        args.cycles = args.cycles or 200
        args.k_fine = args.k_fine or K_FINE_TYPICAL / 1e6
        args.t_lsb = args.t_lsb or T_LSB_TYPICAL * 1e12
        report(args)


if __name__ == "__main__":
    main()
