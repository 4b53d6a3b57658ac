import shutil
import subprocess
from pathlib import Path

from spicelib import RawRead


class SpiceError(Exception):
    pass


def run(deck, folder, name="run"):
    """Run one ngspice deck in its own folder on one thread and return the traces of its raw file."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    raw_path.unlink(missing_ok=True)
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
        env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1",
             "HOME": str(folder), "SPICE_SCRIPTS": str(folder)})
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "could not find a valid modelname" in line]
    if result.returncode != 0 or errors:
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise SpiceError(f"ngspice failed on {deck_path}:\n{tail}")
    if not raw_path.is_file():
        raise SpiceError(f"ngspice wrote no raw file for {deck_path}")
    return read_raw(raw_path)


def read_raw(path):
    try:
        raw = RawRead(str(path), verbose=False)
        traces = {name.lower(): raw.get_trace(name).get_wave(0) for name in raw.get_trace_names()}
    except Exception as error:
        raise SpiceError(f"unreadable raw file {path}: {error}") from error
    # spicelib returns an empty set for some damaged headers instead of raising
    if not traces or any(len(wave) == 0 for wave in traces.values()):
        raise SpiceError(f"unreadable raw file {path}: no traces or no points")
    return traces
