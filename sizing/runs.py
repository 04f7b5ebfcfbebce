# Shared ngspice plumbing for the sizing tables

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

WORKERS = 3


class SizingError(Exception):
    pass


def find_pdk(tool):
    """The SG13G2 folder under PDK_ROOT, after checking for ngspice; exits on failure."""
    if shutil.which("ngspice") is None:
        sys.exit(f"{tool}: error: ngspice not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        sys.exit(f"{tool}: error: PDK_ROOT is not set")
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not (pdk / "libs.tech/ngspice/models/cornerMOSlv.lib").exists():
        sys.exit(f"{tool}: error: no SG13G2 ngspice models under {pdk}")
    return pdk


def spiceinit(pdk):
    osdi = pdk / "libs.tech/ngspice/osdi"
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi '{osdi / 'psp103.osdi'}'\n"
        f"osdi '{osdi / 'r3_cmc.osdi'}'\n"
    )


def run_deck(name, folder, deck, text, pdk, timeout):
    """Run one deck in a fresh folder; returns the log's path."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    (folder / deck).write_text(text)
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise SizingError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    return log_path


def read_rows(name, path, width, what):
    """Numeric rows of a wrdata-style file, each with exactly width finite fields."""
    if not path.exists() or path.stat().st_size == 0:
        raise SizingError(f"{name}: ngspice wrote no {what}, see {path.parent / 'ngspice.log'}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SizingError(f"{name}: non-numeric {what}: {line[:80]!r}") from None
        if len(values) != width:
            raise SizingError(f"{name}: {what} row has {len(values)} fields, expected {width}")
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{name}: non-finite value in {what} at {values[0]}")
        rows.append(values)
    return rows


def run_jobs(tool, jobs, simulate, pdk, work):
    """Run simulate(*job, pdk, work) for every job on a few workers; exits on the first failure."""
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(simulate, *job, pdk, work) for job in jobs}
        try:
            for job, future in futures.items():
                results[job] = future.result()
        except (SizingError, subprocess.TimeoutExpired, OSError) as error:
            for future in futures.values():
                future.cancel()
            sys.exit(f"{tool}: error: {error}")
    return results
