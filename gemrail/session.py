import os
import re
import shutil
import subprocess

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted due to error", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)
# ngspice lowercases the whole deck, quoted d_cosim paths included, and only warns when it cannot
# open the logic, which then holds its outputs low. Each deck takes its own copy of the logic under
# a lowercase name in its run folder, and either warning stops the bench.
LOGIC = "gr_sar.vvp"
LOGIC_SOURCE = "$ROOT/build/rtl/gr_sar.vvp"
LOGIC_FAILURE = re.compile(r"unable to open input file|mismatched xspice/co-simulator", re.IGNORECASE)
BATCH_FAILURE = re.compile(r"timestep too small|^\s*error|simulation interrupted|failed", re.IGNORECASE)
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
        check_logic(output)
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


def check_logic(output):
    """Stop when ngspice could not load the logic model."""
    for line in output.splitlines():
        if LOGIC_FAILURE.search(line):
            raise SpiceError(f"logic model {LOGIC} did not load: {line.strip()}")


def batch_failures(output):
    """Lines of a batch run's output that void it, the logic load first."""
    check_logic(output)
    return [line.strip() for line in output.splitlines() if BATCH_FAILURE.search(line)]


def run_batch(deck, folder, log):
    """Output and exit status of ngspice -b DECK in FOLDER, written to LOG as it comes.

    A logic that fails to load can leave ngspice stalled after the operating point, so the run
    is stopped at the first warning of it.
    """
    lines = []
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            if LOGIC_FAILURE.search(line):
                process.kill()
                process.wait()
                raise SpiceError(f"logic model {LOGIC} did not load: {line.strip()}")
        status = process.wait()
    return "".join(lines), status


def place_logic(text, root, folder):
    """TEXT with the logic model copied into FOLDER, where ngspice runs, and named there."""
    source = os.path.join(root, "build", "rtl", LOGIC)
    if not os.path.isfile(source):
        raise SpiceError(f"logic model {source} is missing; build it with make")
    if LOGIC_SOURCE not in text:
        raise SpiceError(f"no d_cosim model names {LOGIC_SOURCE}")
    shutil.copyfile(source, os.path.join(folder, LOGIC))
    return text.replace(LOGIC_SOURCE, LOGIC)


def kit_cells():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def static_deck(title, header, netlist, root, rail_amps, dac_code, trim_code, latch_source):
    """Deck text of the analog with fixed DAC and trim pins and no clock, reset or logic.

    The pins are sources vd8 to vd0 and vt4 to vt0 behind kit buffers, as the logic drives them,
    so a bench can alter them. LATCH_SOURCE is the line of the source vlatch at node llatch.
    """
    supply = open(os.path.join(root, "benches", "supply.inc")).read()
    supply = "\n".join(line for line in supply.splitlines()
                       if not re.match(r"(vclk|rclk|cclk|vrst)\s", line, re.IGNORECASE))
    strap = open(os.path.join(root, "benches", "strap.inc")).read()
    analog = open(os.path.join(root, "cells", "gr_analog.spice")).read()
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit_cells()}", analog, supply, strap,
             f"vrail_set rail_set 0 dc {rail_amps}", "",
             "* DAC CODE, TRIM PINS, LATCH",
             "* Kit buffers drive every digital input, as the logic does."]
    for bit in range(8, -1, -1):
        level = "{vdd}" if dac_code >> bit & 1 else "0"
        lines += [f"vd{bit} ld{bit} 0 {level}", f"xbd{bit} dac{bit} ld{bit} vdd_ip 0 sg13g2_buf_1"]
    for bit in range(4, -1, -1):
        level = "{vdd}" if trim_code >> bit & 1 else "0"
        lines += [f"vt{bit} lt{bit} 0 {level}", f"xbt{bit} t{bit} lt{bit} vdd_ip 0 sg13g2_buf_1"]
    lines += [
        latch_source,
        "xbl latch llatch vdd_ip 0 sg13g2_buf_1",
        "xbc cmp_buf cmp vdd_ip 0 sg13g2_buf_1",
        "xdut vdd_ip 0 taph tapl vref dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch cmp gr_analog",
        ".end", "",
    ]
    return "\n".join(lines)


def whole_deck(title, header, netlist, root, folder, body):
    """Deck text of the whole converter around gr_analog, for command benches run in FOLDER."""
    frame = "".join(open(os.path.join(root, "benches", name)).read() for name in ("supply.inc", "strap.inc", "cosim.inc"))
    frame = place_logic(frame, root, folder).replace("$ROOT", root)
    analog = open(os.path.join(root, "cells", "gr_analog.spice")).read()
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit_cells()}",
                      analog, frame, body, ".end", ""])
