import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture(scope="session")
def table_folder(tmp_path_factory):
    from lulgm import spice, tables

    folder = tmp_path_factory.mktemp("tables")
    assert tables.build(["tt"], [27], folder, min(4, spice.CORES)) == [("tt", 27.0)]
    return folder


@pytest.fixture(scope="session")
def table(table_folder):
    from lulgm import tables

    return tables.Table.load("tt", 27, table_folder)
