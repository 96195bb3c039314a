"""Model cards and ngspice start-up for the IHP SG13G2 corners of the limits file."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mestrack.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SystemExit("mestrack.kit: PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"mestrack.kit: cannot read corners from {path}: {error}")
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise SystemExit(f"mestrack.kit: {path} defines no corner")
    return found


def model_lines(corner, mismatch=False):
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "RES": f"res_{passive['res']}{end}",
        "CAP": f"cap_{passive['cap']}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def header(name, mismatch=False, seed=1):
    corner = corners()[name]
    lines = model_lines(corner, mismatch)
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write a .spiceinit that loads the kit's OSDI models and keeps ngspice on one thread."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi),
             f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck_text, folder, timeout=1800):
    """Run a deck in folder with the kit's start-up file and return ngspice's output."""
    folder = Path(folder)
    spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0 or "Error" in output and "simulation(s) aborted" in output:
        raise RuntimeError(f"ngspice failed on {deck}, see {folder / 'deck.log'}")
    return output


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in corners():
        raise SystemExit(f"usage: python3 -m mestrack.kit CORNER  (one of {', '.join(corners())})")
    sys.stdout.write(header(sys.argv[1]))
