import os
import re
import shutil
import subprocess

RUN = os.environ.get("SIGNOFF_DIR", "build/logic")
RTL = "rtl/gr_sar.sv"
PARAMETERS = "tb/analog_nominal.txt"
TROUBLE = re.compile(r"^(error|VVP ERROR)", re.IGNORECASE | re.MULTILINE)


def simulate(name, bench, *arguments):
    compiled = os.path.join(RUN, f"{name}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", compiled, bench, RTL],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SystemExit(f"logic: {bench} does not compile\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", compiled, *arguments], cwd=os.getcwd(),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(RUN, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or TROUBLE.search(output):
        raise SystemExit(f"logic: {name} run failed, see {name}.log\n{output[-2000:]}")
    return output


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"logic: {name} printed {len(values)} times, expected once")
    return int(values[0])


# TOOLS
for tool in ("iverilog", "vvp"):
    if shutil.which(tool) is None:
        raise SystemExit(f"logic: {tool} is not installed")
os.makedirs(RUN, exist_ok=True)

# SELF-CHECKING BENCH
bench = simulate("bench", "tb/gr_sar_tb.sv", f"+analog={PARAMETERS}")
failures = figure(bench, "failures")
for line in [line for line in bench.splitlines() if line.startswith("FAIL")][:5]:
    print(line)

# RESET TEST
reset = simulate("reset", "tb/gr_sar_reset_tb.sv")
unknown = figure(reset, "unknown_outputs")

print(f"failures = {failures}")
print(f"unknown_outputs = {unknown}")
