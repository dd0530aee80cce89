import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

ERROR_LINE = re.compile(r"^\s*(error\b|.*simulation interrupted|.*timestep too small|.*aborted)",
                        re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


class SpiceError(RuntimeError):
    pass


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds the ihp-sg13g2 kit")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SpiceError(f"no ngspice set-up of {KIT} under PDK_ROOT={root}")
    return path


def model_lines(corner):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    models = kit_dir() / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner}",
            f".lib {models / 'cornerRES.lib'} res_typ",
            f".lib {models / 'cornerCAP.lib'} cap_typ"]


def set_params(text, settings, name):
    """A deck's text with .param defaults replaced; each must be set exactly once in it."""
    for key, value in (settings or {}).items():
        pattern = re.compile(rf"(^\.param\b.*?\b{key}=)(\S+)", re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + f"{value:.9g}", text)
        if count != 1:
            raise ValueError(f"{name} sets .param {key} {count} times, not once")
    return text


def includes_in_full(text, folder, count, name):
    """A deck's text with every .include of a relative path named in full from folder; the deck
    must hold exactly count of them, and each must name a file that exists."""
    named = []

    def full(match):
        path = Path(match.group(1))
        if path.is_absolute():
            return match.group(0)
        named.append(Path(folder) / path)
        return f".include {named[-1]}"

    text = INCLUDE_LINE.sub(full, text)
    if len(named) != count:
        raise SpiceError(f"{name} includes {len(named)} files by a relative path, not {count}")
    missing = [path for path in named if not path.is_file()]
    if missing:
        raise SpiceError(f"{name} includes {missing[0]}, which does not exist")
    return text


def prepare(run_dir, models, osdi=()):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    if models:
        folder = kit_dir() / "osdi"
        lines += [f"osdi '{folder / name}'" for name in OSDI]
    lines += [f"osdi '{Path(path).resolve()}'" for path in osdi]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")
    return run_dir


def run(deck, run_dir, models=False, osdi=()):
    """Run one ngspice deck in batch mode inside run_dir and return what it printed; osdi
    names compiled models to load besides the kit's."""
    run_dir = prepare(run_dir, models, osdi)
    deck = Path(deck).resolve()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(output)
    bad = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck.name} in {run_dir}: {detail}")
    return output


def figures(text, source, names=None):
    """(name, value) of each 'name = value' line of a log, in order. Without names every line
    must be one. With names only their lines are read, in either case and under the name as
    asked, and any other line is passed over."""
    wanted = None if names is None else {name.lower(): name for name in names}
    found = []
    for index, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if wanted is None and not match:
            raise SpiceError(f"{source}:{index}: cannot read '{line}'")
        if not match or (wanted is not None and match.group(1).lower() not in wanted):
            continue
        name = match.group(1) if wanted is None else wanted[match.group(1).lower()]
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{source}:{index}: cannot read {name} from '{match.group(2)}', "
                             f"which is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}:{index}: cannot read {name} from '{match.group(2)}', "
                             f"which is not finite")
        found.append((name, value))
    return found


def printed(output, names, source="ngspice"):
    """Values printed as 'name = number'; every name asked for must be there exactly once."""
    values = {}
    for name, value in figures(output, source, names):
        if name in values:
            raise SpiceError(f"{source}: {name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{source} printed no value for {', '.join(missing)}")
    return {name: values[name] for name in names}
