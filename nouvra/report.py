# ------------------------------------------------------------------------------
# report.py      trim code and errors from a stage_cal run
# ------------------------------------------------------------------------------

import re
import sys

FIGURES = (("trim_code", "trim code", ""), ("gain_error_pct", "gain error", "%"),
           ("residue_error_mv", "peak residue error", "mV"))


def amplifier(text):
    """Whether the run simulated the amplifier's schematic or its extracted layout.

    `signoff sim` closes with the cells that it took from their schematics;
    the amplifier is extracted when it is not among them.
    """
    match = re.search(r"^Not a sign-off\. (?:Schematic of ([\w, ]+);)?", text, re.MULTILINE)
    if match is None:
        raise ValueError("no closing line of signoff sim in the log")
    schematic = [cell.strip() for cell in (match.group(1) or "").split(",")]
    return "schematic" if "amp" in schematic else "extracted"


def summary(text):
    """The stage_cal figures that `signoff sim` printed, as lines for a person."""
    source = amplifier(text)
    line = next((line for line in text.splitlines() if re.match(r"stage_cal \S+.*?: ", line)), None)
    if line is None:
        raise ValueError("no stage_cal result in the log")
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    missing = [name for name, _, _ in FIGURES if name not in values]
    if missing:
        raise ValueError(f"stage_cal printed no {', '.join(missing)}: {line.strip()}")
    return [f"{label:<20} {values[name]} {unit}".rstrip() + f"  ({source} amplifier)"
            for name, label, unit in FIGURES]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        text = open(argv[0]).read()
        print("\n".join(summary(text)))
    except (IndexError, OSError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
