"""The sensor's loss resistor made noiseless removes exactly its own 4kTR from the input noise."""

import math
import subprocess

import pytest

from measure import density_at, read_table

BOLTZMANN = 1.380649e-23
DECK = """* sensor loss noise
vsig sense 0 dc 0 ac 1
rloss sense sloss 3k {flag}
csensor sloss inp 1n
rbias inp 0 100meg
eamp out 0 inp 0 100
.temp 27
.control
set wr_singlescale
set wr_vecnames
noise v(out) vsig dec 10 100 10k
setplot previous
wrdata {out} inoise_spectrum
.endc
.end
"""


def input_noise(folder, flag):
    out = folder / f"noise{len(flag)}.dat"
    deck = folder / f"loss{len(flag)}.sp"
    deck.write_text(DECK.format(flag=flag, out=out))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, timeout=60)
    table = read_table(out)
    return density_at(table["frequency"], table["inoise_spectrum"], 1e3)


def test_noiseless_loss_removes_its_share(tmp_path):
    noisy = input_noise(tmp_path, "")
    quiet = input_noise(tmp_path, "noisy=0")
    share = math.sqrt(noisy ** 2 - quiet ** 2)
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 3e3)
    assert expected == pytest.approx(7.05e-9, rel=0.01)
    assert share == pytest.approx(expected, rel=0.02)
