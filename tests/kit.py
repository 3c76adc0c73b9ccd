"""Plain ngspice runs of a bench deck on the kit's tt models, for tests of the measurements inside decks."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def run_deck(folder, title, includes, body):
    """Run a deck at tt with the given files included ahead of its body; return its figures and log."""
    if not MODELS.is_dir():
        pytest.fail(f"kit models not found under {MODELS}")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI / name}\n" for name in ["psp103.osdi", "r3_cmc.osdi"])
        + f"setcs sourcepath = ( $sourcepath {ROOT} )\n"
    )
    deck = (
        f"{title}\n"
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n"
        f".lib {MODELS / 'cornerRES.lib'} res_typ\n"
        f".lib {MODELS / 'cornerCAP.lib'} cap_typ\n"
        f".include {STDCELL}\n"
        ".options method=gear reltol=1e-3\n"
        + "".join(f".include {path}\n" for path in includes)
        + "\n".join(body)
        + "\n"
    )
    (folder / "deck.sp").write_text(deck)
    print(f"running ngspice in {folder}", flush=True)
    # a held rig reads its own deck again, so the deck must be the last argument
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures, log
