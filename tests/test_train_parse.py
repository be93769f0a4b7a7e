import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from corner.train import TrainError, parse_figures  # noqa: E402

GOOD = """# the model
odt_code = 33
pd_code = 30
slew = 7
duty = 8
vref_e = 38
vref_o = 40
dqs_code = 70
model_eye_ui = 0.61
train_us = 72.5
window_ui = 0.31
window_isi_ps = 312
"""


def test_parse_good():
    f = parse_figures(GOOD)
    assert f["pd_code"] == 30 and f["dqs_code"] == 70
    assert f["window_ui"] == pytest.approx(0.31)


@pytest.mark.parametrize("bad", [
    GOOD.replace("dqs_code = 70\n", ""),                  # missing
    GOOD.replace("pd_code = 30", "pd_code = 64"),          # out of range
    GOOD.replace("slew = 7", "slew = 7.5"),                # not a code
    GOOD + "train_us = 80\n",                              # printed twice, differently
    GOOD.replace("window_ui = 0.31", "window_ui = nan"),   # not a number
    "",
])
def test_parse_bad(bad):
    with pytest.raises(TrainError):
        parse_figures(bad)


def test_unknown_channel_refused():
    # The model trains on the long or the short channel only
    from corner.train import run_model
    with pytest.raises(TrainError, match="channel"):
        run_model("tests/cases/model_tables/tt", "build/train_nochannel", "nokit")
