#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class RawFileError(ValueError):
    pass


class MeasureError(ValueError):
    pass


# RAW FILES

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "option", "offset", "dimensions"}
KNOWN_FLAGS = {"real", "complex", "padded", "log", "double", "forward"}


@dataclass
class RawPlot:
    title: str
    date: str
    plotname: str
    names: list
    types: list
    data: np.ndarray  # points x variables, complex when the plot is
    path: str
    index: int

    @property
    def is_complex(self):
        return np.iscomplexobj(self.data)

    @property
    def scale(self):
        return self.vector(self.names[0])

    def has(self, name):
        return self._column(name) is not None

    def vector(self, name):
        column = self._column(name)
        if column is None:
            raise MeasureError(
                f"{self.path}: plot {self.index} ({self.plotname}) has no vector "
                f"'{name}'; it has {', '.join(self.names)}")
        values = self.data[:, column]
        if column == 0 and self.is_complex:
            return values.real.copy()
        return values.copy()

    def _column(self, name):
        # ngspice wraps saved device quantities as v(@...) or i(@...) when it writes them.
        lowered = [entry.lower() for entry in self.names]
        for candidate in (name, f"v({name})", f"i({name})"):
            if candidate in self.names:
                return self.names.index(candidate)
            if candidate.lower() in lowered:
                return lowered.index(candidate.lower())
        return None


def _checked_header(plot, path, index):
    """Header fields of one plot, after the checks spicelib leaves out."""
    lines = plot.header
    if any("\ufffd" in line or any(ord(char) < 32 and char != "\t" for char in line)
           for line in lines):
        raise RawFileError(f"{path}: plot {index}: non-text bytes in the header")
    if "Variables:" not in lines:
        raise RawFileError(f"{path}: plot {index}: header has no variable list")
    variables = lines.index("Variables:")

    fields = {}
    for line in lines[:variables]:
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if not separator or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: plot {index}: garbled header line '{line[:60]}'")
        fields[key] = value.strip()

    declared = plot.nVariables
    listed = len(lines) - variables - 2  # between Variables: and Binary: or Values:
    if listed != declared or len(plot.get_trace_names()) != declared:
        raise RawFileError(
            f"{path}: plot {index}: header declares {declared} variables and lists {listed}")

    flags = set(fields.get("flags", "").lower().split())
    unknown = flags - KNOWN_FLAGS
    if unknown:
        raise RawFileError(f"{path}: plot {index}: unsupported flags {sorted(unknown)}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: plot {index}: flags must name real or complex")
    return fields, "complex" in flags


def _plot_from(plot, path, index):
    fields, is_complex = _checked_header(plot, path, index)
    names = plot.get_trace_names()
    plot.read_trace_data(names)
    traces = [plot.get_trace(name) for name in names]
    types = [(trace.whattype.split() or [""])[0] for trace in traces]

    columns = [np.asarray(trace.get_wave()) for trace in traces]
    if any(column.shape != (plot.nPoints,) for column in columns):
        raise RawFileError(f"{path}: plot {index}: a trace is not {plot.nPoints} points long")
    data = np.column_stack(columns).astype(complex if is_complex else float)
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: plot {index}: non-finite values")
    return RawPlot(fields.get("title", ""), fields.get("date", ""), plot.get_plot_name(),
                   names, types, data, path, index)


def _binary_size(plot):
    # spicelib decodes the header a byte at a time, so each character stands for one byte.
    width = 16 if "complex" in [flag.lower() for flag in plot.flags] else 8
    return sum(len(line) + 1 for line in plot.header) + plot.nPoints * plot.nVariables * width


