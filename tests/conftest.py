# ----------------------------------------------------------------------------
# conftest.py    shared pytest settings
# ----------------------------------------------------------------------------

def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: starts ngspice with the kit's models (about 10 s)")
