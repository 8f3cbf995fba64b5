"""Device generation through Magic's SG13G2 generators."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

TCL = Path(__file__).parent / "tcl" / "devices.tcl"


@dataclass(frozen=True)
class Device:
    kind: str            # "nmos" or "pmos"
    w: float
    l: float
    nf: int = 1
    contact: str = "none"  # gate contact: "top", "bottom" or "none"

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]

    @property
    def name(self):
        def number(value):
            return f"{value:.2f}".replace(".", "p")
        return f"{self.kind}_w{number(self.w)}_l{number(self.l)}_nf{self.nf}_{self.contact}"

    def parameters(self):
        top = 1 if self.contact == "top" else 0
        bottom = 1 if self.contact == "bottom" else 0
        # Vias off: Metal2 is kept for pins and wiring above the devices
        return (f"w {self.w} l {self.l} nf {self.nf} m 1 guard 0 "
                f"topc {top} botc {bottom} viasrc 0 viadrn 0 viagate 0")


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no magicrc at {path}")
    return path


def generate(devices, out_dir):
    """Write one GDS per unique device into out_dir; returns name -> path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    unique = {device.name: device for device in devices}
    wanted = {name: out_dir / f"{name}.gds" for name in unique}
    missing = [name for name, path in wanted.items() if not path.is_file()]
    if not missing:
        return wanted

    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    list_file = out_dir / "devices.list"
    list_file.write_text("".join(
        f"{name} {unique[name].model} {unique[name].parameters()}\n" for name in sorted(missing)))
    env = dict(os.environ, ASDEC_DEVICE_LIST=str(list_file.resolve()),
               ASDEC_DEVICE_DIR=str(out_dir.resolve()))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(TCL)],
        cwd=out_dir, env=env, capture_output=True, text=True, timeout=600)
    (out_dir / "magic.log").write_text(result.stdout + result.stderr)
    absent = [name for name in missing if not wanted[name].is_file()]
    if result.returncode != 0 or absent:
        raise RuntimeError(f"magic failed to write {absent or 'devices'}; see {out_dir / 'magic.log'}")
    return wanted
