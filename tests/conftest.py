#------------------------------------------------------------------------------
# conftest.py  kit header shared by the simulation tests
#------------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@pytest.fixture
def header(tmp_path):
    """Typical-corner kit libraries at 27 C and 1.2 V, as a signoff header gives them."""
    path = tmp_path / "header.spice"
    path.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerRES.lib res_typ\n"
                    f".lib {MODELS}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    return path
