"""benches/sequencer.sh on the product, a planted fault and broken inputs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "seq_refill_all_stages.patch"

pytestmark = pytest.mark.skipif(not shutil.which("iverilog") or "PDK_ROOT" not in os.environ,
                                reason="Icarus or the kit is not installed")


def run(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["bash", str(ROOT / "benches" / "sequencer.sh"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)


def figure(output, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", output)
    assert len(found) == 1, output
    return int(found[0])


# Product and fault
def test_product_passes(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "failures") == 0
    assert figure(done.stdout, "unknown_outputs") == 0


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "seq.sv", copy / "rtl" / "seq.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=copy, check=True)
    done = run(tmp_path, "--rtl", str(copy / "rtl" / "seq.sv"))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "failures") > 0
    assert run(tmp_path, "--strict", "--rtl", str(copy / "rtl" / "seq.sv")).returncode != 0


# Broken inputs
def test_garbled_rtl_fails(tmp_path):
    broken = tmp_path / "seq.sv"
    broken.write_text("module seq (input logic clk;\n")
    assert run(tmp_path, "--rtl", str(broken)).returncode != 0


def test_missing_rtl_fails(tmp_path):
    assert run(tmp_path, "--rtl", str(tmp_path / "absent.sv")).returncode != 0
