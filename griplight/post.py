import sys
from pathlib import Path

from griplight.measure import channel_figures, read_table, tia_ac_figures, tia_loop_figures

BENCHES = {
    "channel": (False, channel_figures),
    "tia_ac": (True, tia_ac_figures),
    "tia_loop": (True, tia_loop_figures),
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m griplight.post {{{'|'.join(BENCHES)}}} DIR", file=sys.stderr)
        return 2
    bench, directory = arguments
    is_complex, figures_of = BENCHES[bench]

    try:
        figures = figures_of(read_table(Path(directory) / f"{bench}.txt", complex=is_complex))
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
