# ------------------------------------------------------------------------------
# fitcache.py  corner fit shared by the benches of one point
# ------------------------------------------------------------------------------

import dataclasses
import fcntl
import hashlib
import json
import os
from pathlib import Path

from model.sokil_model import Params

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "fits"

# Settings that only place files. The header's and netlist's contents are
# hashed instead.
PLACES = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"}


class FitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def spice_text(path):
    """Deck text without its comment lines. Sign-off titles the netlist with
    the bench's name, which must not keep two benches from one fit."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FitError(f"fit key: cannot read {path} ({error})") from None
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return "\n".join(lines).encode()


def key(environ=None, root=ROOT):
    environ = os.environ if environ is None else environ
    parts = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(name):
            raise FitError(f"fit key: {name} is not set")
        parts.append((name, spice_text(environ[name])))

    # sources of the fit
    sources = [root / "cells" / "sokil.spice"]
    sources += sorted((root / "benches").glob("*.py")) + sorted((root / "model").glob("*.py"))
    for path in sources:
        try:
            parts.append((str(path.relative_to(root)), path.read_bytes()))
        except OSError as error:
            raise FitError(f"fit key: cannot read {path} ({error})") from None

    # ngspice start-up file and the point's settings
    init = Path(environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if environ.get("SPICE_USERINIT_DIR") and init.is_file():
        parts.append((".spiceinit", init.read_bytes()))
    parts += [(name, environ[name].encode()) for name in sorted(environ)
              if name.startswith("SIGNOFF_") and name not in PLACES]

    digest = hashlib.sha256()
    for label, data in parts:
        for piece in (label.encode(), data):
            digest.update(len(piece).to_bytes(8, "little") + piece)
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

def write_atomic(path, text):
    """Write under a temporary name and rename, so a reader sees all or nothing."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with temporary.open("w") as handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def encode(fit):
    stored = dict(fit)
    if isinstance(stored.get("params"), Params):
        stored["params"] = dataclasses.asdict(stored["params"])
    return json.dumps(stored, indent=1, default=float) + "\n"


def decode(path):
    try:
        fit = json.loads(Path(path).read_text())
        if "params" in fit:
            fit["params"] = Params.from_dict(fit["params"])
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise FitError(f"stored fit {path} does not load: {error}") from None
    return fit


def stored(folder):
    """The stored fit, None when there is none, and a stored failure raised."""
    failure = folder / "error.txt"
    if failure.is_file():
        raise FitError(failure.read_text().rstrip("\n"))
    if (folder / "fit.json").is_file():
        return decode(folder / "fit.json")
    return None


def shared(compute, environ=None, root=ROOT, store=STORE):
    """The fit for this point: read when stored, else made by compute() and
    stored, with a lock held so that one process computes it. Returns the fit
    and "computed" or "shared". A failed fit is stored as its message and
    raised again in every bench that asks."""
    folder = Path(store) / key(environ, root)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "lock").open("a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        fit = stored(folder)
        if fit is not None:
            return fit, "shared"
        try:
            text = encode(compute())
        except Exception as error:
            write_atomic(folder / "error.txt", f"{str(error) or type(error).__name__}\n")
            raise
        write_atomic(folder / "fit.json", text)

        # The computing bench takes the stored copy too, so both read alike.
        return decode(folder / "fit.json"), "computed"
