# Band table test logs

from pathlib import Path

CTRL_POINTS = tuple(round(0.2 + 0.1 * step, 1) for step in range(9))
HERE = Path(__file__).resolve().parent


def curve(top_of_band0, band_range, step):
    # falls with the square of CTRL above 0.2 V, steepest at 1.0 V as on the varactors
    def freq(band, ctrl):
        top = top_of_band0 - step * band
        return top - band_range * ((ctrl - 0.2) / 0.8) ** 2
    return freq


def lines(freq):
    text = ["Circuit: band table case", "f_b08_ctrl_v = 0.6"]
    for band in range(16):
        for ctrl in CTRL_POINTS:
            label = f"c{ctrl:.1f}".replace(".", "p")
            text.append(f"f_b{band:02d}_{label}_ghz = {freq(band, ctrl):.5f}")
    return text


def write(name, text):
    (HERE / f"band_log_{name}.log").write_text("\n".join(text) + "\n")


# two good logs
typical = lines(curve(5.50, 0.12, 0.07))
write("typical", typical)
write("fast", lines(curve(5.40, 0.10, 0.065)))


# each bad log is the typical one with one line spoilt
def spoilt(name, old, new):
    index = typical.index(old)
    text = typical[:index] + ([new] if new is not None else []) + typical[index + 1:]
    write(name, text)


spoilt("garbled", "f_b07_c0p2_ghz = 5.01000", "f_b07_c0p2_ghz = 5.01.000")
spoilt("missing", "f_b11_c1p0_ghz = 4.61000", None)
spoilt("nan", "f_b03_c1p0_ghz = 5.17000", "f_b03_c1p0_ghz = nan")
spoilt("short_name", "f_b05_c0p2_ghz = 5.15000", "f_b5_c0p2_ghz = 5.15000")
spoilt("rising", "f_b04_c0p7_ghz = 5.17312", "f_b04_c0p7_ghz = 5.19500")
spoilt("unknown_point", "f_b02_c0p5_ghz = 5.34313", "f_b02_c1p1_ghz = 5.34313")
