import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor

import yaml

from . import library, netlist, sizes, spice

# FO4 of an inverter sized as sg13g2_inv_1: four times its input charge over VDD at typ (3.75 fF)
FO4_FARADS = 15e-15
EDGE_SECONDS = 50e-12  # 0 to 100%, about 40 ps from 10% to 90%


def deck(spec, cell_sizes, keeper, corner):
    """A rise to Y rise and CLK fall to Y fall at a FO4 load, and the cell's VDD current in the precharge state."""
    circuit = netlist.spice(spec, netlist.devices(spec, cell_sizes, keeper))
    vdd = corner.vdd
    others = " ".join("0" for _ in spec.inputs[1:])
    return "\n".join([
        f"* {spec.name} evaluate delay and precharge leakage at {corner.name}", spice.header(corner), circuit,
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 pwl(0 0 1n 0 {1e-9 + EDGE_SECONDS} {vdd} 3n {vdd} {3e-9 + EDGE_SECONDS} 0)",
        f"va a 0 pwl(0 0 2n 0 {2e-9 + EDGE_SECONDS} {vdd})",
        f"xdut a {others} clk y vdd 0 {spec.name}",
        f"cload y 0 {FO4_FARADS}",
        f"xleak 0 {others} 0 yl vdd_leak 0 {spec.name}",
        f"vleak vdd_leak 0 {vdd}",
        ".tran 1p 5n",
        f".meas tran a_to_y trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} rise=1",
        f".meas tran precharge trig v(clk) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} fall=1",
        ".meas tran leakage find i(vleak) at=5n",
        ".end", ""])


def minvp_table(lengths, corners=("typ", "slow")):
    spec = library.spec("DOM_OR4")
    root = library.root()
    base = sizes.read(root / "cells" / "DOM_OR4" / "sizes.yaml", spec)
    keeper = yaml.safe_load((root / "cells" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    keeper = {name: keeper[name] for name in ("MKP1", "MKP2")}

    def one(point):
        length, corner = point
        trial = copy.deepcopy(base)
        trial["devices"]["MINVP"]["l"] = length
        text = spice.run(deck(spec, trial, keeper, spice.CORNERS[corner]), root / "build" / "study" / f"minvp_{length}_{corner}")
        found = spice.values(text, "a_to_y", "precharge", "leakage")
        return found["a_to_y"] * 1e12, found["precharge"] * 1e12, -found["leakage"] * spice.CORNERS[corner].vdd * 1e12

    points = [(length, corner) for length in lengths for corner in corners]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(points, pool.map(one, points)))
    width = base["devices"]["MINVP"]["w"]
    lines = ["MINVP w/l  " + "".join(f"  A to Y  precharge  leakage ({corner})" for corner in corners)]
    for length in lengths:
        lines.append(f"{width:g}/{length:<7g}" + "".join("{:7.1f} ps {:7.1f} ps {:7.1f} pW      ".format(*results[length, corner])
                                                        for corner in corners))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blade.study")
    parser.add_argument("study", choices=["minvp"])
    parser.add_argument("--lengths", type=float, nargs="+", default=[0.13, 0.14, 0.15, 0.16, 0.18])
    args = parser.parse_args(argv)
    print(minvp_table(args.lengths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
