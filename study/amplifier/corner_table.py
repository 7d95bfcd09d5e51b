"""Corner table of the amplifier rows"""

import csv
import sys
from pathlib import Path

ROWS = {"amplifier_gain": "A", "amplifier_gm": "gm (uS)", "amplifier_current": "current (uA)", "amplifier_shift": "shift (mV)"}


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/offset_comparator/spec/values.csv")
    table = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            if record["row"] in ROWS:
                table.setdefault(record["where"], {})[record["row"]] = float(record["value"])
    if not table:
        sys.exit(f"{path}: no amplifier rows")

    # Write an RST list-table, one line per corner
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - corner\n" + "".join(f"     - {title}\n" for title in ROWS.values()), end="")
    for corner, figures in table.items():
        missing = [row for row in ROWS if row not in figures]
        if missing:
            sys.exit(f"{path}: {corner}: {', '.join(missing)} missing")
        print(f"   * - {corner}\n" + "".join(f"     - {figures[row]:.4g}\n" for row in ROWS), end="")


if __name__ == "__main__":
    main()
