import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_LIBRARY = "cornerMOSlv.lib"
SIMULATOR = ("ngspice", "-b")

# Tightened for femtofarad nodes, where the defaults lose charge on fast edges.
OPTIONS = "trtol=1 reltol=1e-4 chgtol=1e-16"


class SimulationError(Exception):
    pass


def kit_models(sections=()):
    """The kit's MOS corner library and .spiceinit, with the named sections present."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    ngspice_dir = Path(root) / KIT / "libs.tech" / "ngspice"
    library = ngspice_dir / "models" / MODEL_LIBRARY
    spiceinit = ngspice_dir / ".spiceinit"
    for path in (library, spiceinit):
        if not path.is_file():
            raise SimulationError(f"missing PDK file {path}")

    # Catch a renamed corner section here, because ngspice only warns about it.
    found = re.findall(r"^\s*\.lib\s+(\S+)", library.read_text(), re.IGNORECASE | re.MULTILINE)
    for section in sections:
        if section not in found:
            raise SimulationError(f"section {section} not found in {library}")
    return library, spiceinit


def run_deck(folder, name, deck, simulator=SIMULATOR):
    """Write NAME.cir in the folder, run it in batch on one thread, and keep NAME.log."""
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [*simulator, deck_path.name], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{simulator[0]} not found") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    return result.stdout


def sizing_arguments(description, default_out, argv=None):
    """--out and --jobs of a sizing run, with the job count checked."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=default_out, type=Path)
    parser.add_argument("--jobs", default=1, type=int, help="parallel ngspice processes")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    return arguments


def run_folder(path, spiceinit, fresh=False):
    """The run folder with the kit's .spiceinit, emptied first if fresh."""
    folder = Path(path).resolve()
    if fresh and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    return folder
