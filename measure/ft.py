#!/usr/bin/env python3
"""fT of a two-port from its S-parameters, by the -20 dB/decade line of |H21|."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np
import skrf

SLOPE = -20.0        # dB/decade of a single-pole current gain
SLOPE_BAND = 1.0     # dB/decade either side of SLOPE
FLOOR = 1.0          # least |H21| that a fitted point may have
MIN_POINTS = 5
MIN_SPAN = 0.3       # decades


class FtError(ValueError):
    """The file or its data cannot give an fT."""


@dataclass
class Fit:
    ft: float          # Hz
    start: float       # Hz, first fitted point
    stop: float        # Hz, last fitted point
    slope: float       # dB/decade of the fitted line
    points: int


def h21(s):
    """Short-circuit current gain from S-parameters of shape (n, 2, 2), equal real Z0."""
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    return -2 * s21 / ((1 - s11) * (1 + s22) + s12 * s21)


def _check_rows(path):
    # scikit-rf reads the data as one flat list of numbers, so a short row
    # followed by a long one passes. Check every row here first.
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise FtError(f"{path}: cannot read ({exc})") from None

    options = 0
    rows = 0
    previous = -math.inf
    for number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            options += 1
            words = text[1:].upper().split()
            if set(words) & {"Y", "Z", "H", "G"}:
                raise FtError(f"{path}:{number}: only S-parameters are read")
            continue
        if text.startswith("["):
            raise FtError(f"{path}:{number}: Touchstone 2.0 keywords are not read")
        if options == 0:
            raise FtError(f"{path}:{number}: data before the option line")
        words = text.split()
        if len(words) != 9:
            raise FtError(f"{path}:{number}: {len(words)} numbers, a two-port row has 9")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FtError(f"{path}:{number}: not a number in '{text}'") from None
        if not all(math.isfinite(value) for value in values):
            raise FtError(f"{path}:{number}: NaN or infinite value")
        if values[0] <= previous:
            raise FtError(
                f"{path}:{number}: frequency does not rise, and Touchstone 1.x "
                "reads the rows from here on as noise data"
            )
        previous = values[0]
        rows += 1

    if options != 1:
        raise FtError(f"{path}: {options} option lines, expected 1")
    if rows == 0:
        raise FtError(f"{path}: no data rows")
    return rows


def read_touchstone(path):
    """Frequencies (Hz, rising) and S-parameters (n, 2, 2) of a .s2p file."""
    if not os.path.isfile(path):
        raise FtError(f"{path}: no such file")
    if not path.lower().endswith(".s2p"):
        raise FtError(f"{path}: not a two-port file (.s2p)")
    rows = _check_rows(path)

    try:
        network = skrf.Network(path)
    except Exception as exc:
        raise FtError(f"{path}: unreadable Touchstone ({exc})") from None
    if network.nports != 2:
        raise FtError(f"{path}: {network.nports}-port data, expected 2")
    if len(network.f) != rows:
        raise FtError(f"{path}: {len(network.f)} frequencies read from {rows} rows")

    z0 = network.z0
    if not np.allclose(z0, z0[0, 0]) or abs(z0[0, 0].imag) > 0 or z0[0, 0].real <= 0:
        raise FtError(f"{path}: ports need one real reference impedance")

    freq = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise FtError(f"{path}: NaN or infinite value")
    if np.any(freq <= 0):
        raise FtError(f"{path}: frequencies must be positive")

    return freq, s


def _runs(mask):
    """(first, last) index pairs of the True runs in mask."""
    runs = []
    start = None
    for index, flag in enumerate(mask):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(mask) - 1))
    return runs


def ft_from_h21(freq, gain):
    """Fit the widest -20 dB/decade run of |gain| and extrapolate it to 0 dB."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if freq.shape != gain.shape or freq.ndim != 1:
        raise FtError("frequency and H21 must be matching 1-D arrays")
    if len(freq) < MIN_POINTS:
        raise FtError(f"{len(freq)} frequencies, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise FtError("NaN or infinite value in the data")
    if np.any(freq <= 0):
        raise FtError("frequencies must be positive")

    order = np.argsort(freq, kind="stable")
    freq, gain = freq[order], gain[order]
    if np.any(np.diff(freq) == 0):
        raise FtError("repeated frequency")

    # local slope in dB/decade
    magnitude = np.abs(gain)
    x = np.log10(freq)
    with np.errstate(divide="ignore", invalid="ignore"):
        y = 20 * np.log10(magnitude)
        slope = np.gradient(y, x)
    usable = np.isfinite(y) & np.isfinite(slope)
    usable &= np.abs(slope - SLOPE) <= SLOPE_BAND
    usable &= magnitude > FLOOR

    # widest run in decades, then the one with more points, then the lower one
    candidates = [
        (first, last) for first, last in _runs(usable)
        if last - first + 1 >= MIN_POINTS and x[last] - x[first] >= MIN_SPAN
    ]
    if not candidates:
        raise FtError(
            f"no -20 dB/decade part of |H21| above {FLOOR:g} with {MIN_POINTS} "
            f"points over {MIN_SPAN:g} decades (slopes within +/-{SLOPE_BAND:g} dB/decade)"
        )
    first, last = max(
        candidates,
        key=lambda run: (x[run[1]] - x[run[0]], run[1] - run[0], -run[0]),
    )

    # line fit and extrapolation to 0 dB
    fitted = slice(first, last + 1)
    line_slope, intercept = np.polyfit(x[fitted], y[fitted], 1)
    if line_slope >= 0:
        raise FtError("fitted |H21| line does not fall")
    return Fit(
        ft=float(10 ** (-intercept / line_slope)),
        start=float(freq[first]),
        stop=float(freq[last]),
        slope=float(line_slope),
        points=last - first + 1,
    )


def ft_from_touchstone(path):
    freq, s = read_touchstone(path)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = h21(s)
    if not np.all(np.isfinite(gain)):
        raise FtError(f"{path}: H21 is infinite or undefined at some frequency")
    try:
        return ft_from_h21(freq, gain)
    except FtError as exc:
        raise FtError(f"{path}: {exc}") from None


def main(argv):
    if len(argv) > 2:
        print("ft: error: usage: ft.py [FILE.s2p]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ft: error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "ft.s2p")

    try:
        fit = ft_from_touchstone(path)
    except FtError as exc:
        print(f"ft: error: {exc}", file=sys.stderr)
        return 1
    print(f"ft_ghz = {fit.ft / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
