"""Generated benches are current"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATED = {"tools/make_opcheck.py": "benches/opcheck.sp", "tools/make_boostloop.py": "benches/boostloop.sp"}


def test_generated_benches_match_their_generators(tmp_path):
    for script, deck in GENERATED.items():
        print(f"  {script} -> {deck}", flush=True)
        committed = (ROOT / deck).read_text()
        subprocess.run([sys.executable, str(ROOT / script)], check=True, cwd=ROOT)
        regenerated = (ROOT / deck).read_text()
        (ROOT / deck).write_text(committed)
        assert regenerated == committed, f"{deck} is stale: run {script}"


def test_opcheck_covers_the_core_devices():
    deck = (ROOT / "benches" / "opcheck.sp").read_text()
    for device in ("xm0", "xm1", "xm2", "xm3", "xm3c", "xm5", "xm6", "xm7", "xm9", "xma", "xmbc", "xbin"):
        assert f"xr_{device} " in deck, f"no replica of {device}"
    for device in ("xms1", "xmr1", "xmq0"):
        assert f"xr_{device} " not in deck, f"{device} is triode or a diode and is left out"
