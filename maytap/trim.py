"""Notch trim procedure"""

import argparse
import dataclasses
import json
import math
import sys

from maytap import design


@dataclasses.dataclass
class Trim:
    code: int
    common_error: float  # relative gB error fitted to every angle at the measured code
    predicted_errors: list  # relative notch error of each angle at the chosen code
    in_range: bool
    note: str = ""


def gb_of_frequency(frequency, sample_rate=design.SAMPLE_RATE):
    angle = 2 * math.pi * frequency / sample_rate
    if not 0 < angle < math.pi:
        raise ValueError(f"{frequency} Hz is not a notch of a {sample_rate} Hz loop")
    return 2 - 2 * math.cos(angle)


def frequency_of_gb(gb, sample_rate=design.SAMPLE_RATE):
    return design.angle_of_gb(gb) * sample_rate / (2 * math.pi)


def sensitivity(angle):
    """Relative notch shift for a relative gB error."""
    return math.tan(angle / 2) / angle


def common_gb_error(frequencies, angles=design.ANGLES, sample_rate=design.SAMPLE_RATE):
    """One relative gB error that explains the notch errors of every angle, by least squares."""
    if len(frequencies) != len(angles):
        raise ValueError(f"{len(frequencies)} notch frequencies for {len(angles)} angles")
    weights = [sensitivity(angle) for angle in angles]
    errors = [frequency / design.notch_hz(angle) - 1 for frequency, angle in zip(frequencies, angles)]
    return sum(w * e for w, e in zip(weights, errors)) / sum(w * w for w in weights)


def choose_code(frequencies, measured_code=design.TRIM_NOMINAL, table=None, angles=design.ANGLES,
                sample_rate=design.SAMPLE_RATE):
    """The code whose worst predicted notch error over the angles is least."""
    if table is None:
        raise ValueError("the trim table of the drawn capacitors is needed")
    if not 0 <= measured_code < len(table):
        raise ValueError(f"code {measured_code} is outside the table")
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"notch frequency {frequency} is not a measurement")
    common = common_gb_error(frequencies, angles, sample_rate)
    measured = [gb_of_frequency(frequency, sample_rate) for frequency in frequencies]

    def errors_at(code):
        scale = table[code] / table[measured_code]
        return [frequency_of_gb(gb * scale, sample_rate) / design.notch_hz(angle) - 1 for gb, angle in zip(measured, angles)]

    code = min(range(len(table)), key=lambda candidate: (max(abs(e) for e in errors_at(candidate)), abs(candidate - measured_code)))
    needed = table[measured_code] / (1 + common)
    in_range = min(table) <= needed <= max(table)
    note = "" if in_range else (f"the gB correction of {-common * 100:+.2f}% is beyond the trim range "
                                f"({(min(table) / table[measured_code] - 1) * 100:+.2f}% to {(max(table) / table[measured_code] - 1) * 100:+.2f}%); end code {code}")
    return Trim(code, common, errors_at(code), in_range, note)


def main():
    parser = argparse.ArgumentParser(description="Map measured notch frequencies of the four angles to a trim code")
    parser.add_argument("frequencies", nargs=4, type=float, help="notch frequency of sel 0 to 3 in Hz")
    parser.add_argument("--code", type=int, default=design.TRIM_NOMINAL, help="code at which they were measured")
    parser.add_argument("--design", default="build/design/maytap_design.json")
    arguments = parser.parse_args()

    table = design.load(arguments.design)["trim_table"]
    result = choose_code(arguments.frequencies, arguments.code, table)
    print(json.dumps(dataclasses.asdict(result)))
    if not result.in_range:
        print(f"trim: {result.note}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
