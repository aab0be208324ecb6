# ----------------------------------------------------------------------------
# model_bench.py -- characterisation, then the model's tone spectrum
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from islark.budget import (BudgetError, DesignPoint, corner_shares, format_table, noise_ceiling_db, ring_noise_vrms,
                           sndr_db, tone_vrms, total_vrms)
from islark.characterise import CharacteriseError, characterise, report
from islark.gate import cost_lines, ledger
from islark.levels import LevelError, environment
from islark.model import ModelError, run_model
from islark.params import ParamsError, read_params
from islark.spectrum import AMPLITUDE_V, MIN_LENGTH, coherent_tone_hz, measure_tone

NOMINAL_SEED = 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.model_bench",
                                     description="Characterise this corner and measure the model's tone.")
    parser.add_argument("--clocks", type=int, default=MIN_LENGTH, help="codes in the spectrum")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        out = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        seed = int(os.environ.get("SIGNOFF_SEED") or NOMINAL_SEED)
        _, table, summary, _ = characterise(out / "characterisation", supply)
        params_path = out / "characterisation" / "params.txt"

        tone_hz = coherent_tone_hz(arguments.clocks)
        codes = run_model(params_path, out / "model", clocks=arguments.clocks, seed=seed,
                          amplitude=AMPLITUDE_V, frequency=tone_hz)
        tone = measure_tone(codes, tone_hz, length=arguments.clocks)

        params = read_params(params_path)
        corner, shares = corner_shares(params)
        ring_vrms = ring_noise_vrms(params, corner)
        ceiling_db = noise_ceiling_db(shares)
    except (CharacteriseError, LevelError, ModelError, ParamsError, BudgetError, OSError, ValueError) as error:
        print(f"islark.model_bench: error: {error}", file=sys.stderr)
        return 1

    report(table, summary)
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    print(format_table(shares))
    budget_db = sndr_db(tone_vrms(DesignPoint()), total_vrms(shares))
    print(f"budget from this characterisation: {budget_db:.2f} dB SNDR")
    print(f"tone {tone.tone_hz:.4f} Hz, {tone.cycles} cycles in {arguments.clocks} codes, seed {seed}")
    figures = {"sndr_db": tone.sndr_db, "hd2_dbc": tone.hd2_dbc, "hd3_dbc": tone.hd3_dbc,
               "gain_codes_per_v": tone.gain_codes_per_v, "budget_sndr_db": budget_db,
               "ring_noise_uvrms": ring_vrms * 1e6, "noise_ceiling_db": ceiling_db}
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
