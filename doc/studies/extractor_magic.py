# Our extractor against Magic on small layouts whose figures a hand calculation also gives: two
# Metal3 lines 10 um long at two spacings, a Metal2 plate over a Metal1 plate, and a lone line.
# Run from the project root: build/venv/bin/python doc/studies/extractor_magic.py > doc/studies/extractor_magic.md

import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import capacitance  # noqa: E402
import magic_caps  # noqa: E402

MAGICRC = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
SCRIPT = """gds read {gds}
load t
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""

CASES = {
    "Metal3 lines 0.3 um apart": [("Metal3", 0, 0, 10, 0.2, "A"), ("Metal3", 0, 0.5, 10, 0.7, "B")],
    "Metal3 lines 1.0 um apart": [("Metal3", 0, 0, 10, 0.2, "A"), ("Metal3", 0, 1.2, 10, 1.4, "B")],
    "Metal2 4 x 4 um over Metal1 5 x 5 um": [("Metal1", 0, 0, 5, 5, "P1"), ("Metal2", 0.5, 0.5, 4.5, 4.5, "P2")],
    "lone Metal3 line": [("Metal3", 0, 0, 10, 0.2, "A")],
}


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for layer, x0, y0, x1, y1, label in shapes:
        number = capacitance.GDS[layer][0]
        top.shapes(layout.layer(number, 0)).insert(db.DBox(x0, y0, x1, y1))
        text = db.DText(label, (x0 + x1) / 2, (y0 + y1) / 2)
        top.shapes(layout.layer(number, 2)).insert(text)
        top.shapes(layout.layer(number, capacitance.TEXT)).insert(text)
    layout.write(path)


def magic(folder, gds):
    script = os.path.join(folder, "extract.tcl")
    out = os.path.join(folder, "t.spice")
    with open(script, "w") as handle:
        handle.write(SCRIPT.format(gds=gds, out=out))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder,
                   capture_output=True, text=True, check=True, timeout=300)
    return magic_caps.read(out), out


def main():
    print("<!-- written by doc/studies/extractor_magic.py; do not edit -->")
    print()
    print("| Layout | Net | To | Magic (fF) | klayout.db (fF) | Difference |")
    print("|---|---|---|---|---|---|")
    for title, shapes in CASES.items():
        with tempfile.TemporaryDirectory() as folder:
            gds = os.path.join(folder, "t.gds")
            write_gds(gds, shapes)
            capacitors, out = magic(folder, gds)
            labels = [shape[5] for shape in shapes]
            own = capacitance.couplings(gds, "t", labels)
            for label in labels:
                theirs = magic_caps.couplings(capacitors, label, out)
                for other in sorted(theirs, key=lambda name: -theirs[name]):
                    name = capacitance.SUBSTRATE if other in ("sub", "VSUBS", "0", "untied_substrate") else other
                    mine = own[label].get(name, 0.0)
                    print(f"| {title} | {label} | {name} | {theirs[other]:.4f} | {mine:.4f} | "
                          f"{100 * (mine - theirs[other]) / theirs[other]:+.1f}% |")


if __name__ == "__main__":
    main()
