# Tuning curves on the transistors

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from masvarel import meas, model  # noqa: E402
from masvarel.band_table import CTRL_POINTS  # noqa: E402
from masvarel.model_bench import TAIL_CODE, Bench, BenchError, _environment, _label  # noqa: E402

WORKERS = 8


def main():
    bench = Bench(Path(_environment("SIGNOFF_DIR")))
    try:
        # run every band at every control point, as the tune bench runs its two ends
        readings = [(_label(band, ctrl), band, TAIL_CODE, ctrl) for band in range(16) for ctrl in CTRL_POINTS]
        results = bench.read_transients(bench.start_transients(readings, WORKERS, "curve"))
    finally:
        bench.stop()

    # print each reading under the band table's name
    for band in range(16):
        for ctrl in CTRL_POINTS:
            label = _label(band, ctrl)
            print(f"f_{label}_ghz = {results[label][0] / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, meas.MeasurementError) as error:
        print(f"curve: {error}", file=sys.stderr)
        sys.exit(1)
