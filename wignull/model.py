import math

import numpy as np

SOURCE_OHM = 100.0  # differential RF source
SAR_BITS = 6  # magnitude bits below the sign


class ModelError(ValueError):
    """Block-run figures that are missing, garbled or cannot make a model figure."""


# LO CYCLE

def first_harmonic(samples):
    """Fundamental of a quantity sampled at equally spaced LO phases, as a complex peak amplitude.

    A commutator of gain +G for half a cycle and -G for the other gives 4G/pi.
    """
    samples = _finite(samples, "LO-cycle samples")
    if samples.ndim != 1 or samples.size < 4:
        raise ModelError(f"{samples.size} phases cannot resolve the LO fundamental")
    phase = 2 * np.pi * np.arange(samples.size) / samples.size
    return complex(2 * np.mean(samples * np.exp(-1j * phase)))


# CONVERSION GAIN

def switching_efficiency(transimpedance, load):
    """eta: the quad's IF volts per amp of differential RF current over an ideal commutator's (2/pi) R.

    transimpedance: differential IF amplitude over the differential RF current fed to the quad's
    sources; load: the IF load, differential half, at the same IF, from the load nodes to the pins.
    """
    return _positive(transimpedance, "transimpedance") / (2 / math.pi * _positive(load, "load"))


def conversion_gain(port_to_gate, gm, eta, load):
    """Gc = H gm (2/pi) eta |Z_IF|, differential IF over RF port voltage.

    H: RF port to gm gates; gm: the pair's differential transconductance with its drains held;
    eta: the quad's switching efficiency, RF loss at its sources included; |Z_IF|: the IF load,
    differential half, at the IF, from the load nodes to the pins.
    """
    for value, name in ((port_to_gate, "port_to_gate"), (gm, "gm"), (eta, "eta"), (load, "load")):
        _positive(value, name)
    return port_to_gate * gm * (2 / math.pi) * eta * load


def flicker_ratio(dynamic, frozen):
    """A switch gate's DC transfer to the IF with the LO running over the frozen-phase average of it."""
    for value, name in ((dynamic, "dynamic"), (frozen, "frozen")):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value != 0):
            raise ModelError(f"{name} transfer must be a nonzero finite number, got {value!r}")
    if (dynamic > 0) != (frozen > 0):
        raise ModelError(f"the transfers {dynamic:g} and {frozen:g} disagree in sign")
    return dynamic / frozen


def admittance_network(low, high, frequency):
    """(G, R, C) of a network that takes the admittance `low` at a low frequency and `high` (S,
    complex) at `frequency` (Hz): a conductance G, the real part of `low`, beside a capacitance C
    and a resistance R behind a DC block. C may come out negative, as between two nodes that also
    see more capacitance to ground; R is infinite where the real part does not rise.
    """
    frequency = _positive(frequency, "frequency")
    conductance = float(np.real(low))
    rest = complex(high) - conductance
    if not (math.isfinite(conductance) and math.isfinite(abs(rest))):
        raise ModelError(f"admittances {low!r} and {high!r} must be finite")
    if rest.real < -1e-3 * abs(complex(high)):
        raise ModelError(f"the conductance falls from {conductance:g} S to {complex(high).real:g} S at {frequency:g} Hz, "
                         "which a resistor behind a DC block cannot give")
    resistance = 1 / rest.real if rest.real > 0 else math.inf
    return conductance, resistance, rest.imag / (2 * math.pi * frequency)


def db(ratio):
    return 20 * math.log10(_positive(ratio, "ratio"))


