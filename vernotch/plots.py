"""Datasheet plots"""

import argparse
from pathlib import Path

import numpy as np

from . import loop, modulator_bench, rawfile, spectrum


def output_spectrum(raw, figure_path, cycles):
    """Spectrum of the transistor codes of one whole-circuit run beside the ideal loop's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stimulus = modulator_bench.Stimulus(cycles, 50e-9)
    codes, chops, units, writes = modulator_bench.sample(rawfile.read(raw), stimulus, 1.2)
    summation, integrator, start = stimulus.ideal_inputs()
    errors = np.zeros(loop.ELEMENTS)
    errors[modulator_bench.PLANTED_ELEMENT] = modulator_bench.PLANTED_ERROR
    calibrating = np.arange(cycles) >= modulator_bench.CAL_START
    ideal = loop.simulate(summation, integrator, start, errors, calibrating, modulator_bench.WINDOW)[0]

    measured = slice(modulator_bench.SETTLE, modulator_bench.SETTLE + modulator_bench.RECORD)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for data, label in ((ideal, "ideal loop"), (codes, "transistors, tt")):
        power = spectrum.power_spectrum(2 * data[measured] - 15)
        power_dbfs = 10 * np.log10(np.maximum(power, 1e-12) / power.max())
        frequency = np.arange(len(power)) / modulator_bench.RECORD
        axes.plot(frequency, power_dbfs, drawstyle="steps-mid", label=label)
    axes.axvline(1 / 32, color="grey", linestyle=":", label="OSR 16 band edge")
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power, dB below the tone")
    axes.set_ylim(-90, 5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(figure_path)


def noise_transfer(figure_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    response = loop.noise_transfer(8)
    frequency = np.linspace(1e-4, 0.5, 500)
    gain = np.abs(np.polyval(response[::-1], np.exp(-2j * np.pi * frequency)))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency, 20 * np.log10(np.maximum(gain, 1e-9)))
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("|NTF|, dB")
    axes.set_ylim(-80, 20)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(figure_path)


def layout_view(gds, figure_path):
    """The drawn DAC from its GDS, in the kit's layer colours, down to TopMetal2."""
    import os

    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(figure_path), 640, 640, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="modulator.raw of a whole-circuit run")
    parser.add_argument("--cycles", type=int, default=modulator_bench.FIRST_SAMPLE + modulator_bench.WINDOW + 2)
    parser.add_argument("--gds", help="the DAC's GDS, from make layout")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--no-ntf", action="store_true", help="leave out the noise transfer plot")
    options = parser.parse_args()
    out = Path(options.out)
    if not options.no_ntf:
        print("plotting the noise transfer function")
        noise_transfer(out / "ntf.png")
    if options.gds:
        print(f"drawing {options.gds}")
        layout_view(options.gds, out / "dac_layout.png")
    if options.raw:
        print(f"plotting the spectrum of {options.raw}")
        output_spectrum(options.raw, out / "spectrum_tt.png", options.cycles)


if __name__ == "__main__":
    main()
