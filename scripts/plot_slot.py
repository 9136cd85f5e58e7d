# ----------------------------------------------------------------------------
# plot_slot.py  generates doc/readout_slot.png from the settle bench
# ----------------------------------------------------------------------------

"""Runs the settle bench at typical and plots the bus lines through the previous channel's slot
and the readout slot that follows, with the bus error against its final value."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import figures as measure
from scripts import datasheet_sim as sim

CONFIG = "signoff/channel.toml"
CORNER = "typical"

# Slot of the channel under test in readout_pair.inc (td = 330 ns) and the read of the settle
# figure, as its post in the channel configuration takes them
SLOT  = 330e-9
READ  = 577e-9
PHASES = [("release", 0, 10e-9), ("precharge", 10e-9, 180e-9), ("break", 180e-9, 190e-9),
          ("cap on bus", 190e-9, 250e-9)]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_slot")
    parser.add_argument("--out", default="build/datasheet/slot")
    parser.add_argument("--plot", default="doc/readout_slot.png")
    options = parser.parse_args(arguments)

    try:
        revision = sim.commit()
        folder, printed = sim.only_run(sim.simulate(CONFIG, "settle", CORNER, pathlib.Path(options.out), jobs=1))
        data = folder / "settle.txt"
        table = measure.read_table(data)
        time = measure.column(table, "time", data)
        rising = measure.column(table, "v(busp1)", data)
        falling = measure.column(table, "v(busn2)", data)
        rising_final = float(np.interp(READ, time, measure.column(table, "v(busp2)", data)))
        falling_final = float(np.interp(READ, time, measure.column(table, "v(busn1)", data)))
        settled = measure.settle_figures(data, SLOT, READ)
    except (sim.RunError, measure.MeasureError) as error:
        print(f"plot_slot: error: {error}", file=sys.stderr)
        return 1
    for name, value, case in settled:
        print(f"{name} = {value:.6g}  ({case})")

    # Plot
    figure, (levels, errors) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    nanoseconds = time * 1e9
    levels.plot(nanoseconds, rising, label="BUSP, 2.3 V read after 0.8 V")
    levels.plot(nanoseconds, falling, label="BUSN, 0.8 V read after 2.3 V")
    for number, (name, start, end) in enumerate(PHASES):
        levels.axvspan((SLOT + start) * 1e9, (SLOT + end) * 1e9, color=f"C{number + 2}", alpha=0.12, lw=0)
        if end - start > 20e-9:
            levels.text((SLOT + (start + end) / 2) * 1e9, 2.55, name, ha="center", fontsize=6)
    levels.text(SLOT * 0.5e9, 2.55, "previous channel's slot", ha="center", fontsize=6)
    levels.set_ylabel("Bus line (V)")
    levels.set_ylim(0.5, 2.7)
    levels.legend(fontsize=7, loc="center left")
    levels.grid(alpha=0.3)

    window = (time >= SLOT) & (time <= READ)
    errors.semilogy(nanoseconds[window], np.abs(rising[window] - rising_final) * 1e3 + 1e-4, label="BUSP")
    errors.semilogy(nanoseconds[window], np.abs(falling[window] - falling_final) * 1e3 + 1e-4, label="BUSN")
    errors.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    errors.axvline((SLOT + 250e-9) * 1e9, color="grey", linestyle=":", linewidth=0.8)
    errors.set_ylim(1e-2, 3e3)
    errors.set_xlabel("Time (ns)")
    errors.set_ylabel("Error to final (mV)")
    errors.legend(fontsize=7)
    errors.grid(alpha=0.3)

    figure.suptitle(f"Settle bench, typical, previous slot then readout slot ({revision})", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.plot, metadata={"Software": "scripts/plot_slot.py"})
    print(f"plot_slot: wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
