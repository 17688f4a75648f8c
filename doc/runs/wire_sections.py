"""The 50% delay of an RC line of pi sections driven by an ideal step, over R C, against the count of sections.

python doc/runs/wire_sections.py, from the project folder. Each line is 1 kohm and 1 pF in N equal pi sections,
with no load at its far end, driven through 1 uohm by a step of 1 fs. Equation (3) of the n-tier document takes
0.38 R C for the distributed line.
"""
import subprocess
import tempfile
from pathlib import Path

RESISTANCE = 1e3
CAPACITANCE = 1e-12
COUNTS = (5, 10, 20, 40, 200)


def deck(count):
    lines = ["* pi sections of an rc line", "v1 in 0 pwl(0 0 1f 1)", "rin in n0 1e-6"]
    for k in range(count):
        lines.append(f"r{k} n{k} n{k + 1} {RESISTANCE / count:.10g}")
    for k in range(count + 1):
        share = 0.5 if k in (0, count) else 1.0
        lines.append(f"c{k} n{k} 0 {CAPACITANCE * share / count:.10g}")
    lines += [".control", "tran 0.1p 5n 0 0.1p", f"meas tran delay when v(n{count})=0.5 rise=1",
              'echo "delay = $&delay"', ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "line.sp"
        for count in COUNTS:
            path.write_text(deck(count))
            output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
            [delay] = [float(line.split()[2]) for line in output.splitlines() if line.startswith("delay = ")]
            print(f"{count:4d} sections: 50% delay {delay / (RESISTANCE * CAPACITANCE):.5f} R C")


if __name__ == "__main__":
    main()
