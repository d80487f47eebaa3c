from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"
PELGROM = ROOT / "build" / "pelgrom"


@pytest.fixture(scope="session")
def tables_root():
    if not (TABLES / ".done").is_file():
        pytest.fail(f"no tables in {TABLES}: run `make tables` first")
    return TABLES


@pytest.fixture(scope="session")
def pelgrom_root():
    if not (PELGROM / ".done").is_file():
        pytest.fail(f"no mismatch fit in {PELGROM}: run `make pelgrom` first")
    return PELGROM
