"""Running ngspice decks from the command benches."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER_BUILD = ROOT / "build" / "rtl" / "hanoc_ctrl.vvp"

# Lines in an ngspice log that void a run. The d_cosim warning about zero ports means the compiled
# controller was not found and an empty design ran in its place.
FATAL = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"port counts? .*\b0\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# The Icarus shim reports when ngspice steps back behind a time the Verilog side has reached, and
# carries on. A reversal of picoseconds comes from a rejected analog step and moves no controller
# event that matters (CLK and oscillator periods are hundreds of ns or more), so only a larger one
# voids the run.
SHIM_REVERSAL = re.compile(r"error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in icarus shim vpi", re.IGNORECASE)
SHIM_REVERSAL_MAX_S = 1e-9


# Lines that show that the co-simulated controller did not load. ngspice then carries on with an
# empty design, so the run is stopped at the first of them.
COSIM_LOAD_FAILURE = (
    re.compile(r"unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something that voids it."""


def cosim_model(folder, name="hanoc_ctrl_model", build=CONTROLLER_BUILD, delay="1n"):
    """The d_cosim model line of a deck that runs in folder, with the controller linked there.

    ngspice lowercases sim_args, so an absolute path with capitals in it names a file that is not
    there. The compiled controller is linked into the run's folder under a lower-case name, and
    sim_args names that link, relative to the folder in which ngspice runs.
    """
    build = Path(build)
    if not build.is_file():
        raise SimulationError(f"the compiled controller {build} is missing; make rtl builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link_name = build.name.lower()
    if not re.fullmatch(r"[a-z0-9_.-]+", link_name):
        raise SimulationError(f"the controller's file name {build.name!r} cannot stand in sim_args")
    link = folder / link_name
    if link.is_symlink() or link.exists():
        if link.resolve() != build.resolve():
            link.unlink()
    if not link.exists():
        link.symlink_to(build.resolve())
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{link_name}"] delay={delay}'


def ngspice(deck_path, log_path, timeout_s=None):
    """Run ngspice in batch on deck_path from its folder and write its output to log_path.

    The output is read as it comes: a line that shows the co-simulated controller did not load
    stops the run at once and raises with that line. A run past timeout_s raises too. Returns the
    exit code and the whole output.
    """
    deck_path = Path(deck_path)
    lines = []
    expired = threading.Event()
    with subprocess.Popen(
        ["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
    ) as process:
        def expire():
            expired.set()
            process.kill()

        watchdog = threading.Timer(timeout_s, expire) if timeout_s is not None else None
        if watchdog:
            watchdog.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if any(pattern.search(line) for pattern in COSIM_LOAD_FAILURE):
                    raise SimulationError(f"the co-simulated controller did not load: {line.strip()}")
            process.wait()
        except BaseException:
            process.kill()
            raise
        finally:
            if watchdog:
                watchdog.cancel()
            Path(log_path).write_text("".join(lines))
    if expired.is_set():
        raise SimulationError(f"ngspice ran past {timeout_s:g} s on {deck_path}; see {log_path}")
    return process.returncode, "".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def signoff_files():
    """The kit header and the cells that signoff prepared for this corner and sample."""
    return environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))


def run(deck, folder, name):
    """Write deck to folder/name.sp, run ngspice in batch, return its figures.

    ngspice takes its start-up file from the folder that signoff names in SPICE_USERINIT_DIR (one
    thread, the kit's HSPICE compatibility, no model-check abort). A .spiceinit in the run folder
    would replace it, so none may be there.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init_dir = Path(environment("SPICE_USERINIT_DIR"))
    if not (init_dir / ".spiceinit").is_file():
        raise SimulationError(f"{init_dir} holds no .spiceinit")
    local_init = folder / ".spiceinit"
    if local_init.exists() and local_init.resolve() != (init_dir / ".spiceinit").resolve():
        raise SimulationError(f"{local_init} would replace the start-up file in {init_dir}")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    returncode, text = ngspice(path, log)
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} on {path}; see {log}")
    return parse(text, str(log))


def harmless_reversal(line):
    """True for a shim time reversal small enough to leave the controller's events in place."""
    match = SHIM_REVERSAL.search(line)
    if not match:
        return False
    ahead, target = (float(value) for value in match.groups())
    return 0.0 <= ahead - target < SHIM_REVERSAL_MAX_S


def parse(text, source="log"):
    """Figures printed as 'name = number'; any fatal line voids the whole log."""
    for line in text.splitlines():
        if harmless_reversal(line):
            continue
        if any(pattern.search(line) for pattern in FATAL):
            raise SimulationError(f"{source}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def require(figures, *names):
    """The named figures as floats, or an error naming the first one missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]
