import copy

import pytest

from gortunesizer import predict


# PREDICTIONS OF THE COMMITTED SIZES
# predict() takes about 20 s, so the tests that only read its figures share one call.
@pytest.fixture(scope="session")
def predicted():
    return predict.predict("sky130")


@pytest.fixture
def predicted_once(predicted, monkeypatch):
    """predict.predict answers from the shared call, for tests that run the check."""
    def shared(kit):
        assert kit == "sky130", kit
        return copy.deepcopy(predicted)

    monkeypatch.setattr(predict, "predict", shared)
