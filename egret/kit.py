import os
from dataclasses import dataclass
from pathlib import Path

KITS = {"ihp-sg13g2"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def ngspice(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice / ".spiceinit"

    @property
    def models(self) -> Path:
        return self.ngspice / "models"

    @property
    def corner_lib(self) -> Path:
        return self.models / "cornerMOSlv.lib"

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def verilog(self) -> Path:
        return self.stdcell / "verilog" / "sg13g2_stdcell.v"

    @property
    def lef(self) -> Path:
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    def shipped_lib(self, corner: str) -> Path:
        return self.stdcell / "lib" / f"sg13g2_stdcell_{corner}.lib"

    def model_files(self) -> list[Path]:
        names = ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
                 "sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]
        files = [self.models / n for n in names]
        files += [self.ngspice / "osdi" / "psp103.osdi", self.spiceinit]
        return files

    def env(self) -> dict:
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.name
        return env

    def require(self, *paths: Path) -> None:
        for path in paths:
            if not path.exists():
                raise KitError(f"kit {self.name}: missing file {path}")


def open_kit(name: str, pdk_root: str | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"kit '{name}' is not supported here (known: {', '.join(sorted(KITS))})")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' not found under {root.parent} (set PDK_ROOT)")
    kit = Kit(name, root)
    kit.require(kit.spiceinit, kit.corner_lib, kit.verilog, kit.lef)
    return kit
