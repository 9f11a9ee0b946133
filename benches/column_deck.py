"""Types out the column bench's deck for each kit, benches/column_sky130.spice and column_ihp.spice."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing import kits  # noqa: E402
from lapwing.cells.bitcell import bitcell  # noqa: E402
from lapwing.measure.column import COLUMNS, EDGE_NS, SCHEDULE, WRITES, vector_names  # noqa: E402

ROWS = 10
SELECTED = 4
DUMMIES = (0, ROWS - 1)
CHAIN = 7


def strap_ohms(kit):
    """One cell's length of the word-line strap, which Magic merges into a single node."""
    _, info = bitcell(kit)
    bottom, top = info["strap"]
    return kit.sheet_resistance[kit.roles["rail"]] * info["width"] / (top - bottom)


def pwl(edges, start_high):
    """A piecewise-linear source text from (time in ns, rising) edges, levels 0 and {vdd}."""
    level = "{vdd}" if start_high else "0"
    points = [f"0 {level}"]
    for moment, rising in edges:
        before, after = ("0", "{vdd}") if rising else ("{vdd}", "0")
        points += [f"{moment:g}n {before}", f"{moment + EDGE_NS:g}n {after}"]
    return "pwl(" + " ".join(points) + ")"


def deck(kit):
    ohms = strap_ohms(kit)
    lines = [f"* column bench for {kit.name}, typed out by benches/column_deck.py",
             "* Two copies of the column: 'one' writes a 1 over a held 0, 'zero' a 0 over a held 1. Each has a far",
             "* column, whose selected word line is the end of a chain of seven more bitcells, and a near one driven",
             "* directly. Magic merges each cell's word-line strap into one node, so the chain carries the strap's own",
             f"* resistance between cells, {ohms:.3f} ohm from the kit's sheet resistance and the drawn strap.",
             "",
             "* supplies and controls",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             f"vpre pre_n 0 {pwl([(SCHEDULE['precharge_off'], True), (SCHEDULE['precharge_on'], False), (SCHEDULE['precharge_end'], True)], False)}",
             f"vwe we 0 {pwl([(SCHEDULE['enable_on'], True), (SCHEDULE['enable_off'], False)], False)}"]
    word = pwl([(SCHEDULE["write_word_on"], True), (SCHEDULE["write_word_off"], False),
                (SCHEDULE["read_word_on"], True), (SCHEDULE["read_word_off"], False)], False)
    starts = []
    for copy, value in WRITES.items():
        lines += ["", f"* copy '{copy}'",
                  f"vwl_{copy} wl_{copy}_0 0 {word}",
                  f"vdin_{copy} din_{copy} 0 {'{vdd}' if value else '0'}"]

        # the row's word line through the chain
        for index in range(CHAIN):
            lines.append(f"xchain_{copy}_{index} vdd vdd wl_{copy}_{index} cq_{copy}_{index} cqb_{copy}_{index} "
                         "vdd vss lw_bitcell")
            lines.append(f"rstrap_{copy}_{index} wl_{copy}_{index} wl_{copy}_{index + 1} {ohms:.4f}")
            starts.append(f"cq_{copy}_{index}")

        for column in COLUMNS:
            suffix = f"{copy}_{column}"
            lines.append(f"* {column} column")
            for row in range(ROWS):
                if row == SELECTED:
                    wordline = f"wl_{copy}_{CHAIN if column == 'far' else 0}"
                    q, qb = f"q_{suffix}", f"qb_{suffix}"
                    low = qb if value == 0 else q
                else:
                    wordline = "vss"
                    q, qb = f"q_{suffix}_{row}", f"qb_{suffix}_{row}"
                    # unselected cells hold the value that leaks against the read
                    low = q if value else qb
                starts.append(low)
                lines.append(f"xcell_{suffix}_{row} bl_{suffix} blb_{suffix} {wordline} {q} {qb} vdd vss lw_bitcell")
            lines.append(f"xprecharge_{suffix} bl_{suffix} blb_{suffix} pre_n vdd vss lw_precharge")
            lines.append(f"xwrite_{suffix} bl_{suffix} blb_{suffix} din_{copy} we vdd vss lw_write_driver")

    # Every cell starts from a low storage node, and its inverter sets the other one high in the operating point.
    lines += ["", "* starting values"]
    for index in range(0, len(starts), 6):
        lines.append(".ic " + " ".join(f"v({node})=0" for node in starts[index:index + 6]))
    lines += ["", ".control", "set num_threads=1", f"tran 2p {SCHEDULE['stop']:g}n",
              "wrdata column.txt " + " ".join(vector_names()),
              "wrdata column_split.txt " + " ".join(
                  f"v(bl_{copy}_{column})-v(blb_{copy}_{column})" for copy in WRITES for column in COLUMNS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for kit in kits.known():
        (folder / f"column_{kit.short_name}.spice").write_text(deck(kit))


if __name__ == "__main__":
    main()
