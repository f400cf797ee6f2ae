import pytest

from tsense import ksweep, measure, trim

VALUES = {"c_delta_p": 5.6e-12, "c_delta_n": 5.6e-12, "c_vbe_p": 0.4e-12, "c_vbe_n": 0.4e-12,
          "c_top_p": 0.2e-12, "c_top_n": 0.2e-12, "vos1": -1e-3, "vbe1": 0.7}


def test_prediction_is_zero_at_the_cancellation_condition_and_odd_about_it():
    # 15.5 units of offset charge against one VBE unit: K = 1 leaves almost all of it unchopped.
    full = (measure.full_scale(128) - 2 * trim.weight_before(128, 1)) * 15.5 * 1e-3 / (2 * 0.7)
    assert ksweep.predicted_lsb(128, 1, VALUES) == pytest.approx(full)
    assert ksweep.predicted_lsb(128, 37, VALUES) > 0 > ksweep.predicted_lsb(128, 38, VALUES)
    assert ksweep.predicted_lsb(512, 150, VALUES) > 0 > ksweep.predicted_lsb(512, 151, VALUES)


def test_prediction_follows_the_offset_sign():
    flipped = dict(VALUES, vos1=1e-3)
    assert ksweep.predicted_lsb(128, 20, flipped) == pytest.approx(-ksweep.predicted_lsb(128, 20, VALUES))


def test_table_lists_each_row(tmp_path):
    path = tmp_path / "ksweep.csv"
    path.write_text("n,k,model_lsb,predicted_lsb\n128,20,52,51.44\n512,150,0,0.30\n")
    text = ksweep.table(path)
    assert "     - +52.0" in text and "     - +51.4" in text and "   * - 512" in text


@pytest.mark.parametrize("content", ["n,k,model\n128,20,52\n", "n,k,model_lsb,predicted_lsb\n128,x,52,51\n",
                                     "n,k,model_lsb,predicted_lsb\n"])
def test_table_garbled_or_empty_fails(tmp_path, content):
    path = tmp_path / "ksweep.csv"
    path.write_text(content)
    with pytest.raises(ksweep.BenchError):
        ksweep.table(path)
