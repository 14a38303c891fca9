#!/usr/bin/env python3
"""Run a hand-written block deck at one corner of the specification, outside signoff."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_FILES = {"MOSlv": "mos_{process}", "MOShv": "mos_{process}", "RES": "res_{res}", "CAP": "cap_{cap}", "HBT": "hbt_{hbt}"}


def corners():
    """The specification's corners, and those of the file named by RATNOTCH_CORNERS, in the same form.

    The extra file holds corners given as values (the crossings), which stay out of signoff/ and so out of CI.
    """
    limits = tomllib.loads((ROOT / "signoff/ratnotch.limits.toml").read_text())
    found = {corner["name"]: corner for corner in limits["corner"]}
    extra = os.environ.get("RATNOTCH_CORNERS")
    if extra:
        for corner in tomllib.loads(Path(extra).read_text())["corner"]:
            if corner["name"] in found:
                raise ValueError(f"corner {corner['name']} of {extra} is already defined")
            found[corner["name"]] = corner
    return found


def header(corner, seed=None):
    """The kit's model sections, temperature and supplies of one corner, as signoff writes them.

    With a seed, the mismatch sections and that seed: one fixed draw of every device's mismatch.
    """
    values = {"res": "typ", "cap": "typ", "hbt": "typ"} | corner
    end = "" if seed is None else "_mismatch"
    lines = [f".lib {MODELS}/corner{name}.lib {section.format(**values)}{end}" for name, section in CORNER_FILES.items()]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    dio = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    lines += [f".lib {MODELS}/cornerDIO.lib dio_{dio}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = sorted((pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi '{path}'" for path in osdi)]
    lines.append(f"setcs sourcepath = ( $sourcepath {MODELS} {pdk}/libs.ref/sg13g2_stdcell/spice )")
    return "\n".join(lines) + "\n"


def run(deck_path, corner_name, folder, seed=None):
    """Run one block deck at a corner in `folder`; returns (passed, ngspice's output)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corners()[corner_name], seed))
    (folder / ".spiceinit").write_text(spiceinit())
    text = deck_path.resolve().read_text().replace("$ROOT", str(ROOT))
    if "header.spice" not in text:
        # a signoff deck: models and cells come from outside it
        title, rest = text.split("\n", 1)
        cells = "".join(f".include {path}\n" for path in sorted((ROOT / "cells").glob("*.spice"))
                        if path.stem != "ratnotch")
        text = f"{title}\n.include header.spice\n{cells}{rest}"
    deck = folder / deck_path.name
    deck.write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    log = done.stdout + done.stderr
    failed = done.returncode != 0 or any(word in log for word in ("Error", "error:", "Timestep too small"))
    return not failed, done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int, help="mismatch sections with this seed")
    parser.add_argument("--folder", type=Path, help="run folder (default build/blocks/DECK/CORNER)")
    parser.add_argument("--corners", type=Path, help="more corners given as values, as RATNOTCH_CORNERS")
    args = parser.parse_args()
    if args.corners:
        os.environ["RATNOTCH_CORNERS"] = str(args.corners.resolve())
    folder = args.folder or ROOT / "build/blocks" / args.deck.stem / args.corner
    passed, output = run(args.deck, args.corner, folder, args.seed)
    sys.stdout.write(output)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
