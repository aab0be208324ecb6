# ----------------------------------------------------------------------------
# model.py -- real-number model runs in Icarus
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [
    ROOT / "model" / "islark_model.sv",
    ROOT / "rtl" / "islark_dp.sv",
    ROOT / "rtl" / "islark_sinc3.sv",
    ROOT / "model" / "islark_system.sv",
]
SOURCES = [*DESIGN, ROOT / "model" / "islark_model_tb.sv"]
IMAGE = "islark_model_tb.vvp"
DONE = "islark_model_tb: {clocks} codes written"


class ModelError(RuntimeError):
    """A model run that did not complete."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


# The image is rebuilt when a source is newer, so a folder never runs stale RTL.
def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    newest = max(source.stat().st_mtime for source in SOURCES)
    if image.exists() and image.stat().st_mtime >= newest:
        return image
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def read_codes(path, clocks):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        codes = np.array([int(line) for line in lines], dtype=np.int64)
    except ValueError:
        raise ModelError(f"{path}: a line is not an integer code") from None
    if len(codes) != clocks:
        raise ModelError(f"{path}: {len(codes)} codes, expected {clocks}")
    return codes


def run_model(params_path, folder, *, clocks, seed, vdiff=None, amplitude=None, frequency=None):
    """Codes of one model run, DC (vdiff) or a sine (amplitude, frequency), volts and hertz."""
    if clocks < 1:
        raise ModelError(f"clocks must be positive, not {clocks}")
    if (vdiff is None) == (amplitude is None):
        raise ModelError("give either vdiff or amplitude")
    if (amplitude is None) != (frequency is None):
        raise ModelError("amplitude and frequency go together")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"{params_path}: no such parameter file")

    folder = Path(folder).resolve()
    image = compile_model(folder)
    tag = f"{seed}_{vdiff}" if vdiff is not None else f"{seed}_{amplitude}_{frequency}"
    codes_path = folder / f"codes_{tag}.txt"
    codes_path.unlink(missing_ok=True)

    arguments = [f"+params={params_path}", f"+seed={int(seed)}", f"+clocks={int(clocks)}",
                 f"+codes={codes_path}"]
    if vdiff is not None:
        arguments.append(f"+vdiff={vdiff!r}")
    else:
        arguments += [f"+amplitude={amplitude!r}", f"+frequency={frequency!r}"]
    run = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=folder,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    if run.returncode != 0 or DONE.format(clocks=clocks) not in run.stdout:
        raise ModelError(f"model run failed (status {run.returncode}):\n{output[-4000:]}")
    return read_codes(codes_path, clocks)
