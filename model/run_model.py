"""Model runner"""

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).resolve().parent / "ansa_model.sv"
COLUMNS = ("n", "u", "v", "y1", "y2")
FAILED = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR)|error:", re.MULTILINE)

# The model needs a clock; its trace does not depend on the period.
HARNESS = """// Model run at 256 kHz
`timescale 1ns / 1ps
module ansa_run;
  logic clk = 1'b0;
  logic dout;
  ansa_model model (.clk, .dout);
  always #1953.125 clk = ~clk;
endmodule
"""


class ModelError(RuntimeError):
    """The model failed to build or run, or left a trace that cannot be used."""


def log(message):
    print(f"run_model: {message}", file=sys.stderr, flush=True)


def write_params(params, path):
    """Write a params file, one 'name value' line each."""
    lines = []
    for name, value in params.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)):
            raise ModelError(f"bad parameter name {name!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite ({value})")
        lines.append(f"{name} {value:.17g}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_model(folder):
    """Compile the model with its clock harness into folder; return the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    harness = folder / "ansa_run.sv"
    harness.write_text(HARNESS)
    compiled = folder / "ansa_model.vvp"
    compiled.unlink(missing_ok=True)
    log(f"compiling {SOURCE.name} into {compiled}")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "ansa_run", "-o", str(compiled),
                                 str(harness), str(SOURCE)], capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog did not start: {error}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or not compiled.is_file():
        raise ModelError(f"iverilog exited {result.returncode}:\n{output.strip()}")
    return compiled


def _params_arg(params, folder, name, complete=False):
    if params is None:
        if complete:
            raise ModelError("a characterised run needs its parameters")
        return []
    if isinstance(params, dict):
        path = write_params(params, folder / f"{name}.params")
    else:
        path = Path(params).resolve()
    return [f"+params={path}"] + (["+complete"] if complete else [])


def _vvp(compiled, plusargs, what):
    started = time.monotonic()
    try:
        result = subprocess.run(["vvp", "-n", str(compiled)] + plusargs, capture_output=True,
                                text=True)
    except OSError as error:
        raise ModelError(f"vvp did not start: {error}") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or FAILED.search(output):
        raise ModelError(f"vvp exited {result.returncode} in {what}:\n{output}")
    log(f"{what} took {time.monotonic() - started:.1f} s")
    return output


def run(compiled, folder, cycles, params=None, name="run", complete=False):
    """Free run of the model for cycles cycles: arrays n, u, v, y1, y2 from its trace.

    params is a dict, the path of a params file, or None for the nominal values. Line n of the
    trace holds u[n] (the input at n/fs), v[n], and y1 and y2 at the end of that cycle's p2.
    With complete, the model refuses to run unless params gives every parameter but the stimulus."""
    cycles = int(cycles)
    if cycles <= 0:
        raise ModelError(f"cycles must be positive, not {cycles}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trace = folder / f"{name}.trace"
    trace.unlink(missing_ok=True)
    log(f"running {cycles} cycles ({name})")
    _vvp(compiled, _params_arg(params, folder, name, complete) + [f"+trace={trace}", f"+cycles={cycles}"],
         name)
    return read_trace(trace, cycles)


def read_trace(path, cycles):
    """Columns of a model trace as a dict of arrays; it must hold cycles lines of numbers."""
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if tuple(header) != COLUMNS:
        raise ModelError(f"{path}: header {header}, expected {' '.join(COLUMNS)}")
    if data.shape != (cycles, len(COLUMNS)):
        raise ModelError(f"{path}: {data.shape[0]} lines of {data.shape[1] if data.size else 0} "
                         f"columns, expected {cycles} of {len(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: nan or inf in the trace")
    columns = dict(zip(COLUMNS, data.T))
    if np.any(columns["n"] != np.arange(cycles)):
        raise ModelError(f"{path}: the cycle column does not count 0 to {cycles - 1}")
    if not np.all(np.isin(columns["v"], (-1.0, 1.0))):
        raise ModelError(f"{path}: v holds values other than +1 and -1")
    log(f"read {cycles} cycles from {path.name}")
    return columns


def steps(compiled, folder, y1, u, v, params=None, name="steps", v_last=None, complete=False):
    """Step mode: int1's y1[n+1] from each (y1[n], u[n], v[n], v[n-1]), noise and jitter off.

    Without v_last each decision is taken as the one before it too (no change of the bit)."""
    y1, u, v = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (y1, u, v))
    v_last = v if v_last is None else np.atleast_1d(np.asarray(v_last, dtype=float))
    if not (y1.ndim == u.ndim == v.ndim == 1 and len(y1) == len(u) == len(v) > 0):
        raise ModelError(f"y1, u and v must be equal, non-empty sequences ({len(y1)}, {len(u)}, {len(v)})")
    if not (np.all(np.isfinite(y1)) and np.all(np.isfinite(u))):
        raise ModelError("nan or inf in y1 or u")
    if not (np.all(np.isin(v, (-1.0, 1.0))) and np.all(np.isin(v_last, (-1.0, 1.0)))):
        raise ModelError("v and v_last must hold +1 and -1 only")
    if v_last.shape != v.shape:
        raise ModelError(f"v_last holds {len(v_last)} values for {len(v)} states")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    step_in, step_out = folder / f"{name}.in", folder / f"{name}.out"
    np.savetxt(step_in, np.column_stack([y1, u, v, v_last]), fmt="%.17g")
    step_out.unlink(missing_ok=True)
    log(f"stepping {len(y1)} states ({name})")
    _vvp(compiled, _params_arg(params, folder, name, complete) + [f"+step_in={step_in}",
                                                                  f"+step_out={step_out}"], name)
    try:
        result = np.loadtxt(step_out, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"{step_out}: {error}") from None
    if result.shape != y1.shape:
        raise ModelError(f"{step_out}: {result.size} values for {len(y1)} states")
    if not np.all(np.isfinite(result)):
        raise ModelError(f"{step_out}: nan or inf")
    return result
