"""Writes the four files of readwrite_pwl/ from piecewise-linear curves at 1.8 V."""

from pathlib import Path

VDD = 1.8
STEP = 0.005
FLOOR = -VDD / 2

# Input voltages where each read inverter's output starts and ends its fall
RIGHT = (0.54, 0.90)  # reads Q, drives QB
LEFT = (0.81, 1.17)   # reads QB, drives Q

# Bitline voltage of each write trip, between two sweep points, and the split's slope around it
TRIP_Q = 0.6125
TRIP_QB = 0.4625
SLOPE = 4.0


def inverter(start, end):
    gain = VDD / (end - start)
    return lambda vin: VDD if vin <= start else 0.0 if vin >= end else gain * (end - vin)


def clipped(value):
    return min(VDD, max(0.0, value))


def row(scale, first, second):
    # as ngspice wrdata spaces its columns
    return "".join(f"{value: .10e} " for value in (scale, first, scale, second)) + "\n"


def write_rows(trip, q_holds_one):
    rows = []
    for index in range(round((VDD - FLOOR) / STEP) + 1):
        bitline = VDD - index * STEP
        high = clipped(VDD / 2 + SLOPE * (bitline - trip))
        low = clipped(VDD / 2 - SLOPE * (bitline - trip))
        rows.append(row(bitline, high, low) if q_holds_one else row(bitline, low, high))
    return "".join(rows)


def main():
    folder = Path(__file__).parent / "readwrite_pwl"
    folder.mkdir(exist_ok=True)
    sweep = [index * STEP for index in range(round(VDD / STEP) + 1)]
    right, left = inverter(*RIGHT), inverter(*LEFT)
    (folder / "readwrite_q_forced.txt").write_text("".join(row(value, value, right(value)) for value in sweep))
    (folder / "readwrite_qb_forced.txt").write_text("".join(row(value, left(value), value) for value in sweep))
    (folder / "readwrite_write_q.txt").write_text(write_rows(TRIP_Q, q_holds_one=True))
    (folder / "readwrite_write_qb.txt").write_text(write_rows(TRIP_QB, q_holds_one=False))


if __name__ == "__main__":
    main()
