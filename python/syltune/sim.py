"""Running ngspice for the command benches."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTER_TEMP = 27.0
TESTER_VDD = 1.80

# ngspice lines that mean a run cannot be trusted
FAULTS = re.compile(r"(?im)^(?:error\b.*|.*\berror:.*|.*singular matrix.*|.*timestep too small.*"
                    r"|.*no such vector.*|.*could not find a valid modelname.*|.*unknown subckt.*)$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


@dataclass
class Point:
    """One corner, and one mismatch sample, as signoff hands it to a command bench."""
    corner: str
    process: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
        missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
        get = lambda name: os.environ[f"SIGNOFF_{name}"]
        point = cls(get("CORNER"), get("PROCESS"), float(get("VDD")), float(get("TEMP")), os.environ.get("SIGNOFF_SEED", ""),
                    Path(get("DIR")), Path(get("HEADER")), Path(get("NETLIST")))
        for path in (point.header, point.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return point

    def header_text(self, tester=False):
        """The corner's header; with tester=True the tester's own temperature and supply replace the corner's."""
        text = self.header.read_text()
        if not tester:
            return text
        text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {TESTER_TEMP:g}", text)
        text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TESTER_VDD:g}", text)
        if temps != 1 or supplies != 1:
            raise SimulationError(f"{self.header}: expected one .temp and one .param vdd line, found {temps} and {supplies}")
        return text


# the macro's pins as a testbench wires them, both grounds on the board's ground
PINS = "rfin src out iref code3 code2 code1 code0 rxen vdd 0 0"

# board part tolerances that a run may set (signoff sim --at ld_tol=0.98), as
# factors on the values in board/syltune_board.spice
TOLERANCES = ("lg_tol", "ld_tol", "iref_tol")


def board_tolerances(environment=None):
    """Board parameters for the corner's part tolerances, as 'name=factor' words for the XBRD line."""
    environment = os.environ if environment is None else environment
    words = []
    for name in TOLERANCES:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            factor = float(text)
        except ValueError:
            raise SimulationError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None
        if not 0.5 < factor < 1.5:
            raise SimulationError(f"SIGNOFF_{name.upper()} = {factor:g} is not a part tolerance")
        words.append(f"{name}={factor:g}")
    return " ".join(words)


MODEL = ROOT / "build" / "model" / "syltune_lna.osdi"


def model_instance(model, pins=PINS):
    """The Verilog-A model as an instance on the given nets, with its parameters."""
    values = "\n".join(f"+ {name}={value:.8e}" for name, value in model.items())
    return f".model syltune_model syltune_lna_model\nNDUT {pins} syltune_model\n{values}"


def testbench(code, stimulus="VEMF emf 0 dc 0 ac 1", board="", model=None, supply="VDD vdd 0 {vdd}", top=None):
    """The amplifier on its board, fed from an EMF behind 50 ohm, at one code.

    With model (a dict of instance parameters) the Verilog-A model stands in for the transistors.
    With top (a subcircuit name) that cell, defined elsewhere in the deck, stands in for the
    leaves under the routed top netlist.
    """
    if model is not None:
        dut = model_instance(model)
    elif top is not None:
        dut = f"XDUT {PINS} {top}"
    else:
        dut = f".include {ROOT}/spice/syltune_lna_routed.spice\nXDUT {PINS} syltune_lna"
    return f"""
.include {ROOT}/board/syltune_board.spice
{supply}
{stimulus}
XSRC emf in syltune_source
XBRD in rfin src out iref code3 code2 code1 code0 rxen vdd syltune_board code={code} {board_tolerances()} {board}
{dut}
"""


def deck(point, title, body, control, tester=False, osdi=False):
    """A whole deck: the corner's header, the cells signoff hands over, the circuit and its control block."""
    header = point.folder / ("tester_header.spice" if tester else "corner_header.spice")
    point.folder.mkdir(parents=True, exist_ok=True)
    header.write_text(point.header_text(tester))
    load = ""
    if osdi:
        if not MODEL.is_file():
            raise SimulationError(f"{MODEL} is missing: run make model")
        load = f"pre_osdi {MODEL}\n"
    return f"""* {title}
.include {header}
.include {point.netlist}
{body}
.control
{load}set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def grid_points(start_mhz, stop_mhz, step_mhz):
    """Points of a linear grid from start to stop; the span must be a whole number of steps."""
    if not (math.isfinite(start_mhz) and math.isfinite(stop_mhz) and step_mhz > 0 and stop_mhz > start_mhz):
        raise SimulationError(f"no grid from {start_mhz} to {stop_mhz} MHz in steps of {step_mhz} MHz")
    steps = (stop_mhz - start_mhz) / step_mhz
    if abs(steps - round(steps)) > 1e-6:
        raise SimulationError(f"{start_mhz:g} to {stop_mhz:g} MHz is not a whole number of {step_mhz:g} MHz steps")
    return int(round(steps)) + 1


def ac_line(start_mhz, stop_mhz, step_mhz):
    """An ngspice linear AC sweep over a grid in MHz."""
    return f"ac lin {grid_points(start_mhz, stop_mhz, step_mhz)} {start_mhz:.6f}e6 {stop_mhz:.6f}e6"


def printed(log, names, times=None):
    """Values that ngspice's print wrote as 'name = number'; a missing one raises.

    With times, each name must be printed that many times, and comes back as a list in order.
    """
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != (times or 1):
            raise SimulationError(f"ngspice printed {name} {len(found)} times, expected {times or 1}")
        try:
            numbers = [float(value) for value in found]
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {found!r}, not a number") from None
        if not all(math.isfinite(number) for number in numbers):
            raise SimulationError(f"ngspice printed {name} = {found!r}, not a finite number")
        values[name] = numbers if times else numbers[0]
    return values


def run(point, name, text):
    """Run one deck in the point's folder; any ngspice error or a non-zero exit raises."""
    return run_in(point.folder, name, text)


def run_in(folder, name, text, own_init=False):
    """Run one deck in a folder. The .spiceinit that signoff set stays, unless own_init asks for the project's."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ)
    if own_init or not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    faults = FAULTS.findall(log)
    if done.returncode != 0 or faults:
        reason = faults[0].strip() if faults else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


def progress(message):
    print(f"-- {message}", file=sys.stderr, flush=True)