def read_raw(path):
    path = str(path)
    blob = Path(path).read_bytes()
    if not blob.strip():
        raise RawFileError(f"{path}: empty raw file")

    # spicelib raises KeyError for a header field it needs, ValueError for a number it
    # cannot read and SpiceReadException for the rest. It skips a trailing plot whose
    # header never reaches its data, so the file must hold exactly the bytes (binary) or
    # value lines (ascii) that the headers declare.
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        plots = [_plot_from(plot, path, index) for index, plot in enumerate(raw.plots)]
    except RawFileError:
        raise
    except KeyError as error:
        raise RawFileError(f"{path}: garbled header, no {error} field") from None
    except (SpiceReadException, ValueError) as error:
        raise RawFileError(f"{path}: {error}") from None

    if not plots:
        raise RawFileError(f"{path}: no plot found")
    kinds = {plot.raw_type for plot in raw.plots}
    if kinds == {"binary:"}:
        size = sum(_binary_size(plot) for plot in raw.plots)
        if size != len(blob):
            raise RawFileError(f"{path}: {len(blob)} bytes where the headers need {size}")
    elif kinds == {"values:"}:
        lines = sum(1 for line in blob.splitlines() if line.strip())
        need = sum(len(plot.header) + plot.nPoints * plot.nVariables for plot in raw.plots)
        if lines != need:
            raise RawFileError(f"{path}: {lines} lines where the headers need {need}")
    else:
        raise RawFileError(f"{path}: binary and ascii plots in one file")
    return plots


def frequency_plots(plots, vector):
    return [candidate for candidate in plots
            if candidate.types[0] == "frequency" and candidate.has(vector)]


def select_plot(plots, vector, plot=None):
    if plot is not None:
        matches = [candidate for candidate in plots if str(candidate.index) == str(plot)]
        matches = matches or [candidate for candidate in plots
                              if candidate.plotname.lower() == str(plot).lower()]
        if len(matches) != 1:
            raise MeasureError(f"{len(matches)} plots in {plots[0].path} match '{plot}'")
        return matches[0]
    holders = frequency_plots(plots, vector)
    if not holders:
        raise MeasureError(f"no frequency plot in {plots[0].path} has vector '{vector}'")
    if len(holders) > 1:
        raise MeasureError(
            f"{len(holders)} plots in {plots[0].path} have '{vector}'; choose one with --plot")
    return holders[0]


# FREQUENCY RESPONSE

def _response(freq, response):
    freq = np.real(np.asarray(freq)).astype(float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("frequency and response must be vectors of equal length")
    if len(freq) < 2:
        raise MeasureError("a response needs at least two points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return freq, response, 20 * np.log10(magnitude)


def _interpolate_log(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(at), np.log10(freq), values))


def _crossing_log(f1, g1, f2, g2, level):
    fraction = (level - g1) / (g2 - g1)
    return 10 ** (math.log10(f1) + fraction * (math.log10(f2) - math.log10(f1)))


def gain_db(freq, response, at):
    freq, response, gain = _response(freq, response)
    return _interpolate_log(freq, gain, at)


def _corner(freq, response, reference, drop_db, upward):
    freq, response, gain = _response(freq, response)
    level = _interpolate_log(freq, gain, reference) - drop_db
    last_f, last_g = reference, level + drop_db
    points = zip(freq, gain) if upward else zip(freq[::-1], gain[::-1])
    for f, g in points:
        if (f <= reference) if upward else (f >= reference):
            continue
        if g < level:
            return _crossing_log(last_f, last_g, f, g, level)
        last_f, last_g = f, g
    side, bound = ("above", f"up to {freq[-1]:g}") if upward else ("below", f"down to {freq[0]:g}")
    raise MeasureError(f"no -{drop_db:g} dB crossing {side} {reference:g} Hz {bound} Hz")


def upper_corner(freq, response, reference, drop_db=3.0):
    return _corner(freq, response, reference, drop_db, upward=True)


def lower_corner(freq, response, reference, drop_db=3.0):
    return _corner(freq, response, reference, drop_db, upward=False)


def loop_margins(freq, loop):
    """Unity-gain frequency and phase margin of a return ratio T (closed loop T/(1+T))."""
    freq, loop, gain = _response(freq, loop)
    if gain[0] <= 0:
        raise MeasureError(f"loop gain is {gain[0]:.2f} dB at {freq[0]:g} Hz, below unity")

    # Unwrap from the lowest frequency, then shift by whole turns so the first point lies
    # in (-180, 180] degrees. Sweeps must be dense enough to move less than 180 degrees a step.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * math.ceil((phase[0] - 180.0) / 360.0)
    if phase[0] > 90.0:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, so its sign looks "
            "inverted (a return ratio starts near 0 deg)")

    for point in range(1, len(freq)):
        if gain[point] < 0 <= gain[point - 1]:
            ugf = _crossing_log(freq[point - 1], gain[point - 1], freq[point], gain[point], 0.0)
            crossing_phase = _interpolate_log(freq[point - 1:point + 1],
                                              phase[point - 1:point + 1], ugf)
            return ugf, 180.0 + crossing_phase
    raise MeasureError(f"loop gain stays above unity up to {freq[-1]:g} Hz")


