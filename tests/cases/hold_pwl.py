"""Writes the two curve files of hold_pwl/ from piecewise-linear inverters at 0.6 V."""

from pathlib import Path

VDD = 0.6
STEP = 0.005

# Input voltages where each output starts and ends its fall
RIGHT = (0.18, 0.30)  # reads Q, drives QB
LEFT = (0.27, 0.39)   # reads QB, drives Q


def inverter(start, end):
    gain = VDD / (end - start)
    return lambda vin: VDD if vin <= start else 0.0 if vin >= end else gain * (end - vin)


def row(sweep, q, qb):
    # as ngspice wrdata spaces its columns
    return "".join(f"{value: .10e} " for value in (sweep, q, sweep, qb)) + "\n"


def main():
    folder = Path(__file__).parent / "hold_pwl"
    sweep = [index * STEP for index in range(round(VDD / STEP) + 1)]
    right, left = inverter(*RIGHT), inverter(*LEFT)
    (folder / "hold_q_forced.txt").write_text("".join(row(value, value, right(value)) for value in sweep))
    (folder / "hold_qb_forced.txt").write_text("".join(row(value, left(value), value) for value in sweep))


if __name__ == "__main__":
    main()
