#==============================================================================
# converter.py: behavioural model of the balanced-swap cyclic converter
#==============================================================================

from dataclasses import dataclass, replace

import numpy as np

BITS = 10
CODES = 1 << BITS
FULL_SCALE = 0.4
OVERDRIVE = 8


#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Error terms of one converter, all in volts or as ratios."""

    epsilon:          float = 0.0    # (CA - CB) / (CA + CB)
    epsilon_negative: float = None   # (CC - CD) / (CC + CD), defaults to epsilon
    pair_asymmetry:   float = 0.0    # |R-| / R+ - 1 after the pairs reach vg
    ref_gain:         float = 1.0    # |R(k)| / (Vr / 2^k) of the halved references
    gain_pos:         float = 1.0    # read gain of +R in an add
    gain_neg:         float = 1.0    # read gain of -R in a subtract
    gain_res:         float = 1.0    # gain with which a parked residue comes back
    first_read:       float = 0.0    # first read from C1 less Va - gain_neg R(1)
    step_error:       float = 0.0    # constant d added by every later read
    leak_drift:       float = 0.0    # drift that leakage adds to every later read
    halving_offset:   float = 0.0    # level that the halvings in the bits leave on a pair at zero R
    gain:             float = np.inf # op-amp DC gain in the read
    settling:         float = 0.0    # unsettled share of each read step
    threshold:        float = 0.0    # comparator threshold after auto-zero
    noise:            float = 0.0    # rms noise added to each read
    swap:             bool  = True   # halving capacitors trade roles every bit
    full_scale:       float = FULL_SCALE
    seed:             int   = 1

    def negative_epsilon(self):
        return self.epsilon if self.epsilon_negative is None else self.epsilon_negative


IDEAL = Parameters()


#------------------------------------------------------------------------------
# Halving
#------------------------------------------------------------------------------

def halving_ratios(epsilon, first_source, swap=True):
    """Ratio R(h) / R(h - 1) for halvings 1 to BITS of one pair.

    The source of halving h is the first capacitor when h + first_source is
    odd, so pass A starts a pair with its first capacitor and pass B with its
    second one.
    """
    ratios = []
    for h in range(1, BITS + 1):
        source_is_first = (h + first_source) % 2 == 1 or not swap
        ratios.append((1 + epsilon) / 2 if source_is_first else (1 - epsilon) / 2)
    return np.array(ratios)


def halve(first, ratios, offset):
    """R(1) to R(BITS) of one pair, signed.

    R(h) = ratio(h) (R(h - 1) + offset) for the halvings in the bits, h >= 2
    """
    values = [first]
    for ratio in ratios[1:]:
        values.append(ratio * (values[-1] + offset))
    return np.array(values)


def references(parameters, passes):
    """Magnitudes of R(1) to R(BITS) on the positive and negative pairs.

    The halving offset has one sign on both pairs, so it shortens |R+| and
    lengthens |R-|, and every read then carries it like a constant.
    """
    p = parameters
    first_source = 0 if passes == 0 else 1
    if not p.swap:
        first_source = 0
    vr = p.ref_gain * p.full_scale
    positive_ratios = halving_ratios(p.epsilon, first_source, p.swap)
    negative_ratios = halving_ratios(p.negative_epsilon(), first_source, p.swap)
    positive = halve(vr * positive_ratios[0], positive_ratios, p.halving_offset)
    negative = -halve(-vr * negative_ratios[0] * (1 + p.pair_asymmetry), negative_ratios,
                      p.halving_offset)
    return positive, negative


#------------------------------------------------------------------------------
# One pass
#------------------------------------------------------------------------------

