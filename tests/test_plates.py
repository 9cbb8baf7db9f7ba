import pytest

from kelf import plates

# two bits of one unit each: 100 fF units, 10 fF of plate wiring to vss, 5 fF between the plates
CORE = """.subckt kelf_core vdd vss in out vref nbias w fb trim4 trim3 trim2 trim1 trim0
X0 out net_a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 out net_b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 vss xc_on0 net_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 net_b xc_on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 net_a vss 10f
Cw1 net_b vss 10f
Cw2 net_a net_b 5f
Cw3 out vss 20f
.ends kelf_core
"""


def test_floating_plates_keep_their_wiring_in_series(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    parts = plates.capacitors(path)
    bits = plates.model_plates(path)
    unit = 2.0e-15 * 25 + 0.19e-15 * 20
    assert bits == {"net_a": 0, "net_b": 1}
    assert plates.array_capacitance(parts, bits, 0) == pytest.approx(2 * unit + 20e-15)
    assert plates.array_capacitance(parts, bits, 1) == pytest.approx(unit + unit * 15e-15 / (unit + 15e-15) + 20e-15)
    assert plates.array_capacitance(parts, bits, 3, ideal=True) == pytest.approx(20e-15)
