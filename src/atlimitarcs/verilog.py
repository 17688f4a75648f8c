import re
import subprocess
import tempfile
from pathlib import Path

BENCH = "atlimitarcs_truth_bench"


class VerilogError(Exception):
    pass


def _bench(module, inputs, outputs):
    count = len(inputs)
    ports = [f".{name}(vector[{count - 1 - index}])" for index, name in enumerate(inputs)]
    ports += [f".{name}(result[{index}])" for index, name in enumerate(outputs)]
    columns = " ".join("%b" for _ in outputs)
    results = ", ".join(f"result[{index}]" for index in range(len(outputs)))
    width = max(count, 1)
    return f"""`timescale 1ns / 1ps
module {BENCH};
    reg [{width - 1}:0] vector;
    wire [{len(outputs) - 1}:0] result;
    integer index;

    {module} dut ({", ".join(ports)});

    initial begin
        for (index = 0; index < {1 << count}; index = index + 1) begin
            vector = index;
            #1;
            $display("row %0d {columns}", index, {results});
        end
        $finish;
    end
endmodule
"""


def _run(command, folder, path):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise VerilogError(f"{path}: {command[0]} is not on PATH")


def truth_table(path, module, inputs, outputs):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no such file")
    if not outputs:
        raise VerilogError(f"{path}: no outputs to tabulate for {module}")
    if not re.search(rf"\bmodule\s+{re.escape(module)}\b", path.read_text()):
        raise VerilogError(f"{path}: no module {module}")

    with tempfile.TemporaryDirectory(prefix="atlimitarcs-verilog-") as folder:
        bench = Path(folder) / "bench.v"
        bench.write_text(_bench(module, inputs, outputs))
        compiled = _run(
            ["iverilog", "-g2012", "-o", "bench.vvp", "-s", BENCH, str(path.resolve()), "bench.v"], folder, path
        )
        if compiled.returncode != 0:
            raise VerilogError(f"{path}: iverilog failed:\n{(compiled.stdout + compiled.stderr).strip()}")
        simulated = _run(["vvp", "-n", "bench.vvp"], folder, path)
        if simulated.returncode != 0:
            raise VerilogError(f"{path}: vvp failed:\n{(simulated.stdout + simulated.stderr).strip()}")

    rows = {}
    for line in simulated.stdout.splitlines():
        fields = line.split()
        if len(fields) == len(outputs) + 2 and fields[0] == "row":
            rows[int(fields[1])] = [value.upper() for value in fields[2:]]
    if sorted(rows) != list(range(1 << len(inputs))):
        raise VerilogError(f"{path}: the simulation of {module} printed {len(rows)} of {1 << len(inputs)} rows")
    return {name: [rows[vector][index] for vector in range(1 << len(inputs))] for index, name in enumerate(outputs)}
