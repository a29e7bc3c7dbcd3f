import os
import pathlib
import subprocess
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import op_post  # noqa: E402
from kaylo import measure  # noqa: E402

DECK = BENCHES / "op.sp"
# The configurations' own options. An integrator's deck has none of them, and ngspice can raise
# rshunt by a later option but never remove it, so they are taken out of the header itself.
PROJECT_OPTIONS = ("rshunt", "method", "reltol")


def plain_header(text):
    """The sign-off header with the project's simulator options taken out of its .option lines."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".option", ".options"):
            kept = [word for word in words[1:] if word.split("=")[0].lower() not in PROJECT_OPTIONS]
            if not kept:
                continue
            line = " ".join([words[0]] + kept)
        lines.append(line)
    plain = "\n".join(lines) + "\n"
    for option in PROJECT_OPTIONS:
        if option in plain.lower():
            raise measure.MeasureError(f"{option} is still in the header outside an .option line")
    return plain


def defined_cells(netlist_text):
    """Lower-case names of the subcircuits that a netlist defines."""
    names = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def deck_body(text, netlist_text):
    """The integrator's deck without its title. Its includes of cells that the run's netlist
    defines are dropped, the others point into the project."""
    cells = defined_cells(netlist_text)
    if not cells:
        raise measure.MeasureError("the run's netlist defines no cell")
    body = []
    for line in text.splitlines()[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("cells/"):
            if pathlib.Path(words[1]).stem.lower() in cells:
                continue
            line = f".include {ROOT / words[1]}"
        body.append(line)
    return "\n".join(body) + "\n"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        header = plain_header(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        deck_text = DECK.read_text()
        (folder / "plain_header.spice").write_text(header)
        deck = folder / "op.sp"
        deck.write_text(deck_text.splitlines()[0] + "\n.include plain_header.spice\n"
                        + f".include {netlist}\n" + deck_body(deck_text, netlist.read_text()))
        log = folder / "run.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise measure.MeasureError(f"ngspice exited {result.returncode}, see {log}")
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"op_bench: {error}", file=sys.stderr)
        return 1
    return op_post.main()


if __name__ == "__main__":
    sys.exit(main())