def convert_pass(va, parameters, passes, rng=None):
    """Bits of one pass for the inputs va (volts above vcm), most significant first.

    Vt(1)   = a (Va - gain_neg R(1)) + first_read
    bit(k)  = 1 if Vt(k) >= threshold,  s(k) = 2 bit(k) - 1
    Vt(k+1) = a (gain_res Vt(k) - s(k) g(s) R(k+1)) + step_error + leak_drift
    g(s)    = gain_neg for a subtract (s = 1), gain_pos for an add (s = -1)
    a       = (1 - settling) / (1 + 1/A)

    R(k) is the magnitude on the pair that step k reads, and every read adds
    noise. The first read takes R(1) from the negative pair through the same
    read path as a later subtract, so it carries gain_neg too, and equal read
    gains then only scale the code.
    """
    p = parameters
    va = np.atleast_1d(np.asarray(va, dtype=float))
    positive, negative = references(p, passes)
    a = (1 - p.settling) / (1 + 1 / p.gain)

    def noise():
        if p.noise > 0:
            return rng.normal(0.0, p.noise, size=va.shape)
        return 0.0

    vt = a * (va - p.gain_neg * negative[0]) + p.first_read + noise()
    bits = np.zeros((BITS, va.size), dtype=int)
    for k in range(BITS):
        bits[k] = vt >= p.threshold
        if k + 1 < BITS:
            s = 2 * bits[k] - 1
            read = np.where(s > 0, p.gain_neg * negative[k + 1], p.gain_pos * positive[k + 1])
            vt = a * (p.gain_res * vt - s * read) + p.step_error + p.leak_drift + noise()
    return bits


def pass_code(bits):
    weights = 1 << np.arange(BITS - 1, -1, -1)
    return weights @ bits


#------------------------------------------------------------------------------
# Two passes
#------------------------------------------------------------------------------

def combine(code_a, code_b):
    """dout and the averaged code, as the sequencer forms them."""
    dout = code_a + code_b
    return dout, np.minimum(CODES - 1, (dout + 1) >> 1)


def convert_many(fractions, parameters=IDEAL):
    """Pass codes A and B for inputs given as fractions of full scale."""
    p = parameters
    rng = np.random.default_rng(p.seed)
    va = np.asarray(fractions, dtype=float) * p.full_scale
    code_a = pass_code(convert_pass(va, p, 0, rng))
    code_b = pass_code(convert_pass(va, p, 1, rng))
    return code_a, code_b


def convert(fraction, epsilon=0.0, **terms):
    """Pass codes (A, B) of one input given as a fraction of full scale."""
    parameters = replace(IDEAL, epsilon=epsilon, **terms)
    code_a, code_b = convert_many([fraction], parameters)
    return int(code_a[0]), int(code_b[0])


def code_of(fraction, parameters=IDEAL):
    code_a, code_b = convert_many([fraction], parameters)
    return int(combine(code_a, code_b)[1][0])


#------------------------------------------------------------------------------
# Linearity
#------------------------------------------------------------------------------

@dataclass
class Linearity:
    dnl:           np.ndarray
    inl:           np.ndarray
    missing_codes: int

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))


def ramp_linearity(parameters=IDEAL, points_per_code=16, rounding=True):
    """DNL and INL from a histogram of a full ramp, end codes excluded.

    The ramp runs OVERDRIVE codes past both ends of the input range, so that
    an offset of the transfer curve cannot push an end code out of the ramp
    and count as a missing code. With rounding the averaged code is
    (dout + 1) >> 1, without it dout >> 1.
    """
    points = (CODES + 2 * OVERDRIVE) * points_per_code
    fractions = (np.arange(points) + 0.5) / (CODES * points_per_code) - OVERDRIVE / CODES
    code_a, code_b = convert_many(fractions, parameters)
    dout = code_a + code_b
    code = np.minimum(CODES - 1, (dout + 1) >> 1) if rounding else dout >> 1
    hits = np.bincount(code, minlength=CODES)[1:CODES - 1]
    dnl = hits / points_per_code - 1
    inl = np.cumsum(dnl)
    return Linearity(dnl=dnl, inl=inl - np.mean(inl), missing_codes=int(np.sum(hits == 0)))
