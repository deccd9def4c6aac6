import pytest

from haber_lume.measure import MeasureError
from haber_lume.startup import reference

LOG = """netlist: reference core rebuilt from its schematic subcircuits
iref = 1.68025e-05
cmref = 0.374371
ocmref = 0.312088
trefref = 0.374079
"""


def test_reference_figures_are_read():
    values = reference(LOG)
    assert values["iref"] == pytest.approx(1.68025e-05)
    assert values["trefref"] == pytest.approx(0.374079)


def test_reference_at_zero_current_fails():
    with pytest.raises(MeasureError):
        reference(LOG.replace("iref = 1.68025e-05", "iref = 3.2e-12"))


def test_missing_reference_figure_fails():
    with pytest.raises(MeasureError):
        reference(LOG.replace("ocmref = 0.312088\n", ""))