# WORST CASE

def worst(values, sense):
    """Name and value of the worst entry: the smallest for sense 'min', the largest for 'max'."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not '{sense}'")
    items = list(dict(values).items())
    if not items:
        raise MeasureError("no values to pick from")
    for name, value in items:
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasureError(f"value of '{name}' is not a finite number: {value!r}")
    pick = min if sense == "min" else max
    name, value = pick(items, key=lambda item: item[1])
    return name, float(value)


# COMMAND LINE

def _measure(plot, arguments):
    freq = plot.scale
    vector = plot.vector(arguments.vector)
    if arguments.command == "gain":
        if arguments.input:
            vector = vector / plot.vector(arguments.input)
        return {"gain_db": gain_db(freq, vector, arguments.at)}
    if arguments.command == "upper":
        return {"f_upper_hz": upper_corner(freq, vector, arguments.ref)}
    if arguments.command == "lower":
        return {"f_lower_hz": lower_corner(freq, vector, arguments.ref)}
    ugf, margin = loop_margins(freq, vector)
    return {"ugf_hz": ugf, "pm_deg": margin}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure ngspice raw files.")
    parser.add_argument("raw")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--plot", help="plot index or name")
    choice.add_argument("--worst", choices=("min", "max"),
                        help="measure every plot holding the vector and print the worst")
    parser.add_argument("--prefix", default="", help="prefix for the printed names")
    commands = parser.add_subparsers(dest="command", required=True)

    gain = commands.add_parser("gain", help="gain in dB at a frequency")
    gain.add_argument("vector")
    gain.add_argument("--at", type=float, required=True)
    gain.add_argument("--input", help="divide by this vector first")

    for name, text in (("upper", "upper -3 dB frequency"), ("lower", "lower -3 dB frequency")):
        corner = commands.add_parser(name, help=text)
        corner.add_argument("vector")
        corner.add_argument("--ref", type=float, required=True, help="reference frequency")

    loop = commands.add_parser("loop", help="unity-gain frequency and phase margin")
    loop.add_argument("vector")

    arguments = parser.parse_args(argv)
    try:
        plots = read_raw(arguments.raw)
        if arguments.worst:
            holders = frequency_plots(plots, arguments.vector)
            if not holders:
                raise MeasureError(
                    f"no frequency plot in {arguments.raw} has vector '{arguments.vector}'")
            results = {plot.index: _measure(plot, arguments) for plot in holders}
            for key in results[holders[0].index]:
                index, value = worst({i: r[key] for i, r in results.items()}, arguments.worst)
                print(f"{arguments.prefix}{key} = {value:.6g}")
                print(f"{arguments.prefix}{key}_plot = {index}")
        else:
            plot = select_plot(plots, arguments.vector, arguments.plot)
            for key, value in _measure(plot, arguments).items():
                print(f"{arguments.prefix}{key} = {value:.6g}")
    except (RawFileError, MeasureError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
