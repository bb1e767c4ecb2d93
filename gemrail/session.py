import os
import re
import subprocess

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted due to error", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    """ngspice reported an error or answered out of protocol."""


class Spice:
    """One ngspice process in pipe mode, for transients that stop, change a source and go on."""

    def __init__(self, deck, workdir, log):
        self.log = open(log, "w")
        self.count = 0
        self.started = False
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p"], cwd=workdir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1")
        self.command(f"source {deck}")

    def command(self, text):
        self.count += 1
        tag = f"@@gemrail{self.count}@@"
        self.process.stdin.write(f"{text}\necho {tag}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == tag:
                break
            lines.append(line)
        else:
            raise SpiceError(f"ngspice ended during '{text}'")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        for line in lines:
            if any(pattern.search(line) for pattern in ERROR_PATTERNS) and "echo" not in line:
                raise SpiceError(f"'{text}': {line.strip()}")
        return output

    def run_to(self, stop_s, step_s, end_s, max_step_s):
        """Run the transient on to STOP_S and pause there."""
        self.command(f"stop when time = {stop_s:.9e}")
        if self.started:
            self.command("resume")
        else:
            self.command(f"tran {step_s:.3e} {end_s:.9e} 0 {max_step_s:.3e}")
            self.started = True
        reached = self.value("time")
        if abs(reached - stop_s) > step_s:
            raise SpiceError(f"stopped at {reached:.6e} s, not at {stop_s:.6e} s")

    def value(self, vector):
        """Last value of VECTOR in the current plot."""
        output = self.command(f"print {vector}[length({vector})-1]")
        for line in output.splitlines():
            match = VALUE.match(line)
            if match:
                return float(match.group(2))
        raise SpiceError(f"no value for {vector}: {output.strip()}")

    def alter(self, source, value):
        self.command(f"alter {source} dc={value:.9g}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()


def whole_deck(title, header, netlist, root, body):
    """Deck text of the whole converter around gr_analog, for command benches."""
    kit_cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    frame = "".join(open(os.path.join(root, "benches", name)).read() for name in ("supply.inc", "strap.inc", "cosim.inc"))
    frame = frame.replace("$ROOT", root)
    analog = open(os.path.join(root, "cells", "gr_analog.spice")).read()
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit_cells}",
                      analog, frame, body, ".end", ""])
