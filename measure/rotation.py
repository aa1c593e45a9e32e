"""Sample-level model of the channel's rotating caps, and the tone figures that follow from it.

Every voltage is taken relative to vref. The channel is periodic with the 12-sample frame of the
phase generator's sample counter: at output sample m the counter is (m + frame) mod 12, where
`frame` is the counter value of the first input sample.
"""
import math
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

FRAME = 12
TAPS = 8
CAPS = 20
SLOTS = 4
READS = 24    # two frames, as a tone segment reads them
AMPLITUDE = 0.5   # volts peak, the tone records' level; a fixed pattern does not scale with it

# COEFFICIENT CAP GROUPS
# (source, tap, rotation size, first cap) as the LINE DECODE of rtl/wt_phasegen.sv assigns them.
# A cap of size s and slot k samples when the counter mod s is k and dumps s - 1 samples later.
GROUPS = [
    ("vin", 0, 1, 0),
    ("vin", 1, 2, 1),
    ("vin", 2, 3, 3),
    ("vin", 3, 4, 6),
    ("even", 4, 2, 10),
    ("even", 5, 3, 12),
    ("even", 6, 4, 15),
    ("odd", 7, 1, 19),
]


def _caps():
    table = []
    for source, tap, size, first in GROUPS:
        for slot in range(size):
            table.append((first + slot, source, tap, size, slot))
    table.sort()
    return [entry[1:] for entry in table]


CAP_TABLE = _caps()   # (source, tap, size, slot) of each cap, by index


def sampling(counter, source):
    """Caps of one source that take their input at this counter value."""
    return [cap for cap, (origin, _, size, slot) in enumerate(CAP_TABLE)
            if origin == source and counter % size == slot]


def dumping(counter):
    """Caps that dump into Cf at this counter value, one a tap."""
    return [cap for cap, (_, _, size, slot) in enumerate(CAP_TABLE)
            if (counter - (size - 1)) % size == slot]


def even_read_slot(counter):
    """E slot read in phase B: written three samples before."""
    return (counter - 3) % SLOTS


@dataclass
class Weights:
    """Gains and offsets of the channel's parts, 1 and 0 when ideal. A cap's charge into an ideal
    Cf gives (cc_gain / 8) * input + cc_offset volts, an E or O slot gives back gain * stored +
    offset, and cf_gain scales the whole sum of bank a (even counter values) or b (odd)."""

    cc_gain: np.ndarray = field(default_factory=lambda: np.ones(CAPS))
    cc_offset: np.ndarray = field(default_factory=lambda: np.zeros(CAPS))
    e_gain: np.ndarray = field(default_factory=lambda: np.ones(SLOTS))
    e_offset: np.ndarray = field(default_factory=lambda: np.zeros(SLOTS))
    o_gain: np.ndarray = field(default_factory=lambda: np.ones(SLOTS))
    o_offset: np.ndarray = field(default_factory=lambda: np.zeros(SLOTS))
    cf_gain: np.ndarray = field(default_factory=lambda: np.ones(2))

    def __post_init__(self):
        sizes = {"cc_gain": CAPS, "cc_offset": CAPS, "e_gain": SLOTS, "e_offset": SLOTS,
                 "o_gain": SLOTS, "o_offset": SLOTS, "cf_gain": 2}
        for name, size in sizes.items():
            value = np.array(getattr(self, name), dtype=float)
            if value.shape != (size,) or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} must hold {size} finite numbers, not {value!r}")
            setattr(self, name, value)

    @classmethod
    def ideal(cls):
        return cls()


# SAMPLE-BY-SAMPLE SIMULATION