def gain_error(model_db, transistor_db):
    """Magnitude (dB) of the model's gain less that of the transistors, whichever is larger."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise ModelError(f"gains must be finite, got {model_db!r} and {transistor_db!r}")
    return abs(model_db - transistor_db)


# THIRD-ORDER DISTORTION

def odd_coefficients(inputs, outputs):
    """b1 and b3 of outputs = b1 u + b3 u^3 + b5 u^5 by least squares over inputs paired with their negatives.

    Even terms, and any offset, drop out of (y(u) - y(-u))/2.
    """
    inputs = _finite(inputs, "inputs")
    outputs = _finite(outputs, "outputs")
    if inputs.shape != outputs.shape:
        raise ModelError(f"{inputs.size} inputs for {outputs.size} outputs")
    positive = inputs[inputs > 0]
    odd = []
    for value in positive:
        match = np.flatnonzero(np.isclose(inputs, -value, rtol=1e-9, atol=0))
        if match.size != 1:
            raise ModelError(f"input {value:g} has no single negative partner")
        odd.append((outputs[inputs == value][0] - outputs[match[0]]) / 2)
    if len(odd) < 3:
        raise ModelError(f"{len(odd)} input pairs cannot fit three odd terms")
    basis = np.column_stack([positive, positive**3, positive**5])
    (b1, b3, _), *_ = np.linalg.lstsq(basis, np.array(odd), rcond=None)
    return float(b1), float(b3)


def iip3_amplitude(b1, b3):
    """Peak input at which the extrapolated IM3 of two equal tones meets the fundamental: sqrt(4/3 |b1/b3|)."""
    if not (math.isfinite(b1) and math.isfinite(b3)) or b1 == 0 or b3 == 0:
        raise ModelError(f"IIP3 needs finite nonzero b1 and b3, got {b1!r} and {b3!r}")
    return math.sqrt(4 / 3 * abs(b1 / b3))


def mixer_iip3_amplitude(b1_by_phase, b3_by_phase):
    """Gate IIP3 of the commutated gm pair: both terms pass the quad through their own LO fundamental."""
    return iip3_amplitude(abs(first_harmonic(b1_by_phase)), abs(first_harmonic(b3_by_phase)))


def available_dbm(gate_amplitude, port_to_gate, port_over_emf, resistance=SOURCE_OHM):
    """Available power (dBm) of the source whose tone gives `gate_amplitude` (V peak, differential) at the gates."""
    gate_amplitude = _positive(gate_amplitude, "gate_amplitude")
    emf = gate_amplitude / _positive(port_to_gate, "port_to_gate") / _positive(port_over_emf, "port_over_emf")
    return 10 * math.log10(emf**2 / (8 * _positive(resistance, "resistance")) / 1e-3)


# OFFSET BEFORE TRIM

def mean_slope(swing, steering, amplitude):
    """<s'> over an LO cycle v = A sin(theta), from the steering s(v) sampled on a rising half cycle.

    <s'> = (1/pi) integral of s'(v) / sqrt(A^2 - v^2) dv, summed over the steps of s. An ideal
    switch gives 2/(pi A).
    """
    swing = _finite(swing, "swing")
    steering = _finite(steering, "steering")
    amplitude = _positive(amplitude, "amplitude")
    if swing.shape != steering.shape or swing.size < 3:
        raise ModelError("steering needs at least three samples, one for each swing")
    if np.any(np.diff(swing) <= 0) or swing[0] < -amplitude * (1 + 1e-9) or swing[-1] > amplitude * (1 + 1e-9):
        raise ModelError("swings must rise strictly within the LO amplitude")
    middle = (swing[1:] + swing[:-1]) / 2
    weight = 1 / np.sqrt(amplitude**2 - middle**2)
    return float(np.sum(np.diff(steering) * weight) / math.pi)


def offset_sigmas(load_current, load_ohm, load_sigma, switch_transfer, switch_sigma, gm, gm_sigma, slope):
    """Sigmas (V) of the IF offset from the loads, the quad and the gm pair.

    load_current, load_sigma: the DC current and relative sigma of one load resistor, or sequences
    of them for resistors in parallel on each IF node, whose errors add in power, each weighted by
    its current. load_ohm: the IF load, all of them in parallel. switch_transfer: IF volts per volt of DC on
    one switch gate with the LO running, which a threshold error of that switch is. switch_sigma,
    gm_sigma: threshold sigma (V) of one switch and one gm device. The four switches add. The gm
    pair's DC imbalance is chopped to the LO by the quad and reaches DC only through a switch
    pair's own imbalance, with the mean steering slope <s'>, so its term is a product of both.
    """
    load_current = np.atleast_1d(_finite(load_current, "load_current")).astype(float)
    load_sigma = np.atleast_1d(_finite(load_sigma, "load_sigma")).astype(float)
    if load_current.shape != load_sigma.shape or load_current.ndim != 1:
        raise ModelError(f"{load_current.size} load currents for {load_sigma.size} load sigmas")
    if not np.all(load_current > 0) or not np.all(load_sigma >= 0):
        raise ModelError("load currents must be positive and load sigmas not negative")
    for value, name in ((load_ohm, "load_ohm"), (switch_transfer, "switch_transfer"), (slope, "slope"), (gm, "gm")):
        _positive(value, name)
    for value, name in ((switch_sigma, "switch_sigma"), (gm_sigma, "gm_sigma")):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} must be finite and not negative, got {value!r}")
    pair_switch = math.sqrt(2) * switch_sigma
    loads = load_ohm * math.sqrt(2) * float(np.sqrt(np.sum((load_current * load_sigma) ** 2)))
    quad = 2 * switch_transfer * switch_sigma
    gm_pair = load_ohm * gm * math.sqrt(2) * gm_sigma * slope * pair_switch
    return loads, quad, gm_pair


def total_sigma(*sigmas):
    return math.sqrt(sum(sigma**2 for sigma in sigmas))


# CALIBRATION

def sar_search(offset, comparator, steps):
    """The SAR search of cal_sar on an IF offset (V), with the comparator's offset and each bit's step (V).

    The comparator says 1 while the IF offset plus its own is positive. The first decision at code
    zero sets the sign bit, the magnitude starts at its MSB, and each later decision keeps the bit
    under test while the sign still agrees, then tries the next bit down. Returns (sign, magnitude,
    IF offset left).
    """
    steps = _finite(steps, "DAC steps")
    if steps.shape != (SAR_BITS,):
        raise ModelError(f"{steps.size} DAC steps for {SAR_BITS} bits")

    def left(sign, magnitude):
        trim = sum(steps[bit] for bit in range(SAR_BITS) if magnitude >> bit & 1)
        return offset - trim if sign else offset + trim

    sign = int(offset + comparator > 0)
    magnitude = 1 << (SAR_BITS - 1)
    for bit in range(SAR_BITS - 1, -1, -1):
        probe = 1 << bit
        same = int(left(sign, magnitude) + comparator > 0) == sign
        if not same:
            magnitude &= ~probe
        if bit:
            magnitude |= probe >> 1
    return sign, magnitude, left(sign, magnitude)


def calibration_yield(offset_sigma, comparator_sigma, steps, step_sigmas, limit, draws, seed):
    """Share (%) of mismatch draws whose IF offset after the search is within `limit` (V), and the worst left.

    Each draw takes the offset before trim, the comparator's offset and each bit's step error
    from normal distributions of the sigmas given (step_sigmas relative to each step).
    """
    steps = _finite(steps, "DAC steps")
    step_sigmas = _finite(step_sigmas, "DAC step sigmas")
    if steps.shape != (SAR_BITS,) or step_sigmas.shape != (SAR_BITS,):
        raise ModelError(f"DAC steps and their sigmas need {SAR_BITS} bits each")
    if draws < 1:
        raise ModelError(f"draws must be positive, got {draws!r}")
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0, offset_sigma, draws)
    comparators = generator.normal(0, comparator_sigma, draws)
    errors = generator.normal(0, 1, (draws, SAR_BITS)) * step_sigmas
    left = np.array([sar_search(offsets[index], comparators[index], steps * (1 + errors[index]))[2]
                     for index in range(draws)])
    return 100 * float(np.mean(np.abs(left) <= limit)), float(np.max(np.abs(left)))


# CHECKS

def _finite(values, name):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} must be finite numbers, got {values!r}")
    return values


def _positive(value, name):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)
