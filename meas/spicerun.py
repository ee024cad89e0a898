import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FAILURES = re.compile(
    r"(?im)^.*(\berror\b|fatal|simulation\(s\) aborted|timestep too small|op failed|singular matrix|"
    r"no such (file|vector)|not found|could not find).*$"
)


def corner_files():
    """The header and netlist that the sign-off hands a command bench."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{name} is not set or names no file: run this as a command bench")
        found.append(Path(value))
    return found


def standard_cells(names):
    """The kit's subcircuits of the named standard cells, which the cells' netlist does not hold."""
    if not names:
        return []
    if not STANDARD_CELLS.is_file():
        raise MeasureError(f"{STANDARD_CELLS}: no such file (PDK_ROOT must name the kit's folder)")
    text = STANDARD_CELLS.read_text(errors="replace")
    found = []
    for name in sorted(names):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise MeasureError(f"{name}: not in {STANDARD_CELLS}")
        found.append(match.group(0))
    return found


def deck(bench, header, netlist, extra=()):
    """Deck text: the bench's title, the corner, the cells and any standard cells it uses, any
    `extra` lines, then the bench with absolute includes."""
    bench = Path(bench)
    lines = bench.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{bench}: empty deck")
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(bench.parent / match.group(1)).resolve()}"
        body.append(line)
    used = {name.lower() for name in re.findall(r"(?i)\bsky130_fd_sc_hd__\w+", "\n".join(body))}
    cells = standard_cells(used)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *cells, *extra, *body]) + "\n"


def run(bench, folder, extra=(), name="run"):
    """Runs one deck, with any `extra` lines ahead of the bench, in its folder as name.sp; returns
    its log, or raises on any ngspice error."""
    header, netlist = corner_files()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(ROOT / bench, header, netlist, extra))
    # one thread a run: ngspice reads .spiceinit from the folder it runs in
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = FAILURES.search(text)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise MeasureError(f"{bench} in {folder}: {reason}")
    return text


def run_all(jobs, folder, workers=3):
    """Runs {name: bench} side by side, one thread a run, each in folder/name; returns {name: log}.
    A bench may be a function of its folder that runs its own decks and returns their log."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {
            name: pool.submit(bench, folder / name) if callable(bench) else pool.submit(run, bench, folder / name)
            for name, bench in jobs.items()
        }
        return {name: future.result() for name, future in futures.items()}