def output(weights, x, frame=0):
    """y(m) for m = 7 to len(x) - 1, the samples whose eight taps are all in x.

    x may carry leading batch axes; the last axis is the sample. The elements and caps start
    empty (at vref), which no returned sample sees."""
    x = np.asarray(x, dtype=float)
    count = x.shape[-1]
    if count < TAPS:
        raise ValueError(f"{count} input samples, at least {TAPS} needed")
    batch = x.shape[:-1]
    even_store = np.zeros(batch + (SLOTS,))
    odd_store = np.zeros(batch + (SLOTS,))
    held = np.zeros(batch + (CAPS,))
    y = np.empty(batch + (count,))
    schedule = [(sampling(c, "vin"), sampling(c, "odd"), sampling(c, "even"), dumping(c))
                for c in range(FRAME)]

    for n in range(count):
        counter = (n + frame) % FRAME
        from_vin, from_odd, from_even, dumped = schedule[counter]

        # phase A
        slot = counter % SLOTS
        even_store[..., slot] = x[..., n]
        odd_out = weights.o_gain[slot] * odd_store[..., slot] + weights.o_offset[slot]
        held[..., from_vin] = x[..., n, None]
        held[..., from_odd] = odd_out[..., None]

        # phase B
        read = even_read_slot(counter)
        even_out = weights.e_gain[read] * even_store[..., read] + weights.e_offset[read]
        held[..., from_even] = even_out[..., None]
        odd_store[..., slot] = even_out
        charge = weights.cc_gain[dumped] / TAPS * held[..., dumped] + weights.cc_offset[dumped]
        y[..., n] = weights.cf_gain[counter % 2] * charge.sum(axis=-1)

    return y[..., TAPS - 1:]


# TAP TABLE OF THE FRAME

def frame_taps(weights):
    """Tap weights h[c, tap] and output offset p[c] at each counter value c of the frame, so
    that y(m) = sum over taps of h[c, tap] x(m - tap) + p[c]."""
    h = np.zeros((FRAME, TAPS))
    p = np.zeros(FRAME)
    for counter in range(FRAME):
        bank = weights.cf_gain[counter % 2]
        for cap in dumping(counter):
            source, tap, size, _ = CAP_TABLE[cap]
            gain = weights.cc_gain[cap] / TAPS
            offset = weights.cc_offset[cap]
            taken = (counter - (size - 1)) % FRAME   # counter value when the cap sampled
            if source == "even":
                slot = even_read_slot(taken)
                offset += gain * weights.e_offset[slot]
                gain *= weights.e_gain[slot]
            elif source == "odd":
                odd_slot = taken % SLOTS
                slot = even_read_slot(taken - 4)
                offset += gain * (weights.o_gain[odd_slot] * weights.e_offset[slot] + weights.o_offset[odd_slot])
                gain *= weights.o_gain[odd_slot] * weights.e_gain[slot]
            h[counter, tap] += bank * gain
            p[counter] += bank * offset
    return h, p


def label(multiple):
    """fs8, fs4, 3fs8, fs2, 5fs8, 3fs4 or 7fs8 for multiples 1 to 7 of fs/8."""
    ratio = Fraction(multiple, 8)
    return f"{ratio.numerator if ratio.numerator > 1 else ''}fs{ratio.denominator}"


def tone_terms(weights, multiple, frame=0):
    """(L, M, s) of a unit tone at multiple * fs/8 in the bin of a record of whole frames: the
    bin reads L e^(j phi) + M e^(-j phi) + s for the tone cos(w n + phi) with the record's first
    read at counter value `frame`. The bin is scaled to the tone's peak, as spectrum.bin_value
    scales it. At fs/2 the bin is real, and L = M = h/2 with h the in-phase gain."""
    h, p = frame_taps(weights)
    counters = np.arange(FRAME)
    omega = 2 * math.pi * multiple / 8
    response = h @ np.exp(-1j * omega * np.arange(TAPS))          # H_c(w)
    if 2 * multiple == 8:
        in_phase = response.real.mean()
        pattern = (-1) ** frame * np.mean(p * (-1.0) ** counters)
        return in_phase / 2, in_phase / 2, complex(pattern)
    image = np.conj(response)                                     # H_c(-w)
    direct = response.mean()
    mirrored = np.exp(2j * omega * frame) * np.mean(image * np.exp(-2j * omega * counters))
    pattern = 0j
    if multiple % 2 == 0:
        pattern = 2 * np.exp(1j * omega * frame) * np.mean(p * np.exp(-1j * omega * counters))
    return complex(direct), complex(mirrored), complex(pattern)


