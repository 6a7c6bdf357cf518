"""The tester's nominal reference current, as the benches sink it.

python3 tools/reference.py prints it in amperes, for the logic benches.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.merge_fingers import NetlistError, spice_number  # noqa: E402

REFERENCE_DECK = ROOT / "benches" / "common" / "reference.inc"


class ReferenceDeckError(Exception):
    pass


def nominal_reference(path=REFERENCE_DECK):
    """reference_nominal of the deck's .param lines, in amperes."""
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] != [".param"]:
            continue
        for word in words[1:]:
            name, _, text = word.partition("=")
            if name == "reference_nominal":
                try:
                    value = spice_number(text)
                except NetlistError as error:
                    raise ReferenceDeckError(f"{path}: {error}")
                if not value > 0:
                    raise ReferenceDeckError(f"{path}: reference_nominal is {text}, not a current above zero")
                return value
    raise ReferenceDeckError(f"{path} sets no reference_nominal")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = arguments[0] if arguments else REFERENCE_DECK
    try:
        print(f"{nominal_reference(path):.12g}")
    except (OSError, ReferenceDeckError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
