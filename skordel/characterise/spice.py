"""ngspice in pipe mode: one process an arc, which reads the circuit once and runs every point of the arc."""

import os
import re
import subprocess
from pathlib import Path

from ..seu import kit_init

VALUE = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", re.M)
FAILED = re.compile(r"^\s*meas\w*\s+tran\s+(\w+)\s.*failed!", re.M | re.I)
# anything else that ngspice calls an error voids the run
TROUBLE = re.compile(r"^.*(?:Error|error:|no such command|not available|Timestep too small|singular matrix|"
                     r"aborted).*$", re.M)
MEASURE_TROUBLE = re.compile(r"^\s*(?:Error: measure\s|meas\w*\s+tran\s.*failed!)", re.I)


class CharacteriseError(Exception):
    pass


def header(folder, corner, process, vdd, temp):
    """Model library and temperature of one corner, as the kit's ngspice set-up gives them."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / f"header_{corner}.spice"
    path.write_text(f"* {corner}\n.lib {models}/cornerMOSlv.lib mos_{process}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def pwl(points):
    """PWL corners to 0.1 fs, so that a 50 ps edge 20 us into a run keeps its two points apart."""
    return " ".join(f"{round(time * 1e16) / 1e16:.17g} {value:.6g}" for time, value in points)


def parse(text):
    """{name: value} of the measures in ngspice's output, with None for each measure that failed."""
    values = {name.lower(): float(value) for name, value in VALUE.findall(text)}
    for name in FAILED.findall(text):
        values[name.lower()] = None
    return values


class Session:
    """An ngspice -p process on one deck; each run alters parameters, resets and runs a transient."""

    def __init__(self, folder, name, deck, header_path):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / ".spiceinit").write_text(kit_init(header_path))
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.runs = 0
        self.cpu = 0.0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.call([f"source {name}.sp"])

    def call(self, commands):
        """Output of the commands; fails on any error that ngspice reports other than a failed measure."""
        self.count += 1
        tag = f"@@{self.name}_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {tag}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharacteriseError(f"ngspice in {self.folder} stopped; see {self.name}.log") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == tag:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            self.log.flush()
            raise CharacteriseError(f"ngspice in {self.folder} ended before {tag}; see {self.name}.log")
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        trouble = [line for line in TROUBLE.findall(text) if not MEASURE_TROUBLE.match(line)]
        if trouble:
            raise CharacteriseError(f"ngspice in {self.folder}: {trouble[0].strip()}; see {self.name}.log")
        return text

    def run(self, waves, caps, stop, step, measures):
        """Measures of one transient (None where a measure found nothing).

        waves gives each voltage source its PWL points [(s, V), ...] and caps each capacitor its value (F);
        both are altered in place, so the circuit is not read again.
        """
        commands = [f"alter @{source}[pwl] = [ {pwl(points)} ]" for source, points in waves.items()]
        commands += [f"alter {name} = {value:.10g}" for name, value in caps.items()]
        # two steps past the stop, so that a measure at the stop itself finds its point
        commands += [f"tran {step / 10:.4g} {stop + 2 * step:.10g} 0 {step:.4g}", *measures, "destroy all"]
        self.runs += 1
        values = parse(self.call(commands))
        wanted = [line.split()[2].lower() for line in measures]
        missing = [name for name in wanted if name not in values]
        if missing:
            raise CharacteriseError(f"ngspice in {self.folder} printed no {', '.join(missing)}; "
                                    f"see {self.name}.log")
        return {name: values[name] for name in wanted}

    def close(self):
        """Ends ngspice and keeps the CPU time it took."""
        if self.process.returncode is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
        self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