def worst_over_phase(direct, mirrored, pattern):
    """max over phi of |L e^(j phi) + M e^(-j phi) + s|.

    |.|^2 is K + 2 Re(P z^2) + 2 Re(Q z) on z = e^(j phi), with P = L conj(M) and
    Q = L conj(s) + conj(M) s, so its extremes are among the roots of
    2P z^4 + Q z^3 - conj(Q) z - 2 conj(P), taken onto the unit circle."""
    product = direct * np.conj(mirrored)
    cross = direct * np.conj(pattern) + np.conj(mirrored) * pattern
    roots = np.roots([2 * product, cross, 0, -np.conj(cross), -2 * np.conj(product)])
    candidates = [1.0 + 0j, 1j, -1.0 + 0j, -1j]
    candidates += [root / abs(root) for root in roots if abs(root) > 0]
    return max(abs(direct * z + mirrored / z + pattern) for z in candidates)


def dc_gain(weights):
    h, _ = frame_taps(weights)
    return h.sum(axis=1).mean()


def offset(weights):
    """Mean output over the frame for an input at vref, volts."""
    return frame_taps(weights)[1].mean()


def figures(weights, amplitude=AMPLITUDE):
    """Rejection of each multiple of fs/8 against the DC gain for a tone of `amplitude` volts
    peak, worst over tone phase and frame, with the DC gain and the output offset, as
    "name": value."""
    gain = dc_gain(weights)
    result = {}
    for multiple in range(1, 8):
        worst = 0.0
        for frame in range(FRAME):
            direct, mirrored, pattern = tone_terms(weights, multiple, frame)
            worst = max(worst, worst_over_phase(amplitude * direct, amplitude * mirrored, pattern))
        result[f"rejection_{label(multiple)}_db"] = _db(abs(gain) * amplitude, worst)
    result["gain_db"] = _db(abs(gain))
    result["offset_mv"] = 1000 * float(offset(weights))
    return result


def brute_force(weights, phases=720, reads=READS, amplitude=AMPLITUDE):
    """figures() by simulation: every frame, `phases` tone phases, the bin of `reads` outputs."""
    if reads % FRAME:
        raise ValueError(f"{reads} reads do not cover whole frames")
    n = np.arange(TAPS - 1 + reads)
    m = n[TAPS - 1:]
    silent = np.mean([output(weights, np.zeros(n.size), frame) for frame in range(FRAME)])
    gain = np.mean([output(weights, np.ones(n.size), frame) for frame in range(FRAME)]) - silent
    angle = np.linspace(0, 2 * math.pi, phases, endpoint=False)[:, None]

    result = {}
    for multiple in range(1, 8):
        omega = 2 * math.pi * multiple / 8
        worst = 0.0
        for frame in range(FRAME):
            y = output(weights, amplitude * np.cos(omega * n + angle), frame)
            if 2 * multiple == 8:
                value = np.mean(y * (-1.0) ** m, axis=-1)
            else:
                value = 2 * np.mean(y * np.exp(-1j * omega * m), axis=-1)
            worst = max(worst, np.abs(value).max())
        result[f"rejection_{label(multiple)}_db"] = _db(abs(gain) * amplitude, worst)
    result["gain_db"] = _db(abs(gain))
    result["offset_mv"] = 1000 * float(silent)
    return result


def _db(value, reference=1.0):
    """20 log10(value / reference), infinite for a reference of zero."""
    return math.inf if reference == 0 else 20 * math.log10(value / reference)
