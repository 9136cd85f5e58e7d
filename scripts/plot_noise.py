# ----------------------------------------------------------------------------
# plot_noise.py  generates doc/noise.png from noise bench sweeps
# ----------------------------------------------------------------------------

"""Runs the noise bench at typical over the line capacitance and the feedback code, writes
doc/noise.png and build/datasheet/noise.csv, and prints the table for the datasheet."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import figures as measure
from scripts import datasheet_sim as sim

CONFIG    = "signoff/channel.toml"
CORNER    = "typical"
LINE_PF   = [10, 20, 30, 40, 50, 60]
CODES     = [1, 2, 4, 8, 15]
OTHER     = [3, 5, 6, 7, 9, 10, 11, 12, 13, 14]
NOMINAL   = 30
LIMIT_E   = 700
INTERVAL  = 20e-6


def noise_of(folder, printed, where):
    """Noise from the run's own spectrum, checked against the figure that its post printed."""
    found = measure.noise_figures(folder / "noise.txt", INTERVAL, 1e3, 15e-12, 27.0)
    shown = sim.figure(printed, "noise_e", where)
    if abs(found["noise_e"] - shown) > 1e-4 * shown:
        raise sim.RunError(f"{where}: {found['noise_e']:.6g} e from noise.txt against {shown:.6g} e printed")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_noise")
    parser.add_argument("--out", default="build/datasheet/noise")
    parser.add_argument("--plot", default="doc/noise.png")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    out = pathlib.Path(options.out)

    try:
        revision = sim.commit()
        lines = sim.simulate(CONFIG, "noise", CORNER, out / "line",
                             {"cin": [f"{value}p" for value in LINE_PF], "code": CODES}, options.jobs)
        codes = sim.simulate(CONFIG, "noise", CORNER, out / "code", {"code": OTHER}, options.jobs)

        # Noise by line and code
        table = {}
        for line_pf in LINE_PF:
            for code in CODES:
                folder, printed = lines[sim.key({"cin": line_pf * 1e-12, "code": code})]
                table[line_pf, code] = noise_of(folder, printed, f"cin {line_pf} pF, code {code}")
        for code in OTHER:
            folder, printed = codes[sim.key({"code": code})]
            table[NOMINAL, code] = noise_of(folder, printed, f"cin {NOMINAL} pF, code {code}")
    except (sim.RunError, measure.MeasureError) as error:
        print(f"plot_noise: error: {error}", file=sys.stderr)
        return 1

    # Table for the datasheet
    csv = out / "noise.csv"
    csv.parent.mkdir(parents=True, exist_ok=True)
    rows = ["line_pf,code,feedback_ff,noise_e,acquisition_e,readout_e"]
    for (line_pf, code), found in sorted(table.items()):
        rows.append(f"{line_pf},{code},{code * 2000 / 15:.0f},{found['noise_e']:.1f},"
                    f"{found['acquisition_e']:.1f},{found['readout_e']:.1f}")
    csv.write_text("\n".join(rows) + "\n")
    print("\n".join(rows))

    # Plot
    figure, (by_line, by_code) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for code in CODES:
        by_line.plot(LINE_PF, [table[line_pf, code]["noise_e"] for line_pf in LINE_PF], "o-",
                     markersize=3, label=f"{code * 2000 / 15:.0f} fF")
    by_line.axhline(LIMIT_E, color="grey", linestyle="--", linewidth=0.8)
    by_line.set_xlabel("Input capacitance (pF)")
    by_line.set_ylabel("Input noise (e rms)")
    by_line.legend(title="Cf", fontsize=7, title_fontsize=7)
    by_line.grid(alpha=0.3)

    all_codes = sorted(code for line_pf, code in table if line_pf == NOMINAL)
    by_code.plot(all_codes, [table[NOMINAL, code]["noise_e"] for code in all_codes], "o-", markersize=3,
                 label="total")
    by_code.plot(all_codes, [table[NOMINAL, code]["acquisition_e"] for code in all_codes], "s--",
                 markersize=3, label="acquisition")
    by_code.set_xlabel(f"CF code (133 fF steps), {NOMINAL} pF line")
    by_code.set_ylabel("Input noise (e rms)")
    by_code.legend(fontsize=7)
    by_code.grid(alpha=0.3)

    figure.suptitle(f"Noise bench, typical, BW 3, 20 us CDS, .noise estimate ({revision})", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.plot, metadata={"Software": "scripts/plot_noise.py"})
    print(f"plot_noise: wrote {options.plot} and {csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
