"""gm/ID tables of the kit's sg13_lv devices, swept with ngspice."""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {"typical": ("mos_tt", 27), "slow": ("mos_ss", 0), "fast": ("mos_ff", 70)}
FIELDS = ["ids", "gm", "gds", "vth", "cgg"]
WIDTH = 1e-6


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {MODELS / 'osdi' / (name + '.osdi')}")
    return "\n".join(lines) + "\n"


def deck(kind, length, corner, vds, vsb, step):
    lib, temp = CORNERS[corner]
    probe = f"@n.xm1.nsg13_lv_{kind}"
    saves = " ".join(f"{probe}[{field}]" for field in FIELDS)
    # PMOS is swept as a mirror image: source on the rail, gate and drain below it
    sign = -1 if kind == "pmos" else 1
    return f"""gm/ID sweep {kind} L={length}
.lib {MODELS / 'models' / 'cornerMOSlv.lib'} {lib}
.temp {temp}
XM1 D G S B sg13_lv_{kind} w={WIDTH} l={length}
VD D 0 {sign * vds}
VG G 0 0
VS S 0 0
VB B 0 {-sign * vsb}
.control
save {saves}
dc VG 0 {sign * 1.0} {sign * step}
wrdata table.txt {saves}
.endc
.end
"""


def sweep(kind, length, corner="typical", vds=0.3, vsb=0.0, step=0.005):
    """Columns: vgs, id/W (A/um), gm/id (1/V), gds/id, vth, cgg/W (F/um)."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "sweep.sp").write_text(deck(kind, length, corner, vds, vsb, step))
        subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, check=True,
                       capture_output=True, text=True)
        raw = np.loadtxt(Path(folder, "table.txt"))
    vgs = np.abs(raw[:, 0])
    ids, gm, gds, vth, cgg = (np.abs(raw[:, 1 + 2 * n]) for n in range(len(FIELDS)))
    keep = ids > 0
    scale = WIDTH * 1e6
    return np.column_stack([vgs[keep], ids[keep] / scale, gm[keep] / ids[keep],
                            gds[keep] / ids[keep], vth[keep], cgg[keep] / scale])


def current_density(table, gm_id):
    """id/W in A/um where the curve crosses a gm/ID target (falls with VGS)."""
    order = np.argsort(table[:, 2])
    return float(np.interp(gm_id, table[order, 2], table[order, 1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["nmos", "pmos"])
    parser.add_argument("--length", type=float, nargs="+", default=[0.5e-6, 1e-6, 2e-6, 4e-6])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    parser.add_argument("--vds", type=float, default=0.3)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    for length in args.length:
        table = sweep(args.kind, length, args.corner, args.vds, args.vsb)
        name = f"{args.kind}_{args.corner}_L{length * 1e6:g}u.csv"
        np.savetxt(args.out / name, table, delimiter=",",
                   header="vgs_v,id_per_um_a,gm_id_per_v,gds_id_per_v,vth_v,cgg_per_um_f")
        weak = table[table[:, 2] > 20]
        edge = weak[-1] if len(weak) else table[0]
        print(f"{name}: vth = {table[len(table) // 2, 4]:.3f} V, "
              f"gm/id 20 at vgs = {edge[0]:.3f} V, id/W = {edge[1]:.3g} A/um")


if __name__ == "__main__":
    main()
