import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
import rx_clkbuf  # noqa: E402
import rx_preamp  # noqa: E402
import rx_sampler  # noqa: E402
import rx_term  # noqa: E402
import rx_top  # noqa: E402
import rx_trim_dac  # noqa: E402

# CELLS
# Each is drawn into a layout of its own and written as NAME.gds.
CELLS = {
    "rx_clkbuf": rx_clkbuf.draw,
    "rx_preamp": rx_preamp.draw,
    "rx_sampler": rx_sampler.draw,
    "rx_term": rx_term.draw,
    "rx_top": rx_top.draw,
    "rx_trim_dac": rx_trim_dac.draw,
}


def main(folder, names=None):
    os.makedirs(folder, exist_ok=True)
    for name in names or CELLS:
        layout = devices.new_layout()
        cell = CELLS[name](layout)
        assert cell.name == name
        layout.write(os.path.join(folder, f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")

    # The benches that judge the termination put this wiring at its pins.
    if rx_term.WIRING:
        rx_term.wiring_netlist(os.path.join(folder, "rx_term_wiring.sp"))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: receiver.py OUTDIR [CELL ...]")
    main(sys.argv[1], sys.argv[2:])
