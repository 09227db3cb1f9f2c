"""Batch ngspice runs of the design scripts."""

import os
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"


def run_deck(folder, name, text, data):
    """Write and run one deck in folder, and fail unless it wrote its data file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI}/{model}.osdi\n"
                  for model in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]))
    if data.exists():
        data.unlink()
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed, see {folder}/{name}.log")
