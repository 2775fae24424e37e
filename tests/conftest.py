import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit_liberty():
    path = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / "sg13g2_stdcell_typ_1p20V_25C.lib")
    if not path.exists():
        pytest.fail(f"the kit Liberty {path} is missing")
    return path
