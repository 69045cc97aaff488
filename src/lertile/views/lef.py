"""LEF abstracts written by Magic from the built GDS, and the project's SITE definitions."""

import os
import shutil
import subprocess
import tempfile

SCRIPT = """gds read {gds}
load {cell}
select top cell
port makeall
property LEFclass {lef_class}
{site}
{uses}
lef write {lef}
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(path):
        raise RuntimeError(f"no Magic start-up file at {path}")
    return path


def write_lef(block, gds, lef, site=None):
    """Run Magic in batch on a built GDS and write the block's LEF."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    # Magic reads a missing GDS as an empty cell of the given name and writes its LEF
    if not os.path.isfile(gds):
        raise RuntimeError(f"{gds} is missing")
    # a LEF left by an earlier run would pass the check below after a run that wrote nothing
    if os.path.exists(lef):
        os.remove(lef)
    uses = [f"port {port.name} use {port.use}" for port in block.ports if port.use != "signal"]
    lines = SCRIPT.format(
        gds=os.path.abspath(gds), cell=block.name, lef=os.path.abspath(lef),
        lef_class="CORE" if block.row else "BLOCK",
        site=(f"property LEFsite {site}\nproperty LEFsymmetry \"X Y\"" if site else ""),
        uses="\n".join(uses))
    with tempfile.TemporaryDirectory() as work:
        script = os.path.join(work, "lef.tcl")
        with open(script, "w") as handle:
            handle.write(lines)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script],
                              cwd=work, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not os.path.isfile(lef):
        raise RuntimeError(f"magic did not write {lef}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    with open(lef) as handle:
        text = handle.read()
    # this finds only a run that wrote no macro; a LEF of an empty cell passes it, and signoff's lef check judges
    # the pins, size and site of each LEF that the configuration lists, the bitcell's and the tap's, while the
    # other blocks' LEFs are judged by this line alone
    if f"MACRO {block.name}" not in text:
        raise RuntimeError(f"{lef} holds no MACRO {block.name}")


def write_site(path, name, width, height):
    with open(path, "w") as handle:
        handle.write("VERSION 5.7 ;\n"
                     f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
                     f"  SIZE {width:.3f} BY {height:.3f} ;\nEND {name}\n\nEND LIBRARY\n")
