# Model sweep picture

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def sweep_png(curves, points, path, title):
    rsw = curves["rsw_ohm"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 8), sharex=True)

    # amplitude, equations (4) to (6)
    top.semilogx(rsw, curves["vosc_eq4"], "C0-", label="equation (4)")
    top.semilogx(rsw, curves["vosc_eq5"], "C0--", lw=1, label="equation (5), large R_SW")
    top.semilogx(rsw, curves["vosc_eq6"], "C0:", lw=1, label="equation (6), full settling")
    if "spice_vosc" in points:
        top.semilogx(points["rsw_ohm"], points["spice_vosc"], "ko", mfc="none", label="ngspice, ideal switches")
    top.set_ylim(0, 1.15 * float(np.max(curves["vosc_eq6"])))
    top.set_ylabel("V_OSC (V peak-to-peak)")
    top.legend(loc="lower left", fontsize=8)
    top.grid(True, which="both", alpha=0.3)

    # supply energy per cycle, equations (8) to (10)
    femto = 1e15
    bottom.loglog(rsw, curves["esup_eq8"] * femto, "C1-", label="equations (7) and (8)")
    bottom.loglog(rsw, curves["esup_eq9"] * femto, "C1--", lw=1, label="equation (9), large R_SW")
    bottom.loglog(rsw, curves["esup_eq10"] * femto, "C1:", lw=1, label="equation (10), full settling")
    if "spice_esup" in points:
        bottom.loglog(points["rsw_ohm"], points["spice_esup"] * femto, "ko", mfc="none", label="ngspice, ideal switches")
    low = float(np.min(curves["esup_eq8"])) * femto
    high = float(np.max(curves["esup_eq10"])) * femto
    bottom.set_ylim(low / 2, high * 2)
    bottom.set_ylabel("E_SUP per cycle (fJ)")
    bottom.set_xlabel("R_SW (ohm)")
    bottom.legend(loc="lower left", fontsize=8)
    bottom.grid(True, which="both", alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
