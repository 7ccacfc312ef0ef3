import pytest

from viecol.trim import TrimError
from viecol.write_band_table import main, read_model_frequencies

GOOD = ("\n".join(f"f_model_ghz_{code} = {5.5 - 0.07 * code:.4f}" for code in range(16))
        + "\npn_dbc = -110\nf_reading_model_ghz = 4.9900\n")


def test_reads_every_code():
    found = read_model_frequencies(GOOD)
    assert found[0] == pytest.approx(5.5)
    assert found[15] == pytest.approx(4.45)


@pytest.mark.parametrize("text, reason", [
    (GOOD.replace("f_model_ghz_15 = 4.4500\n", ""), "exactly 0 to 15"),
    (GOOD + "f_model_ghz_3 = 5.3\n", "printed twice"),
    (GOOD.replace("f_model_ghz_3 = 5.2900", "f_model_ghz_3 = 5290000000"), "not a frequency in GHz"),
])
def test_missing_doubled_or_garbled_code_fails(text, reason):
    with pytest.raises(TrimError, match=reason):
        read_model_frequencies(text)


def test_writes_a_module(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text(GOOD)
    assert main([str(log)]) == 0
    namespace = {}
    exec(capsys.readouterr().out, namespace)
    assert namespace["MODEL_GHZ"][8] == pytest.approx(4.94)
    assert namespace["READING_GHZ"] == pytest.approx(4.99)


@pytest.mark.parametrize("text", [
    GOOD.replace("f_reading_model_ghz = 4.9900\n", ""),
    GOOD + "f_reading_model_ghz = 4.9900\n",
    GOOD.replace("f_reading_model_ghz = 4.9900", "f_reading_model_ghz = 4990000000"),
])
def test_missing_doubled_or_garbled_reading_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    assert main([str(log)]) == 1


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path / "none.log")]) == 1
