import os
from pathlib import Path

import pytest


def real_pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        pytest.fail("PDK_ROOT must name the folder that holds ihp-sg13g2 for these tests")
    return Path(value)
