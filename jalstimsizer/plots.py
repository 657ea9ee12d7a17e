# ------------------------------------------------------------------------------
# plots.py    gm/ID curves of the 5 V transistors, drawn by gnuplot
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np

from .kit import SizesError
from .lookup import Tables

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
CORNERS = ("tt", "slow_cold", "fast_hot")
LENGTHS = (0.5, 1.0, 4.0)
VDS = 2.5
VSB = 0.0

# Below this, ID is junction and gate-induced leakage rather than channel current.
LEAST_ID_W = 1e-11

PLOTS = {
    "gmid_idw": ("id_w", "gm_id", "I_D/W (A/um)", "g_m/I_D (1/V)", "x"),
    "gmgds_gmid": ("gm_id", "gm_gds", "g_m/I_D (1/V)", "g_m/g_{ds}", "y"),
}


class PlotError(SizesError):
    pass


def curve(table, corner, length):
    vgs = table.axes["vgs"]
    point = dict(corner=corner, l=length, vgs=vgs, vds=VDS, vsb=VSB)
    current = table.lookup("id_w", **point)
    keep = current >= LEAST_ID_W
    point["vgs"] = vgs[keep]
    return {name: table.lookup(name, **point) for name in ("id_w", "gm_id", "gm_gds")}


def script(device, width, plot, data, png):
    x, y, xlabel, ylabel, logscale = PLOTS[plot]
    columns = {"id_w": 1, "gm_id": 2, "gm_gds": 3}
    lines = [
        'set terminal pngcairo size 900,600 font "sans,11"',
        f'set output "{png.name}"',
        f'set title "{device}, W = {width:g} um, VDS = {VDS:g} V, VSB = {VSB:g} V" noenhanced',
        "set grid",
        f"set logscale {logscale}",
        f'set format {logscale} "10^{{%L}}"',
        f'set xlabel "{xlabel}"',
        f'set ylabel "{ylabel}"',
        "set key outside right top",
    ]
    clauses = []
    block = 0
    for colour, corner in enumerate(CORNERS, start=1):
        for dash, length in enumerate(LENGTHS, start=1):
            clauses.append(f'"{data.name}" index {block} using {columns[x]}:{columns[y]} '
                           f'with lines lw 2 lc {colour} dt {dash} title "{corner}, L = {length:g} um" noenhanced')
            block += 1
    lines.append("plot " + ", \\\n     ".join(clauses))
    return "\n".join(lines) + "\n"


def draw_gmid(tables_folder="build/gmid", out="build/gmid/plots"):
    gnuplot = shutil.which("gnuplot")
    if gnuplot is None:
        raise PlotError("gnuplot is not on PATH; make setup installs it")
    tables = Tables(tables_folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    written = []
    for device in DEVICES:
        table = tables.device(device)
        data = out / f"{device}.dat"
        blocks = []
        for corner in CORNERS:
            for length in LENGTHS:
                values = curve(table, corner, length)
                rows = np.column_stack([values["id_w"], values["gm_id"], values["gm_gds"]])
                blocks.append(f"# {corner} L = {length:g} um\n"
                              + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
        data.write_text("# id_w gm_id gm_gds\n" + "\n\n\n".join(blocks) + "\n")

        for plot in PLOTS:
            png = out / f"{device}_{plot}.png"
            png.unlink(missing_ok=True)
            deck = out / f"{device}_{plot}.gp"
            deck.write_text(script(device, table.w, plot, data, png))
            run = subprocess.run([gnuplot, deck.name], cwd=out, capture_output=True, text=True)
            if run.returncode != 0 or not png.is_file() or png.stat().st_size == 0:
                raise PlotError(f"gnuplot failed on {deck}: {run.stderr.strip()[-500:]}")
            written.append(png)
    return written
