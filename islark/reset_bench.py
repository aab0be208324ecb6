# ----------------------------------------------------------------------------
# reset_bench.py -- unknown datapath outputs after reset, in Icarus
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tempfile

from islark.rtl_bench import ROOT, BenchError, build, tool

BENCH = ROOT / "benches" / "islark_reset_tb.sv"
FIGURE = re.compile(r"^(checks|unknown_outputs) = (\d+)$", re.MULTILINE)


def main():
    with tempfile.TemporaryDirectory(prefix="islark_reset_") as folder:
        try:
            image = build(folder, BENCH)
            run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL)
        except BenchError as error:
            print(f"reset bench error: {error}", file=sys.stderr)
            return 1

    reports = [line for line in run.stdout.splitlines() if line.startswith("unknown ")]
    for line in reports[:10]:
        print(line)
    figures = dict(FIGURE.findall(run.stdout))
    if run.returncode != 0 or set(figures) != {"checks", "unknown_outputs"}:
        print(f"reset bench error: vvp exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}",
              file=sys.stderr)
        return 1

    # A run that checked nothing proves nothing.
    if int(figures["checks"]) == 0:
        print("reset bench error: no output was checked", file=sys.stderr)
        return 1
    print(f"checks = {figures['checks']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
