# ----------------------------------------------------------------------------
# dc.py -- five DC levels, characterisation and the model's agreement
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from islark.characterise import CharacteriseError, characterise, report
from islark.codes import RecordError, agreement_pct, first_codes, measure_levels, read_record
from islark.gate import cost_lines, ledger
from islark.levels import LEAD_CLOCKS, LevelError, clock_cost_s, environment, join_records, run_level, write_deck
from islark.model import ModelError, run_model

LEVELS_V = (-0.25, -0.125, 0.0, 0.125, 0.25)
TCLK_S = 390.625e-9
TEN_S = 250e-9
MODEL_SEED = 1

# The second job of a level starts its rings 0.37 of a clock later, so that
# its codes sample other ring phases than the first job's.
LATER_START = 0.37


def level_name(level_v):
    return f"{'m' if level_v < 0 else 'p'}{abs(level_v) * 1e3:03.0f}"


def level_jobs(folder, template, clocks, jobs):
    if clocks % jobs:
        raise LevelError(f"{clocks} clocks do not split into {jobs} equal jobs")
    entries = []
    for level in LEVELS_V:
        for job in range(jobs):
            pairs = [("vdiff", f"{level:.6g}"), ("clocks", str(clocks // jobs)),
                     ("ten", f"{(TEN_S + job * LATER_START * TCLK_S) * 1e9:.4f}n")]
            entries.append((folder / f"{level_name(level)}_{job + 1}", pairs))
    for job_folder, pairs in entries:
        write_deck(template, job_folder, pairs)
    return [job_folder for job_folder, _ in entries]


# CPU seconds per simulated clock of the level jobs, each simulated up to its
# last read.
def per_clock_line(costs, folders):
    names = {folder.name for folder in folders}
    cpu = sum(cost.cpu_s for cost in costs if cost.name in names)
    clocks = sum(read_record(folder / "codes.txt").time[-1] / TCLK_S for folder in folders)
    return f"cost level_clocks {clocks:.1f} level_cpu_s {cpu:.1f} cpu_s_per_clock {cpu / clocks:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.dc",
                                     description="Five DC levels of the whole circuit against the model.")
    parser.add_argument("template", type=Path)
    parser.add_argument("--clocks", type=int, required=True, help="clocks taken at each level")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice jobs that share one level's clocks")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        out = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        folders = level_jobs(out, arguments.template, arguments.clocks, arguments.jobs)
        cost = clock_cost_s(arguments.clocks / arguments.jobs + LEAD_CLOCKS)

        # every transistor job at once, the characterisation's among them
        with ThreadPoolExecutor(len(folders) + 1) as pool:
            fitting = pool.submit(characterise, out / "characterisation", supply)
            outputs = list(pool.map(lambda folder: run_level(folder, cost), folders))
            params, table, summary, _ = fitting.result()

        join_records(folders, out / "codes.txt")
        levels = measure_levels(read_record(out / "codes.txt"), LEVELS_V, arguments.clocks)
        early = first_codes([read_record(folder / "codes.txt") for folder in folders])

        model_means = []
        for level in LEVELS_V:
            codes = run_model(out / "characterisation" / "params.txt", out / "model",
                              clocks=arguments.clocks, seed=MODEL_SEED, vdiff=level)
            model_means.append(float(np.mean(codes)))
        agree = agreement_pct(levels.means, model_means, levels.span_codes)
    except (LevelError, RecordError, CharacteriseError, ModelError, OSError, ValueError) as error:
        print(f"islark.dc: error: {error}", file=sys.stderr)
        return 1

    for output in outputs:
        sys.stdout.write("".join(line + "\n" for line in output.splitlines() if line.startswith("clock ")))
    report(table, summary)
    costs = ledger()
    sys.stdout.write(cost_lines(costs, time.monotonic() - started))
    print(per_clock_line(costs, folders))
    for level, transistor, model in zip(LEVELS_V, levels.means, model_means):
        print(f"level {level * 1e3:+6.0f} mV transistors {transistor:9.4f} model {model:9.4f} "
              f"difference {model - transistor:+.4f}")
    figures = {"span_codes": levels.span_codes, "max_dev_codes": levels.max_dev_codes,
               "offset_codes": levels.offset_codes, "offset_mv": levels.offset_mv, "agree_error_pct": agree,
               "first_dev_codes": early.first_dev_codes, "later_dev_codes": early.later_dev_codes}
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
