import os
from pathlib import Path

CORNERS = {"tt": ("mos_tt", "res_typ", "hbt_typ"), "ss": ("mos_ss", "res_wcs", "hbt_wcs"), "ff": ("mos_ff", "res_bcs", "hbt_bcs")}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def ngspice_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# One ngspice thread and the kit's compiled models, as signoff sets them up.
def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = ngspice_folder() / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI)
    )
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def write_header(folder, corner, temp):
    models = ngspice_folder() / "models"
    mos, res, hbt = CORNERS[corner]
    header = folder / f"header_{corner}_{temp}.spice"
    header.write_text(
        f".lib {models / 'cornerMOShv.lib'} {mos}\n.lib {models / 'cornerRES.lib'} {res}\n"
        f".lib {models / 'cornerHBT.lib'} {hbt}\n.temp {temp}\n"
    )
    return header
