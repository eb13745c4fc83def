import pytest


def pytest_collection_modifyitems(items):
    # Tests of one module share run folders and module fixtures, so each module goes to
    # one xdist worker. The driver tests are split by corner instead, because they are
    # the longest and each corner has folders of its own.
    for item in items:
        module = item.module.__name__.rsplit(".", 1)[-1]
        group = module
        if module == "test_driver":
            params = getattr(item, "callspec", None)
            corner = params.params.get("corner") if params else None
            if corner is None and {"setting16", "setting0"} & set(item.fixturenames):
                corner = "tt"
            if corner is not None:
                group = f"{module}_{corner}"
        item.add_marker(pytest.mark.xdist_group(group))
