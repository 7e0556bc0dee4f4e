"""Cut named cells, with the header, out of a written Liberty file into a test case of its own."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from usher_wave.kit import UsherError
from usher_wave.power_tables import Reader

FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.M)
LEADING_COMMENT = re.compile(r"\A\s*/\*.*?\*/", re.S)


def cut(library: Path, cells: list[str], note: str) -> str:
    """The header with its leading comment replaced by note, then each cell as written."""
    reader = Reader(library)
    first = FIRST_CELL.search(reader.text)
    if first is None:
        raise UsherError(f"{library} holds no cell")
    header = LEADING_COMMENT.sub("", reader.text[:first.start()], count=1).lstrip("\n")
    groups = []
    for cell in cells:
        found = reader.cell_text(cell)
        if found is None:
            raise UsherError(f"{library} holds no cell {cell}")
        groups.append(found[0])
    return f"/* {note} */\n" + header + "\n".join(groups) + "\n}\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library", type=Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("-o", "--out", type=Path, required=True)
    parser.add_argument("--note", required=True, help="the comment that opens the cut, saying where it came from")
    args = parser.parse_args()
    try:
        args.out.write_text(cut(args.library, args.cells, args.note))
    except UsherError as exc:
        print(f"cut_cells: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
