import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead

from gimlet_vref import kits


class SpiceError(Exception):
    pass


def run(deck, folder, name="run", kit=None, raws=None):
    """Run one ngspice deck in its own folder on one thread and return the traces of its raw file.

    With raws, the deck writes several raw files and a list of their traces comes back in that order;
    an empty list means a deck that prints its figures and writes none.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1",
           "HOME": str(folder), "SPICE_SCRIPTS": str(folder)}
    if kit is not None:
        env.update(kits.prepare(kit, folder))
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    raw_paths = [folder / raw for raw in raws] if raws is not None else [raw_path]
    for path in raw_paths:
        path.unlink(missing_ok=True)
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                            text=True, env=env)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "could not find a valid modelname" in line]
    if result.returncode != 0 or errors:
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise SpiceError(f"ngspice failed on {deck_path}:\n{tail}")
    for path in raw_paths:
        if not path.is_file():
            raise SpiceError(f"ngspice wrote no raw file {path.name} for {deck_path}")
    if raws is not None:
        return [read_raw(path) for path in raw_paths]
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


def trace(traces, name, label, error=SpiceError):
    """The real part of one trace of a run, which must be there and finite."""
    if name not in traces:
        raise error(f"{label}: the run has no trace {name}")
    values = np.real(np.asarray(traces[name]))
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise error(f"{label}: trace {name} is empty or holds non-finite values")
    return values
