import os
import sys
from functools import partial
from pathlib import Path

from griplight.noise import noise_source_figures, read_noise_summary
from griplight.measure import (
    agc_mid_figures, agc_point_figures, brownout_figures, channel_figures, distortion_figures, linearity_figures, read_table,
    step_down_figures, step_figures, tia_ac_figures, tia_loop_figures)

BENCHES = {
    "channel": ("pulses.txt", read_table, channel_figures),
    "agc_mid": ("pulses.txt", read_table, agc_mid_figures),
    "step": ("pulses.txt", read_table, step_figures),
    "step_down": ("pulses.txt", read_table, step_down_figures),
    "brownout": ("pulses.txt", read_table, brownout_figures),
    "tia_ac": ("tia_ac.txt", partial(read_table, complex=True), tia_ac_figures),
    "tia_loop": ("tia_loop.txt", partial(read_table, complex=True), tia_loop_figures),
    "noise_sources": ("noise_sources.txt", read_noise_summary, noise_source_figures),
    "agc_point": ("pulses.txt", read_table, agc_point_figures),
    "distortion": ("distortion.txt", read_table, distortion_figures),
    "linearity": ("linearity.txt", read_table, linearity_figures),
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m griplight.post {{{'|'.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 2
    bench = arguments[0]
    directory = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"{bench}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    file_name, reader, figures_of = BENCHES[bench]

    try:
        figures = figures_of(reader(Path(directory) / file_name))
    except ValueError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2

    status = 0
    for figure in figures:
        if figure.value is None:
            print(f"{figure.name} has no value: {figure.reason}", file=sys.stderr)
            status = 1
        else:
            print(f"{figure.name} = {figure.value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
