"""The dither tone: the fine word's first-order dithered modulator as built (rtl/dsm1.sv), its
code sequence for a fraction, and the largest line that sequence puts on the DCO's phase.

The DCO runs K_f (dith[n] - x) off its mean for reference cycle n (x the fraction), so its phase
steps by 2 pi K_f T_ref (dith[n] - x) a cycle. A line of the code sequence at offset f with peak
amplitude A (in LSB) is a phase modulation of peak 2 pi K_f T_ref A / (2 sin(pi f T_ref)) rad
(the sum of a held frequency, exact at every offset up to f_ref / 2), whose sideband is
20 log10(peak / 2) dBc. This is the DCO's own tone, before the loop's high-pass takes the part
under its bandwidth down.

The sequence: the accumulator acc (signed), the LFSR x^16 + x^14 + x^13 + x^11 + 1 stepped FW
times a cycle (taps mask 0xB400, seed 0xACE1), v its low FW bits as a signed number; dith = 1 when
acc + frac + v + 1/2 >= 2^FW, and then acc + frac - 2^FW is kept, else acc + frac.
"""

import numpy as np

FW = 8                  # fractional bits of the fine word
LW = 16                 # the LFSR's length
TAPS = 0xB400
SEED = 0xACE1
F_REF = 250e6
RECORD = 1 << 16        # reference cycles a fraction's line is read over (262 us)
FRACTIONS = range(4, 129)   # 4/256 .. 128/256: fractions 1/64 to 1/2


def lfsr_v(cycles, seed=SEED):
    """The dither v (signed FW bits) of each cycle, as the LFSR gives it from its reset state."""
    state = seed or 1
    v = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        low = state & ((1 << FW) - 1)
        v[n] = low - (1 << FW) if low >= 1 << (FW - 1) else low
        for _ in range(FW):
            state = ((state << 1) & ((1 << LW) - 1)) | (bin(state & TAPS).count("1") & 1)
    return v


def dith_sequence(frac, v):
    """dith of each cycle for the fraction frac (0 .. 2^FW - 1) and the dither v of each cycle."""
    if not 0 <= frac < 1 << FW:
        raise ValueError(f"dith_sequence: the fraction {frac} is outside 0 .. {(1 << FW) - 1}")
    acc, out = 0, np.empty(len(v), dtype=np.int64)
    for n, vn in enumerate(v):
        s = acc + frac
        d = 2 * s + 2 * int(vn) + 1 >= 1 << (FW + 1)
        acc = s - (1 << FW) if d else s
        out[n] = d
    return out


def largest_line(d, x, kf_hz, f_ref=F_REF):
    """The largest phase line of the code sequence d (0/1 a cycle) around its mean x: (dBc, offset
    Hz). Read with a flat-top window (its scalloping under 0.01 dB) over the whole record."""
    d = np.asarray(d, dtype=float)
    if d.ndim != 1 or len(d) < 256 or not np.all(np.isfinite(d)):
        raise ValueError("largest_line: the code sequence is missing, shorter than 256 cycles or not finite")
    if not (kf_hz > 0 and f_ref > 0):
        raise ValueError("largest_line: K_f and f_ref must be positive")
    n = len(d)
    k = np.arange(n)
    a = [0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368]   # flat-top
    w = sum((-1) ** i * c * np.cos(2 * np.pi * i * k / n) for i, c in enumerate(a))
    spec = np.abs(np.fft.rfft((d - x) * w)) * 2 / np.sum(w)
    f = np.fft.rfftfreq(n, 1 / f_ref)
    phase = np.zeros_like(spec)
    # from bin 8 on: below it lies the window's own lobe at zero offset
    phase[8:] = 2 * np.pi * kf_hz / f_ref * spec[8:] / (2 * np.sin(np.pi * f[8:] / f_ref))
    i = int(np.argmax(phase))
    return 20 * np.log10(phase[i] / 2), float(f[i])


def worst_tone(kf_hz, fractions=FRACTIONS, cycles=RECORD, seed=SEED):
    """The largest line over the fractions: (dBc, fraction as frac / 2^FW, offset Hz)."""
    v = lfsr_v(cycles, seed)
    worst = None
    for frac in fractions:
        dbc, f = largest_line(dith_sequence(frac, v), frac / (1 << FW), kf_hz)
        if worst is None or dbc > worst[0]:
            worst = (dbc, frac / (1 << FW), f)
    if worst is None:
        raise ValueError("worst_tone: no fraction")
    return worst
