import pytest

from colsa import model
from colsa.ngspice import Session


@pytest.fixture
def model_session():
    session = Session()
    session.command(f"osdi {model.osdi_path()}")
    return session
