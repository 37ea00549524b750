import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("bias", "ota", "trimdac")
SECONDS = 600


# The DAC bench at tt from the schematics, with every signed step of the 127 codes. The planted sign
# swap of the DAC runs this test as its own check, since the bench then stops on its first negative
# step and gives the sign-off rows no value to fail.
def test_every_step_is_positive(tmp_path):
    models = KIT / "models"
    lines = ["* trimdac at tt", f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
             f".lib {models / 'cornerCAP.lib'} cap_typ", ".temp 27"]
    lines += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in CELLS]
    # the bench without its title line
    lines += (ROOT / "benches" / "trimdac.sp").read_text().splitlines()[1:]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=SECONDS)
    log = done.stdout + done.stderr
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors[:5])
    steps = re.findall(r"(?m)^step_min_mv\s*=\s*(\S+)", log)
    assert len(steps) == 1, log[-2000:]
    assert float(steps[0]) > 0
