# ----------------------------------------------------------------------------
# conftest.py : pytest markers of the Gribo tests
# ----------------------------------------------------------------------------


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "build: needs build/gds and build/netlist, run after the build")
