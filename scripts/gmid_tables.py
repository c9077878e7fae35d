#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK, "sky130A", "libs.tech", "combined")

# CORNERS
# name: (fet corner, res/cap corner file, temperature C)
CORNERS = {
    "tt": ("tt", "res_typical__cap_typical", 27),
    "ss": ("ss", "res_high__cap_high", -40),
    "ff": ("ff", "res_low__cap_low", 125),
}

# SWEEP
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
LENGTHS_UM = (1, 2, 4, 8)
W_UM = 10
VDS_V = 1.0
DVDS_V = 0.05
VGS_MAX_V = 3.3
VGS_STEP_V = 0.01
SUPPLY_V = 5.0  # PMOS source and well, below a 5 V device's breakdown

COLUMNS = ("vgs", "id1", "id2", "vth")


def header(corner):
    """Continuous models, included as the sign-off decks include them."""
    fet, rescap, temp = CORNERS[corner]
    res = {"res_typical__cap_typical": ("nom", "nom"), "res_high__cap_high": ("high", "high"),
           "res_low__cap_low": ("low", "low")}[rescap]
    inc = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res[0]}.spice",
           f"continuous/parameters_cap_{res[1]}.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", f"corners/{fet}.spice",
           f"corners/{fet}/specialized_cells.spice", f"rescap/{rescap}.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(COMBINED, f)}" for f in inc]
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def deck(corner, device, l_um, outfile):
    pmos = device.startswith("pfet")
    name = f"sky130_fd_pr__{device}"
    ad = W_UM * 0.29  # 0.29 um of diffusion beside the gate, as the kit draws it
    pd = 2 * (W_UM + 0.29)
    if pmos:
        src = f"VS s 0 {SUPPLY_V}\nVG g s 0\nVD d s {-VDS_V}"
    else:
        src = "VS s 0 0\nVG g s 0\nVD d s {VDS_V}".format(VDS_V=VDS_V)
    sign = -1.0 if pmos else 1.0
    vth = f"@m.xm.m{name}[vth]"
    return f"""gm/ID sweep {device} {corner} L={l_um}
{header(corner)}
{src}
XM d g s s {name} W={W_UM} L={l_um} ad={ad} as={ad} pd={pd} ps={pd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VD) v(g) v(s) {vth}
dc VG 0 {sign * VGS_MAX_V} {sign * VGS_STEP_V}
let vgs = abs(v(g) - v(s))
let id1 = abs(i(VD))
let vth = abs({vth})
alter VD {sign * (VDS_V + DVDS_V)}
dc VG 0 {sign * VGS_MAX_V} {sign * VGS_STEP_V}
let id2 = abs(i(VD))
wrdata {outfile} dc1.vgs dc1.id1 id2 dc1.vth
quit 0
.endc
.end
"""


def parse_sweep(text):
    """ValueError on a missing column, a short or non-numeric row, or under three points."""
    lines = [ln.split() for ln in text.strip().splitlines() if ln.strip()]
    if len(lines) < 4:
        raise ValueError("sweep table: fewer than three data rows")
    names = lines[0]
    # vectors of another plot are written as dc1.vgs, so only the stem is kept
    names = [n.split(".")[-1] for n in names]
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise ValueError(f"sweep table: missing columns {missing}")
    rows = []
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"sweep table line {k}: {len(row)} fields, expected {len(names)}")
        try:
            rows.append([float(x) for x in row])
        except ValueError as exc:
            raise ValueError(f"sweep table line {k}: not numeric") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError("sweep table: non-finite value")
    return {c: data[:, names.index(c)] for c in COLUMNS}


def gmid_table(sweep, w_um=W_UM, dvds_v=DVDS_V):
    """gm/ID = d ln(ID)/dVGS, by central differences."""
    vgs, id1 = sweep["vgs"], sweep["id1"]
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("sweep table: VGS not strictly rising")
    if np.any(id1 <= 0):
        raise ValueError("sweep table: non-positive drain current")
    gm_id = np.gradient(np.log(id1), vgs)
    gds = (sweep["id2"] - id1) / dvds_v
    return {"vgs_v": vgs, "id_a": id1, "gm_id_per_v": gm_id, "id_w_a_per_um": id1 / w_um,
            "gds_s": gds, "vth_v": sweep["vth"]}


def write_csv(path, table):
    keys = list(table)
    data = np.column_stack([table[k] for k in keys])
    np.savetxt(path, data, delimiter=",", header=",".join(keys), comments="", fmt="%.6e")


def run_one(corner, device, l_um, outdir):
    with tempfile.TemporaryDirectory(dir=outdir) as tmp:
        raw = os.path.join(tmp, "sweep.txt")
        cir = os.path.join(tmp, "sweep.sp")
        with open(cir, "w") as f:
            f.write(deck(corner, device, l_um, raw))
        res = subprocess.run(["ngspice", "-b", cir], capture_output=True, text=True, timeout=300)
        if res.returncode != 0 or not os.path.exists(raw):
            raise RuntimeError(f"ngspice failed for {device} {corner} L={l_um}:\n"
                               + res.stdout[-2000:] + res.stderr[-2000:])
        with open(raw) as f:
            table = gmid_table(parse_sweep(f.read()))
    path = os.path.join(outdir, f"{device}_{corner}_L{l_um}.csv")
    write_csv(path, table)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description="gm/ID tables of the kit's 5 V MOS "
                                 "(nfet/pfet_g5v0d10v5) for sizing khatrip's blocks.")
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        for corner in args.corners:
            for device in DEVICES:
                for l_um in LENGTHS_UM:
                    print(run_one(corner, device, l_um, args.out))
    except (RuntimeError, ValueError, subprocess.TimeoutExpired, OSError) as exc:
        print(f"gmid_tables: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
