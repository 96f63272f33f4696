"""Device generation with Magic"""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class GenerationError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    model: str
    w: float
    l: float = 0.13

    @property
    def key(self):
        return f"{self.model}_w{self.w:.3f}_l{self.l:.3f}".replace(".", "p")

    def tcl(self):
        return (
            f"magic::gencell sg13g2::{self.model} dev w {self.w:.3f} l {self.l:.3f} "
            "nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1"
        )


TIE_DIFFUSION = {"psc": "psd", "nsc": "nsd"}


@dataclass(frozen=True)
class Tie:
    """A tie strip with one contact a site, where the kit's cells have theirs."""
    kind: str
    width: float
    height: float = 0.30
    pitch: float = 0.48

    @property
    def key(self):
        return f"tie_{self.kind}_{self.width:.3f}".replace(".", "p")

    def tcl(self):
        half = self.height / 2
        lines = [f"box values 0um {-half:.3f}um {self.width:.3f}um {half:.3f}um",
                 f"paint {TIE_DIFFUSION[self.kind]}"]
        for site in range(round(self.width / self.pitch)):
            x = (site + 0.5) * self.pitch
            lines += [f"box values {x - half:.3f}um {-half:.3f}um {x + half:.3f}um {half:.3f}um",
                      f"paint {self.kind}"]
        return "\n".join(lines)


def kit_magicrc(kit):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GenerationError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rcfile.is_file():
        raise GenerationError(f"kit {kit} has no Magic setup at {rcfile}")
    return rcfile


def magic_script(specs, out_dir):
    lines = []
    for spec in specs:
        gds = out_dir / f"{spec.key}.gds"
        lines += [f"load {spec.key} -silent", "box values 0 0 0 0", spec.tcl(),
                  f"gds write {gds}"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def build(specs, cache_dir, kit="ihp-sg13g2"):
    """Return a GDS path for each spec, running Magic for those not cached."""
    rcfile = kit_magicrc(kit)
    magic = shutil.which("magic")
    if magic is None:
        raise GenerationError("magic is not on PATH")

    cache_dir = Path(cache_dir).resolve()
    cache_dir.mkdir(parents=True, exist_ok=True)
    paths = {spec: cache_dir / f"{spec.key}.gds" for spec in specs}
    missing = sorted({spec for spec, path in paths.items() if not path.is_file()},
                     key=lambda spec: spec.key)
    if not missing:
        return paths

    # Write into a scratch folder so that a failed run leaves no half cache
    scratch = cache_dir / "magic_run"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    script = scratch / "devices.tcl"
    script.write_text(magic_script(missing, scratch))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    try:
        run = subprocess.run(command, cwd=scratch, capture_output=True, text=True,
                             timeout=300, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GenerationError("Magic did not finish within 300 s")
    (scratch / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise GenerationError(f"Magic exited with {run.returncode}, see {scratch / 'magic.log'}")

    for spec in missing:
        made = scratch / f"{spec.key}.gds"
        if not made.is_file() or made.stat().st_size == 0:
            raise GenerationError(f"Magic wrote no GDS for {spec.key}, see {scratch / 'magic.log'}")
    for spec in missing:
        (scratch / f"{spec.key}.gds").replace(paths[spec])
    return paths
