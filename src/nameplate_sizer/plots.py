"""Small plots of the gm/ID tables for doc/: five corners at 27 C for each device."""

from pathlib import Path

import numpy as np

from . import decks, lookup

L_UM = {"nfet_01v8_lvt": 1.0, "pfet_01v8_lvt": 1.0, "nfet_01v8": 1.0, "nfet_03v3_nvt": 0.74}
VDS = 0.6
W_UM = 4.0
SOURCE = "made by `nameplate-sizer plots` from build/tables"


def curves(table, l):
    wi = int(np.argmin(abs(table.widths - W_UM)))
    li = int(np.argmin(abs(table.lengths - l)))
    di = int(np.argmin(abs(table.vds - VDS)))
    current = table.data["id"][wi, li, 0, di]
    gm = table.data["gm"][wi, li, 0, di]
    gds = table.data["gds"][wi, li, 0, di]
    usable = current > 1e-13
    return (table.vgs[usable], gm[usable] / current[usable], current[usable] / table.widths[wi],
            gm[usable] / gds[usable], table.lengths[li])


def make(root, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device, l in L_UM.items():
        figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
        for corner in decks.CORNERS:
            table = lookup.load(device, corner, 27, root)
            vgs, gm_id, id_w, gain, length = curves(table, l)
            axes[0].plot(vgs, gm_id, label=corner)
            axes[1].semilogy(gm_id, id_w)
            axes[2].semilogy(gm_id, gain)
        axes[0].set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)")
        axes[1].set(xlabel="gm/ID (1/V)", ylabel="ID/W (A/um)")
        axes[2].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
        axes[0].legend(fontsize=7)
        figure.suptitle(f"{device}, W = {W_UM:g} um, L = {length:g} um, |VDS| = {VDS} V, VSB = 0, 27 C",
                        fontsize=9)
        figure.tight_layout()
        path = out / f"{device}_gmid.png"
        figure.savefig(path, metadata={"Description": SOURCE})
        plt.close(figure)
        written.append(path)
    return written
