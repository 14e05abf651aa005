#!/usr/bin/env python3
"""Read a gm/ID table at one length and gm/ID, or at one VGS."""
import argparse
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

TABLES = Path(__file__).resolve().parent / "tables"
COLUMNS = ["l_um", "vgs_v", "vov_v", "id_per_um_a", "gm_id_per_v", "intrinsic_gain", "ft_hz"]


def load(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run sizing/gmid.py")
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    if data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {len(COLUMNS)}")
    return data


def at_gm_id(device, corner, length_um, gm_id):
    """Operating point of the strong-inversion side of the curve at this gm/ID."""
    data = load(device, corner)
    rows = data[np.isclose(data[:, 0], length_um)]
    if len(rows) == 0:
        raise ValueError(f"no sweep at L = {length_um} um")
    # the falling branch of gm/ID, past its weak-inversion plateau
    peak = int(np.argmax(rows[:, 4]))
    branch = rows[peak:]
    if not branch[-1, 4] <= gm_id <= branch[0, 4]:
        raise ValueError(f"gm/ID {gm_id} outside {branch[-1, 4]:.1f} to {branch[0, 4]:.1f}")
    order = np.argsort(branch[:, 4])
    result = {}
    for column, name in enumerate(COLUMNS):
        result[name] = float(interp1d(branch[order, 4], branch[order, column])(gm_id))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=["nfet_01v8", "pfet_01v8"])
    parser.add_argument("corner", choices=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("length_um", type=float)
    parser.add_argument("gm_id", type=float)
    arguments = parser.parse_args()
    point = at_gm_id(arguments.device, arguments.corner, arguments.length_um, arguments.gm_id)
    print(f"VGS {point['vgs_v']:.3f} V  ID/W {point['id_per_um_a'] * 1e6:.2f} uA/um  "
          f"gm/gds {point['intrinsic_gain']:.1f}  fT {point['ft_hz'] / 1e9:.2f} GHz")


if __name__ == "__main__":
    main()
